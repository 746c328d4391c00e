* whilog phase detector: Gilbert-cell XOR with RC-averaged outputs

.subckt phase_xor AP AN BP BN VPHS VPHSN NBR VDD VSS

* upper quad bias, VDD - 0.3 V: one 4 uA NBR unit through 75 kOhm
XRB VDD bias_upper VSS sky130_fd_pr__res_high_po w=1.41 l=322.3
XMB bias_upper NBR VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=6 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XCB bias_upper VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* channel A coupling, 5 pF and 2 MOhm (16 kHz)
XCAP AP gate_ap sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCAN AN gate_an sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XRAP bias_upper gate_ap VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271
XRAN bias_upper gate_an VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271

* lower pair on channel B, tail 40 uA (10 NBR units)
* NBR times a res_high_po is flat over process and temperature, so the scale, tail times the
* 12 kOhm loads, holds over corners; an NBS tail moved it from 4.31 to 5.52 mV a degree.
* 1 uA/um at L=0.5 when balanced, fully steered by 300 mV peak
XML1 drain_l1 BP tail VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XML2 drain_l2 BN tail VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT tail NBR VSS VSS sky130_fd_pr__nfet_01v8 w=180 l=6 nf=10 ad=26.1 as=31.32 pd=183.6 ps=220.3

* upper quad, sized as the lower pair and steered fully by the coupled 300 mV
XMU1 out_p gate_ap drain_l1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMU2 out_n gate_an drain_l1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMU3 out_n gate_ap drain_l2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMU4 out_p gate_an drain_l2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* loads, 12 kOhm: about 5 mV a degree differential from the 40 uA tail
* The load capacitor sits across the outputs, because the tail holds their sum steady and only the
* difference carries the 910 kHz product; 15 pF across gives the 442 kHz of 30 pF to VDD on each side.
XRLP VDD out_p VSS sky130_fd_pr__res_high_po w=1.41 l=49.52
XRLN VDD out_n VSS sky130_fd_pr__res_high_po w=1.41 l=49.52
XCL out_p out_n sky130_fd_pr__cap_mim_m3_1 w=86.5 l=86.5

* output filters for a single ADC sample: the XOR's 910 kHz square wave falls to about 1 mV
* peak to peak, under 0.7 degree where res and cap are low, and a 20 degree step settles to 0.2 % in
* about 31 us at typical. The second section is about nine times the impedance of the first so that
* it hardly loads it.
XRF1P out_p filter_p VSS sky130_fd_pr__res_high_po w=0.69 l=83.69
XRF1N out_n filter_n VSS sky130_fd_pr__res_high_po w=0.69 l=83.69
XCF1 filter_p filter_n sky130_fd_pr__cap_mim_m3_1 w=117 l=117
XRF2P filter_p VPHS VSS sky130_fd_pr__res_high_po w=0.35 l=350.27
XRF2N filter_n VPHSN VSS sky130_fd_pr__res_high_po w=0.35 l=350.27
XCF2 VPHS VPHSN sky130_fd_pr__cap_mim_m3_1 w=41.8 l=41.8

.ends phase_xor
