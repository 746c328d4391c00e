* whilog bias cell

.subckt bias IBIAS NBS NBR VCM VCAS VMID VDD VSS

* constant-gm core, 10 uA a branch at tt, 4:1 source ratio
* The reference runs at the stage pairs' L and density (0.25 uA/um), so gm*R_L of a stage is a resistor ratio.
XMN1 drain_n1 gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
XMN2 drain_n2 gate_n source_r VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=169.3 ps=190.4
XR1 source_r VSS VSS sky130_fd_pr__res_high_po w=1.41 l=21

* cascodes: NMOS drains near 0.25 V, PMOS mains at one V_SD, so NBS moves by 0.3 % from 1.7 to 1.9 V
XMC1 gate_n cascode_n drain_n1 VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMC2 gate_p cascode_n drain_n2 VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP1 core_p1 gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMQ1 gate_n casp core_p1 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMP2 core_p2 gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMQ2 gate_p casp core_p2 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6

* NMOS cascode gate, 0.25 V on XRCB
XMPCB cascode_n gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMNCB cascode_n cascode_n cascode_r VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XRCB cascode_r VSS VSS sky130_fd_pr__res_high_po w=1.41 l=105.9

* PMOS cascode gate, about 0.25 V of V_SD for every main device
* Four fifths of its current come from the core, so that IBIAS hardly moves the mains' V_SD;
* the IBIAS fifth pulls casp down before the core runs, or the cell can stay off.
XRQB VDD casp_r VSS sky130_fd_pr__res_high_po w=1.41 l=107.3
XMQB casp casp casp_r VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMNQB casp gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
XMNQI casp IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up injector, off once the cell carries more than IBIAS/5
XMIB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMINJ inject IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMSW inject sense enable VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The clamp also opens the injector, so that power-down leaves nothing to start the core.
XMEN enable clamp_gate gate_p VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDETP sense gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMDETN sense IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* V_EB/R leg's injector, off once the leg carries more than IBIAS/5
* The leg leaves its off state on leakage alone, far too slowly for start-up.
XMINJV inject_leg IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMSWV inject_leg sense_leg veb_p VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDETPV sense_leg veb_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMDETNV sense_leg IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down clamp, on below about 2 uA of IBIAS
XRCL VDD clamp_gate VSS sky130_fd_pr__res_xhigh_po w=0.35 l=114
XMCLS clamp_gate IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCL gate_n clamp_gate VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCLV veb_g clamp_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* V_EB/R leg, 5 uA at tt
* XMV3 and XMV4 carry equal currents, so veb_r follows the PNP emitter and the leg current is V_EB/XRV.
* Eight PNPs and the lvt pair at L=4 keep XMV4 saturated at ss, 1.7 V and -20 C, with about 0.16 V
* between veb_p and veb_r.
XQV VSS VSS veb_e sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8
XMV3 veb_g veb_g veb_e VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=4 nf=8 ad=23.2 as=29 pd=164.6 ps=205.8
XMV4 veb_p veb_g veb_r VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=4 nf=8 ad=23.2 as=29 pd=164.6 ps=205.8
XRV veb_r VSS VSS sky130_fd_pr__res_high_po w=1.41 l=620
* mirror cascoded like the core, because the lvt mains change their current with V_SD
XMPV3 veb_p3 veb_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMQV3 veb_g casp veb_p3 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPV4 veb_p4 veb_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMQV4 veb_p casp veb_p4 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* NBS, 5 uA a unit, four units in the reference
* Nine tenths core current and one tenth V_EB/R: the V_EB share holds the stage gain flat over temperature.
XMPS nbs_p gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=144.9 l=4 nf=2 ad=21.01 as=42.02 pd=146.1 ps=292.1
XMQS NBS casp nbs_p VDD sky130_fd_pr__pfet_01v8_lvt w=144.9 l=1 nf=2 ad=21.01 as=42.02 pd=146.1 ps=292.1
XMPSV nbs_v veb_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16.1 l=4 nf=1 ad=4.669 as=4.669 pd=32.78 ps=32.78
XMQSV NBS casp nbs_v VDD sky130_fd_pr__pfet_01v8_lvt w=16.1 l=1 nf=1 ad=4.669 as=4.669 pd=32.78 ps=32.78
* XMNSR, a pair device at the pairs' density under vcm_ref, puts the reference at a stage tail's V_DS.
XMNSR NBS vcm_ref nbs_tail VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=82.32 ps=123.5
XMNS nbs_tail NBS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=2 nf=4 ad=3.48 as=5.22 pd=26.32 ps=39.48
XCNS NBS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* NBR, 4 uA a unit (18/6, the rectifier tails' unit), two units in the reference
* Core (PTAT) and V_EB/R (CTAT) copies in equal parts hold I*R of res_high_po flat over temperature.
XMRP nbr_pp gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35.2 l=4 nf=1 ad=10.21 as=10.21 pd=70.98 ps=70.98
XMQRP NBR casp nbr_pp VDD sky130_fd_pr__pfet_01v8_lvt w=35.2 l=1 nf=1 ad=10.21 as=10.21 pd=70.98 ps=70.98
XMRV nbr_pv veb_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32.8 l=4 nf=1 ad=9.512 as=9.512 pd=66.18 ps=66.18
XMQRV NBR casp nbr_pv VDD sky130_fd_pr__pfet_01v8_lvt w=32.8 l=1 nf=1 ad=9.512 as=9.512 pd=66.18 ps=66.18
* XMNRR, at a rectifier big device's density under vcm_ref, puts the reference at a rectifier tail's V_DS.
XMNRR NBR vcm_ref nbr_tail VSS sky130_fd_pr__nfet_01v8 w=216 l=2 nf=8 ad=31.32 as=39.15 pd=220.6 ps=275.8
XMNR nbr_tail NBR VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=6 nf=2 ad=5.22 as=10.44 pd=37.16 ps=74.32
* XCNR holds the replica loop's phase margin above 75 degrees with a single rectifier as load.
XCNR NBR VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* reference hold at low VDD
* Below about 1.4 V, vcm_ref = VDD - I*R is too low for XMNSR and XMNRR to conduct, and the copies
* pulled NBS and NBR up to VDD with every tail fully on (4.65 mA at ff_hot and VDD = 1.22 V on a
* 1 ms ramp). While vcm_ref is low, XMHS and XMHR close each reference's diode past its replica.
* XMLD runs at eight times XMNSR's density, so it lets go at vcm_ref = 0.63 to 0.72 V over the
* crossings, just above where the replica takes over and about 0.2 V below vcm_ref at 1.7 V and 85 C.
XMLP low_supply gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLD low_supply vcm_ref VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLQ hold_gate gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLN hold_gate low_supply VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHS nbs_tail hold_gate NBS VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMHR nbr_tail hold_gate NBR VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* VCM: two NBS units through about 72 kOhm, the same I*R drop as a stage's load
XRCM VDD VCM VSS sky130_fd_pr__res_high_po w=1.41 l=310
XMCMC VCM cascode_n vcm_sink VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMCM vcm_sink NBS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32
XCCM VCM VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* vcm_ref, the VCM level from core current alone, for the replica gates
* VCM itself is made from NBS, so there NBS high would pull VCM low, cut XMNSR off and hold NBS high.
XRCMR VDD vcm_ref VSS sky130_fd_pr__res_high_po w=1.41 l=310
XMCMRC vcm_ref cascode_n vcm_ref_sink VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMCMR vcm_ref_sink gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48

* VCAS replica: rectifier device at 8 uA, 0.2 V across XRO, cascode at 2 uA/um
XMRF VDD VCM replica_source VSS sky130_fd_pr__nfet_01v8 w=25 l=2 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMRS1 replica_source NBR VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=6 nf=2 ad=5.22 as=10.44 pd=37.16 ps=74.32
XMRS2 replica_source NBS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32
XRO replica_drain replica_source VSS sky130_fd_pr__res_high_po w=1.41 l=84.3
XMCR VCAS VCAS replica_drain VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPC VCAS gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6

* VMID = VDD - 0.69 V, the centre of X's window: one NBR unit through 168 kOhm, then a lvt level
* shift and a matched 100 uA follower whose output resistance moves VMID by 12 to 18 mV for +/-20 uA.
* X's floor is channel B's sum cascode, which rides on VCM, and its ceiling is the mirror at
* VDD - 0.35 V, so the window follows VDD one for one; at VDD/2 + 0.15 V the sum cascode kept
* 0.11 V at 1.9 V. In power-down no current flows and VMID stays high.
XRDA VDD mid_top VSS sky130_fd_pr__res_high_po w=1.41 l=724
XMPR mid_gate mid_gate mid_top mid_top sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=33.16 ps=66.32
XMMS mid_gate NBR VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=6 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMPB mid_p gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=800 l=4 nf=10 ad=116 as=139.2 pd=805.8 ps=967
XMQB2 VMID casp mid_p VDD sky130_fd_pr__pfet_01v8_lvt w=800 l=1 nf=10 ad=116 as=139.2 pd=805.8 ps=967
XMPF VSS mid_gate VMID VMID sky130_fd_pr__pfet_01v8_lvt w=800 l=1 nf=20 ad=116 as=127.6 pd=811.6 ps=892.8
XCM VMID VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends bias
