whilog trim DAC: current into X at every code of both signs, X held at 0.65 V, VMID and 1.35 V
.include ../netlist/bias.spice
.include ../netlist/trim_dac.spice

VDD vdd 0 {vdd}
VIB vib 0 {vdd}
IBIAS vib ibias 10u
XBIAS ibias nbs nbr vcm vcas vmid vdd 0 bias

* NBR, VMID and the NBR replica's drain as the bias cell sets them, held for the sweeps
* The control section copies them from the cell's operating point and then switches the cell off:
* under ngbehavior=hsa every point of a DC sweep is solved afresh, and the bias cell's fresh
* solutions needed gmin stepping at most points and, under mismatch, some fell through to
* unsettled transient operating points. The DAC draws no current from NBR.
VNBR nbr_held 0 0.6
VMIDH vmid_held 0 1.1
VTAIL tail 0 0.5

* the DAC's own supply, so that its current reads apart from the bias cell's
VDDT vddt 0 {vdd}

* sweep code n: -31 to 0 sink with TRIM5 low, 1 to 32 source +0 to +31 with TRIM5 high
.func magnitude(n) = {n < 0.5 ? -n : n - 1}
.func bit(n, p) = {floor(magnitude(n)/p + 1e-3) - 2*floor(magnitude(n)/(2*p) + 1e-3)}
VCODE code 0 0
BT5 trim5 0 V = v(code) > 0.5 ? {vdd} : 0
BT4 trim4 0 V = {vdd}*bit(v(code), 16)
BT3 trim3 0 V = {vdd}*bit(v(code), 8)
BT2 trim2 0 V = {vdd}*bit(v(code), 4)
BT1 trim1 0 V = {vdd}*bit(v(code), 2)
BT0 trim0 0 V = {vdd}*bit(v(code), 1)

* X held at the low end of its window, at VMID and at the high end
VSEL sel 0 0
BX xs 0 V = v(sel) < 0.5 ? 0.65 : (v(sel) < 1.5 ? v(vmid_held) : 1.35)
VXM x xs 0
XDUT x trim5 trim4 trim3 trim2 trim1 trim0 nbr_held vcas vddt 0 trim_dac

* one NBR unit at a rectifier tail's V_DS
VUNIT tail unit 0
XUNIT unit nbr_held 0 0 sky130_fd_pr__nfet_01v8 w=18 l=6 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* starting guesses for the fresh solutions: the bias cell off and the sourcing mirror
.nodeset v(xbias.gate_n)=0 v(xbias.gate_p)=0 v(xbias.casp)=0 v(xbias.cascode_n)=0 v(xbias.veb_g)=0
.nodeset v(xbias.veb_p)=0 v(nbr)=0 v(nbs)=0 v(vcm)=0 v(vcas)=0 v(vmid)=0
.nodeset v(xdut.pgate)={vdd-1.0} v(xdut.mirror_in)={vdd-1.12}

* 1 TOhm from every node to ground, 1 pA at X: without it the extracted DAC's fresh solutions landed
* up to 0.1 LSB off at a few sink codes (-18, -26, -27 at tt), while the schematic's did not. The
* extraction leaves the stacks' inner nodes unnamed, so they take no nodeset.
.options rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the bias cell's operating point, then the cell off
op
let held = v(nbr)
alter vnbr dc = $&held
let held = v(vmid)
alter vmidh dc = $&held
let held = v(xbias.nbr_tail)
alter vtail dc = $&held
alter vdd dc = 0
alter vib dc = 0

* one sweep for each X
save v(code) v(x) v(trim5) i(vxm) i(vunit) i(vddt)
alter vsel dc=0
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
