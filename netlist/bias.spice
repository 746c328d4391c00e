* whilog bias cell

.subckt bias IBIAS NBS NBR VCM VCAS VMID VDD VSS

* constant-gm core, 10 uA a branch at tt
* gm/ID 21 at L=0.5: 0.4 uA/um. The stage pairs run at L=1 and 0.25 uA/um, a density this
* reference does not match yet, so gm*R_L of a stage moves by about 0.4 dB over corners.
XMN1 drain_n1 gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMN2A drain_n2 gate_n source_r VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMN2B drain_n2 gate_n source_r VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMN2C drain_n2 gate_n source_r VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMN2D drain_n2 gate_n source_r VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
* Cascodes hold both core drains near 0.25 V. Without them the cell current moved 2.9 % per 100 mV of VDD.
XMC1 gate_n cascode_n drain_n1 VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMC2 gate_p cascode_n drain_n2 VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPCB cascode_n gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMNCB cascode_n cascode_n cascode_r VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XRCB cascode_r VSS VSS sky130_fd_pr__res_high_po w=1 l=74.8
* about 5.4 kOhm sets 10 uA a branch with the 4:1 source ratio
XR1 source_r VSS VSS sky130_fd_pr__res_high_po w=1 l=14.8
* lvt mirror, 0.125 uA/um at L=4
XMP1 gate_n gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMP2 gate_p gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* start-up injector, off once the cell carries more than IBIAS/5
XMIB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMINJ inject IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMSW inject sense enable VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The clamp also opens the injector, because the V_GS/R leg runs at full current from any trickle.
XMEN enable clamp_gate gate_p VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDETP sense gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMDETN sense IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down clamp, on below about 2 uA of IBIAS
XRCL VDD clamp_gate VSS sky130_fd_pr__res_xhigh_po w=0.35 l=114
XMCLS clamp_gate IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCL gate_n clamp_gate VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* the V_GS/R leg runs from leakage alone, so it has its own clamp
XMCLV vgs_drive clamp_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NBS, 5 uA a unit
XMPS1 NBS gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPS2 NBS gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMNS NBS NBS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 m=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCNS NBS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* V_GS/R leg: XMA's V_GS across about 59 kOhm, XMB its follower
* The 2 pF on vgs_drive keeps this local loop from ringing in the start-up and load-step runs.
XMPA vgs_drive gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMA vgs_drive vgs_node VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMB vgs_mirror vgs_drive vgs_node VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRV vgs_node VSS VSS sky130_fd_pr__res_high_po w=1 l=180
XMPV vgs_mirror vgs_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XCV vgs_drive VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* NBR, 4 uA a unit
* Weights of the cell (PTAT) and V_GS/R (CTAT) copies set I*R of res_high_po flat over temperature.
XMRP NBR gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=37 l=4 nf=1 ad=10.73 as=10.73 pd=74.58 ps=74.58
XMRV NBR vgs_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=93 l=4 nf=1 ad=26.97 as=26.97 pd=186.58 ps=186.58
XMNR NBR NBR VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 m=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCNR NBR VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* VCM: two units (10 uA) through about 67 kOhm, the same I*R drop as a stage's load
XRCM VDD VCM VSS sky130_fd_pr__res_high_po w=1 l=207
XMCM VCM NBS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 m=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCCM VCM VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* VCAS replica: rectifier device at 8 uA, 0.2 V across XRO, cascode at 2 uA/um
XMRF VDD VCM replica_source VSS sky130_fd_pr__nfet_01v8 w=25 l=2 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMRS1 replica_source NBR VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 m=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMRS2 replica_source NBS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 m=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRO replica_drain replica_source VSS sky130_fd_pr__res_high_po w=1 l=59.5
XMCR VCAS VCAS replica_drain VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPC VCAS gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* VMID: a replica drop and one lvt V_SG, then a 100 uA PMOS follower (ten 40/0.5)
* whose output resistance moves VMID by 12 to 17 mV for +/-20 uA from R_out
XRM VDD mid_top VSS sky130_fd_pr__res_high_po w=1 l=204
XMPR mid_gate mid_gate mid_top mid_top sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMMS mid_gate NBS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 m=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPB VMID gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 m=10 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPF VSS mid_gate VMID VMID sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 m=10 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCM VMID VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends bias
