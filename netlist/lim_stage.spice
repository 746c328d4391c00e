* whilog limiting stage

* Defaults are the stage 3 to 7 cell (30 uA, R_L 10.1 kOhm, 3 MHz in the chain with its
* feedforward capacitors). Stage 8 has no capacitor after it and takes cap_w=cap_l=29.39.
* gm/ID 21 at L=1: 0.25 uA/um, so 15 uA a side needs W=60 (pair sigma 0.61 mV), four 15 um fingers.
* R_L = gain / gm = 3.16 / 0.32 mS = 10 kOhm, clip = 30 uA * R_L = 300 mV.
* R_CM drops 0.55 V at the full tail so the outputs sit near VDD - 0.7 V.
* res_high_po: R = 345.8/(w+0.155) + 325*(l+0.247)/w, kit widths only.
* Stage 1 (200 uA, R_L 1.52 kOhm, W=400 for 0.24 mV):
*   pair_w=400 pair_nf=20 tails=40 load_w=5.73 load_l=25.54 cm_w=2.85 cm_l=22.87 cap_w=108.17 cap_l=108.17
* Stage 2 (90 uA, R_L 3.37 kOhm, W=204 for 0.34 mV; 24 um wider than the density match, because
* stage 2 is lowest at ff, 1.7 V, 85 C, res and cap high, where its 60 um feedforward capacitor
* costs it about 0.02 dB; each 4 um more is about 0.014 dB there):
*   pair_w=204 pair_nf=12 tails=18 load_w=2.85 load_l=28.29 cm_w=1.41 cm_l=25.32 cap_w=52.64 cap_l=52.64
.subckt lim_stage INP INN OUTP OUTN NBS VDD VSS
+ pair_w=60 pair_l=1 pair_nf=4 tails=6
+ load_w=1.41 load_l=42.75 cm_w=0.69 cm_l=37.76
+ cap_w=33.29 cap_l=33.29

* input pair
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l} nf={pair_nf}
+ ad={0.145*pair_w} as={0.145*pair_w+0.29*pair_w/pair_nf} pd={pair_w+2*pair_nf*0.29} ps={pair_w+2*pair_w/pair_nf+2*(pair_nf+2)*0.29}
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l} nf={pair_nf}
+ ad={0.145*pair_w} as={0.145*pair_w+0.29*pair_w/pair_nf} pd={pair_w+2*pair_nf*0.29} ps={pair_w+2*pair_w/pair_nf+2*(pair_nf+2)*0.29}

* tail, 5 uA a 6 um finger at L=2, the bias cell's NBS unit
XMT TAIL NBS VSS VSS sky130_fd_pr__nfet_01v8 w={6*tails} l=2 nf={tails}
+ ad={0.145*6*tails} as={0.145*6*tails+0.29*6} pd={6*tails+2*tails*0.29} ps={6*tails+2*6+2*(tails+2)*0.29}

* loads and common-mode resistor
XRP OUTP TOP VSS sky130_fd_pr__res_high_po w={load_w} l={load_l}
XRN OUTN TOP VSS sky130_fd_pr__res_high_po w={load_w} l={load_l}
XRC VDD TOP VSS sky130_fd_pr__res_high_po w={cm_w} l={cm_l}

* band limit
XCL OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l}
.ends lim_stage
