* whilog magnitude subtractor: lvt cascode mirror of I_A into X, I_B sunk from X, R_out and C_X to VMID, RC filter to VMAG

.subckt subtractor IA IB VMAG VMID NBS VDD VSS

* mirror main devices, gates on IA (low-voltage cascode)
* gm/ID 12 at 45 uA and L=12 (0.03 uA/um); 18000 um^2 a side gives sigma(dI/I) 0.14 %
* We run them at gm/ID 9 to 14 rather than 6 because X must reach VDD - 0.35 V above
* two stacked devices, and gm/ID 6 would take 0.3 V of V_SD for the main device alone.
XMMAININ1 INNERA IA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=500 l=12 nf=5 ad=174.00 as=174.00 pd=503.48 ps=503.48
XMMAININ2 INNERA IA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=500 l=12 nf=5 ad=174.00 as=174.00 pd=503.48 ps=503.48
XMMAININ3 INNERA IA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=500 l=12 nf=5 ad=174.00 as=174.00 pd=503.48 ps=503.48
XMMAINOUT1 INNERX IA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=500 l=12 nf=5 ad=174.00 as=174.00 pd=503.48 ps=503.48
XMMAINOUT2 INNERX IA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=500 l=12 nf=5 ad=174.00 as=174.00 pd=503.48 ps=503.48
XMMAINOUT3 INNERX IA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=500 l=12 nf=5 ad=174.00 as=174.00 pd=503.48 ps=503.48

* cascodes, gm/ID 15 to 21 (0.005 to 0.024 uA/um at L=3)
* L=3 keeps DIBL low, so the main V_SD moves by under 2 mV over the range of X.
XMCASIN1 IA CASGATE INNERA VDD sky130_fd_pr__pfet_01v8_lvt w=750 l=3 nf=10 ad=217.50 as=217.50 pd=755.80 ps=905.80
XMCASIN2 IA CASGATE INNERA VDD sky130_fd_pr__pfet_01v8_lvt w=750 l=3 nf=10 ad=217.50 as=217.50 pd=755.80 ps=905.80
XMCASIN3 IA CASGATE INNERA VDD sky130_fd_pr__pfet_01v8_lvt w=750 l=3 nf=10 ad=217.50 as=217.50 pd=755.80 ps=905.80
XMCASIN4 IA CASGATE INNERA VDD sky130_fd_pr__pfet_01v8_lvt w=750 l=3 nf=10 ad=217.50 as=217.50 pd=755.80 ps=905.80
XMCASOUT1 IB CASGATE INNERX VDD sky130_fd_pr__pfet_01v8_lvt w=750 l=3 nf=10 ad=217.50 as=217.50 pd=755.80 ps=905.80
XMCASOUT2 IB CASGATE INNERX VDD sky130_fd_pr__pfet_01v8_lvt w=750 l=3 nf=10 ad=217.50 as=217.50 pd=755.80 ps=905.80
XMCASOUT3 IB CASGATE INNERX VDD sky130_fd_pr__pfet_01v8_lvt w=750 l=3 nf=10 ad=217.50 as=217.50 pd=755.80 ps=905.80
XMCASOUT4 IB CASGATE INNERX VDD sky130_fd_pr__pfet_01v8_lvt w=750 l=3 nf=10 ad=217.50 as=217.50 pd=755.80 ps=905.80

* cascode gate bias
* The replica runs at the cascodes' density for 72 uA, so the main V_SD is the 0.23 V drop
* on XRBIAS at full scale and a little more at lower current, at every corner.
XRBIAS VDD BIASTOP VSS sky130_fd_pr__res_high_po w=1 l=140
XMCASBIAS CASGATE CASGATE BIASTOP VDD sky130_fd_pr__pfet_01v8_lvt w=210 l=3 nf=10 ad=60.90 as=60.90 pd=215.80 ps=257.80
XMCASSINK CASGATE NBS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* output resistor and C_X: 15 kOhm sets the slope, about 2 x R_out x 6 uA a decade, and
* 51 pF puts the first pole at X so its 910 kHz ripple stays near +/-0.02 V
XROUT IB VMID VSS sky130_fd_pr__res_high_po w=1 l=45
XCX1 IB VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX2 IB VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX3 IB VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX4 IB VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX5 IB VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX6 IB VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7 IB VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX8 IB VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX9 IB VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX10 IB VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX11 IB VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX12 IB VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX13 IB VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX14 IB VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX15 IB VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX16 IB VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX17 IB VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX18 IB VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX19 IB VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX20 IB VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX21 IB VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX22 IB VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX23 IB VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX24 IB VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX25 IB VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX26 IB VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX27 IB VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX28 IB VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* output filter
* R_f stays at 30 kOhm because the 10 MOhm ADC load to VMID costs (R_out + R_f) / 10 MOhm of gain.
XRF IB VMAG VSS sky130_fd_pr__res_high_po w=1 l=90
XCF1 VMAG VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2 VMAG VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF3 VMAG VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends subtractor
