* whilog magnitude subtractor: lvt cascode mirror of I_A into X, I_B sunk from X, R_out and C_X to VMID, RC filter to VMAG

.subckt subtractor IA IB VMAG VMID NBR VDD VSS

* mirror main devices, gates on IA (low-voltage cascode)
* L=19 and W/L 66 a side: the same 18000 um^2 a side as before, sigma(dI/I) 0.12 %, and about 80 mV
* more V_SG at the lowest current, which the input cascode needs at 85 C (at W/L 125 the mains'
* V_SG fell to 0.31 V at fs, 1.9 V, 85 C with A at 100 uV, under the 0.30 V that main and input
* cascode need at 0.15 V each). The top end keeps V_SG under 0.9 V, so IA stays above the channel's
* sum cascode at 1.7 V.
XMMAININ1 INNERA IA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=316 l=19 nf=4 ad=91.64 as=137.46 pd=321.8 ps=482.6
XMMAININ2 INNERA IA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=316 l=19 nf=4 ad=91.64 as=137.46 pd=321.8 ps=482.6
XMMAININ3 INNERA IA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=316 l=19 nf=4 ad=91.64 as=137.46 pd=321.8 ps=482.6
XMMAINOUT1 INNERX IA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=316 l=19 nf=4 ad=91.64 as=137.46 pd=321.8 ps=482.6
XMMAINOUT2 INNERX IA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=316 l=19 nf=4 ad=91.64 as=137.46 pd=321.8 ps=482.6
XMMAINOUT3 INNERX IA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=316 l=19 nf=4 ad=91.64 as=137.46 pd=321.8 ps=482.6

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
* One NBR unit through 45 kOhm holds the mains at 0.18 V of V_SD, flat over process and
* temperature because NBR times a res_high_po is. The replica runs at the cascodes' density for 45 uA,
* the middle of I_A's range, so the mains' V_SD moves from about 0.22 V at the lowest current to 0.16 V
* at full scale; with a fixed NBS drop it rose to 0.29 V at fs and 85 C and left the input cascode
* in triode.
XRBIAS VDD BIASTOP VSS sky130_fd_pr__res_high_po w=1.41 l=193.5
XMCASBIAS CASGATE CASGATE BIASTOP VDD sky130_fd_pr__pfet_01v8_lvt w=267 l=3 nf=4 ad=77.43 as=116.15 pd=272.8 ps=409.2
XMCASSINK CASGATE NBR VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=6 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* output resistor and C_X: R_out sets the slope, about 2 x R_out x 6 uA a decade, and
* 100 pF puts the first pole at X (106 kHz) so its 910 kHz ripple stays near +/-0.01 V.
* C_X returns to VSS, because the rectifiers' ripple current returned into VMID moved it by
* 26 mV peak to peak. It is two MIM layers stacked, so it takes the area of 50 pF.
XROUT IB VMID VSS sky130_fd_pr__res_high_po w=2.85 l=124.71
* A MIM's top plate comes first: met4 is X in both layers, with met3 and met5 at VSS around it.
XCX1 IB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28
XCX2 VSS IB sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=28

* output filter, two 60 kOhm / 20 pF sections (133 kHz each), so that the 910 kHz ripple at X
* falls by about 50 and a single ADC sample reads within 0.2 dB; they settle to 0.05 dB in about 12 us.
* The 10 MOhm ADC load to VMID costs (R_out + 2 R_f) / 10 MOhm, 1.35 %, of the slope.
XRF1 IB FILTER VSS sky130_fd_pr__res_high_po w=1.41 l=258.92
XCF1 FILTER VMID sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
XRF2 FILTER VMAG VSS sky130_fd_pr__res_high_po w=1.41 l=258.92
XCF2 VMAG VMID sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85

.ends subtractor
