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
XRBIAS VDD BIASTOP VSS sky130_fd_pr__res_high_po w=1.41 l=197.9
XMCASBIAS CASGATE CASGATE BIASTOP VDD sky130_fd_pr__pfet_01v8_lvt w=210 l=3 nf=10 ad=60.90 as=60.90 pd=215.80 ps=257.80
XMCASSINK CASGATE NBS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* output resistor and C_X: R_out sets the slope, about 2 x R_out x 6 uA a decade, and
* 100 pF puts the first pole at X (106 kHz) so its 910 kHz ripple stays near +/-0.01 V.
* C_X returns to VSS, because the rectifiers' ripple current returned into VMID moved it by
* 26 mV peak to peak. It is two MIM layers stacked, so it takes the area of 50 pF.
XROUT IB VMID VSS sky130_fd_pr__res_high_po w=2.85 l=124.71
XCX1 IB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28
XCX2 IB VSS sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=28

* output filter, two 60 kOhm / 20 pF sections (133 kHz each), so that the 910 kHz ripple at X
* falls by about 50 and a single ADC sample reads within 0.2 dB; they settle to 0.05 dB in about 12 us.
* The 10 MOhm ADC load to VMID costs (R_out + 2 R_f) / 10 MOhm, 1.35 %, of the slope.
XRF1 IB FILTER VSS sky130_fd_pr__res_high_po w=1.41 l=258.92
XCF1 FILTER VMID sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
XRF2 FILTER VMAG VSS sky130_fd_pr__res_high_po w=1.41 l=258.92
XCF2 VMAG VMID sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85

.ends subtractor
