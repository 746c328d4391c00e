* whilog phase detector: Gilbert-cell XOR with RC-averaged outputs

.subckt phase_xor AP AN BP BN VPHS VPHSN NBS VDD VSS

* upper quad bias, VDD - 0.3 V: one 5 uA unit through 60 kOhm
XRB VDD bias_upper VSS sky130_fd_pr__res_high_po w=1 l=182.5
XMB bias_upper NBS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCB bias_upper VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* channel A coupling, 5 pF and 2 MOhm (16 kHz)
XCAP AP gate_ap sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCAN AN gate_an sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XRAP bias_upper gate_ap VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271
XRAN bias_upper gate_an VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271

* lower pair on channel B, tail 40 uA (8 units)
* 1 uA/um at L=0.5 when balanced, fully steered by 300 mV peak
XML1 drain_l1 BP tail VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XML2 drain_l2 BN tail VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT tail NBS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 m=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* upper quad, sized as the lower pair and steered fully by the coupled 300 mV
XMU1 out_p gate_ap drain_l1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMU2 out_n gate_an drain_l1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMU3 out_n gate_ap drain_l2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMU4 out_p gate_an drain_l2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* loads, 12 kOhm and 30 pF: about 5 mV a degree differential from the 40 uA tail
XRLP VDD out_p VSS sky130_fd_pr__res_high_po w=1 l=34.8
XRLN VDD out_n VSS sky130_fd_pr__res_high_po w=1 l=34.8
XCLP out_p VDD sky130_fd_pr__cap_mim_m3_1 w=122 l=122
XCLN out_n VDD sky130_fd_pr__cap_mim_m3_1 w=122 l=122

* output filters, 50 kOhm and 10 pF, settling to 0.1 degree in about 6 us
XRFP out_p VPHS VSS sky130_fd_pr__res_high_po w=1 l=151.8
XRFN out_n VPHSN VSS sky130_fd_pr__res_high_po w=1 l=151.8
XCFP VPHS VDD sky130_fd_pr__cap_mim_m3_1 w=71 l=71
XCFN VPHSN VDD sky130_fd_pr__cap_mim_m3_1 w=71 l=71

.ends phase_xor
