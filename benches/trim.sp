whilog trim DAC: current into X at every code of both signs, X held at 0.65 V, VMID and 1.35 V
.include ../netlist/bias.spice
.include ../netlist/trim_dac.spice

VDD vdd 0 {vdd}
VIB vib 0 {vdd}
IBIAS vib ibias 10u
XBIAS ibias nbs nbr vcm vcas vmid vdd 0 bias

* the DAC's own supply, so that its current reads apart from the bias cell's
VDDT vddt 0 {vdd}

* The sweep runs through the signed code: -31 to 0 sink (TRIM5 low), then 1 to 32 for +0 to +31.
.func magnitude(n) = {n < 0.5 ? -n : n - 1}
.func bit(n, p) = {floor(magnitude(n)/p + 0.5e-3) - 2*floor(magnitude(n)/(2*p) + 0.5e-3)}
VCODE code 0 0
BT5 trim5 0 V = v(code) > 0.5 ? {vdd} : 0
BT4 trim4 0 V = {vdd}*bit(v(code), 16)
BT3 trim3 0 V = {vdd}*bit(v(code), 8)
BT2 trim2 0 V = {vdd}*bit(v(code), 4)
BT1 trim1 0 V = {vdd}*bit(v(code), 2)
BT0 trim0 0 V = {vdd}*bit(v(code), 1)

* Under ngbehavior=hsa every point of a DC sweep is a fresh operating point, and the bias cell
* needs gmin stepping from the junction guess (0.6 s a point). These guesses, from typical, let
* Newton converge directly.
.nodeset v(xbias.gate_n)=0.58 v(xbias.gate_p)={vdd-0.6} v(xbias.casp)={vdd-0.8} v(xbias.cascode_n)=0.9
.nodeset v(xbias.veb_g)={vdd-0.62} v(xbias.veb_p)={vdd-0.59} v(nbr)=0.63 v(nbs)=0.66 v(vcm)={vdd-0.68}
.nodeset v(vcas)={vdd-0.37} v(vmid)={vdd/2+0.15}
.nodeset v(xdut.pgate)={vdd-0.42} v(xdut.mirror_in)={vdd-0.55} v(xdut.pin)={vdd-0.14} v(xdut.pout)={vdd-0.14}
.nodeset v(xdut.bus)=0.3

* X held at the low end of its window, at VMID and at the high end
VSEL sel 0 0
BX xs 0 V = v(sel) < 0.5 ? 0.65 : (v(sel) < 1.5 ? v(vmid) : 1.35)
VXM x xs 0
XDUT x trim5 trim4 trim3 trim2 trim1 trim0 nbr vcas vddt 0 trim_dac

* one NBR unit at a rectifier tail's V_DS, taken from the bias cell's replica
ETAIL tail 0 xbias.nbr_tail 0 1
VUNIT tail unit 0
XUNIT unit nbr 0 0 sky130_fd_pr__nfet_01v8 w=18 l=6 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(code) v(x) v(trim5) i(vxm) i(vunit) i(vddt)

* one sweep for each X; a sweep nested inside the code sweep fell back to gmin stepping at every point
dc vcode -31 32 1
let into_x = i(vxm)
let unit = i(vunit)
let supply = -i(vddt)
wrdata trim_low.txt v(x) v(trim5) into_x unit supply

alter vsel dc=1
dc vcode -31 32 1
let into_x = i(vxm)
let unit = i(vunit)
let supply = -i(vddt)
wrdata trim_mid.txt v(x) v(trim5) into_x unit supply

alter vsel dc=2
dc vcode -31 32 1
let into_x = i(vxm)
let unit = i(vunit)
let supply = -i(vddt)
wrdata trim_high.txt v(x) v(trim5) into_x unit supply
.endc
.end
