* whilog AC coupling

* Defaults are the inter-stage coupling: 20 pF and 1 MOhm, 8 kHz.
* res_xhigh_po at w=0.35: R = 7.4 kOhm * (l - 0.06) + 0.22 kOhm.
* Input coupling (20 pF, 4 MOhm): res_l=542.
* The res_xhigh_po body is a voltage-dependent resistor, so ngspice leaves it
* silent in .noise. Only the heads make noise; budget the body by hand.
.subckt ac_couple INP INN OUTP OUTN VCM VSS
+ cap_w=99.85 cap_l=99.85 res_w=0.35 res_l=135.6

* series capacitors
XCP INP OUTP sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l}
XCN INN OUTN sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l}

* bias to VCM
XRP OUTP VCM VSS sky130_fd_pr__res_xhigh_po w={res_w} l={res_l}
XRN OUTN VCM VSS sky130_fd_pr__res_xhigh_po w={res_w} l={res_l}
.ends ac_couple
