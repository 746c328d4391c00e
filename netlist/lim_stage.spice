* whilog limiting stage

* Defaults are the stage 3 to 8 cell (30 uA, R_L 10 kOhm, 3 MHz).
* gm/ID 21 at L=1: 0.25 uA/um, so 15 uA a side needs W=60 (pair sigma 0.61 mV).
* R_L = gain / gm = 3.16 / 0.32 mS = 10 kOhm, clip = 30 uA * R_L = 300 mV.
* R_CM drops 0.55 V at the full tail so the outputs sit near VDD - 0.7 V.
* res_high_po: R = 346/(w+0.16) + 325*(l+0.25)/w.
* Stage 1 (200 uA, R_L 1.52 kOhm, W=400 for 0.24 mV):
*   pair_w=400 tails=40 load_w=6 load_l=26.8 cm_w=4 cm_l=32.6 cap_w=89.3 cap_l=89.3
* Stage 2 (90 uA, R_L 3.38 kOhm, W=180 for 0.35 mV):
*   pair_w=180 tails=18 load_w=2 load_l=19.5 cm_w=2 cm_l=36.4 cap_w=59.9 cap_l=59.9
.subckt lim_stage INP INN OUTP OUTN NBS VDD VSS
+ pair_w=60 pair_l=1 tails=6
+ load_w=1 load_l=30.0 cm_w=1 cm_l=55.2
+ cap_w=30.7 cap_l=30.7

* input pair
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l} nf=1
+ ad={0.29*pair_w} as={0.29*pair_w} pd={2*(pair_w+0.29)} ps={2*(pair_w+0.29)}
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l} nf=1
+ ad={0.29*pair_w} as={0.29*pair_w} pd={2*(pair_w+0.29)} ps={2*(pair_w+0.29)}

* tail, 5 uA a unit
XMT TAIL NBS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 m={tails}
+ ad=1.74 as=1.74 pd=12.58 ps=12.58

* loads and common-mode resistor
XRP OUTP TOP VSS sky130_fd_pr__res_high_po w={load_w} l={load_l}
XRN OUTN TOP VSS sky130_fd_pr__res_high_po w={load_w} l={load_l}
XRC VDD TOP VSS sky130_fd_pr__res_high_po w={cm_w} l={cm_l}

* band limit
XCL OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l}

* wire load
CWP OUTP VSS 20f
* wire load
CWN OUTN VSS 20f
.ends lim_stage
