* whilog phase sign: comparators on both stage 8 outputs, a flip-flop that samples B on A's
* rising edge, its Q-bar averaged over about ten IF cycles and sliced with hysteresis to PSIGN

.subckt phase_sign AP AN BP BN PSIGN NBS VDD VSS

* channel A comparator
* pair: its gates are stage 8's only extra load, about 9 fF a side against its 1.7 pF
XMA1 a_left AP a_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2 a_right AN a_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail, one NBS unit (5 uA), which the pair steers fully within stage 8's 300 mV swing
XMAT a_tail NBS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* diode loads at the old mirror's size, so that each side's current is copied both ways
XMA3 a_left a_left VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA4 a_right a_right VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the right side's current pulls the output up, the left side's, turned by the NMOS mirror, pulls it
* down: the output slews at the same 5 uA both ways, so the square's rising and falling delays match
XMA5 a_out a_right VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA6 a_sink a_left VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS mirror at half the PMOS width, for about the same gate drive at the same current
XMA7 a_sink a_sink VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA8 a_out a_sink VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter to the flip-flop's clock, squaring the output's rail-to-rail swing
XMA9 clock a_out VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA10 clock a_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* channel B comparator, a copy of A's, into the flip-flop's data input
XMB1 b_left BP b_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 b_right BN b_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBT b_tail NBS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMB3 b_left b_left VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 b_right b_right VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB5 b_out b_right VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB6 b_sink b_left VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB7 b_sink b_sink VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB8 b_out b_sink VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB9 data b_out VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB10 data b_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TSPC flip-flop, rising edge
* No latch loop, because with a 10 ns time step ngspice flipped the loops of a static
* master-slave flip-flop at clock edges. L=0.5 throughout: at ff_hot a 0.15 um device let the
* floating first stage leak over within half a cycle.
XMF1 first_p data VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF2 first clock first_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF3 first data VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF4 second clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF5 second first second_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF6 second_n clock VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF7 sampled second VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF8 sampled clock sampled_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF9 sampled_n second VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate load on data, so that both comparators' inverters drive four gates
XMF10 VDD data VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF11 VSS data VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* static Q-bar, high while A leads
XMQ1 bit_n sampled VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQ2 bit_n sampled VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQ3 bit bit_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQ4 bit bit_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* average over about ten IF cycles: 4 MOhm and 5 pF, 20 us
XRAV bit average VSS sky130_fd_pr__res_xhigh_po w=0.35 l=542
XCAV average VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Schmitt trigger on the average, thresholds near 0.35 and 0.6 of VDD
* Long devices hold its current under 2 uA while the average sits near mid-rail. The lower
* threshold stays near the NMOS threshold voltage, so the weak NMOS stack raises the upper one
* to centre the pair about mid-rail.
XMT1 trigger_p average VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT2 trigger average trigger_p VDD sky130_fd_pr__pfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT3 trigger average trigger_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT4 trigger_n average VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT5 trigger_p trigger VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT6 trigger_n trigger VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer for 1 pF, three inverters tapered by three
XMO1 out1 trigger VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO2 out1 trigger VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO3 out2 out1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMO4 out2 out1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMO5 PSIGN out2 VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMO6 PSIGN out2 VSS VSS sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08

.ends phase_sign
