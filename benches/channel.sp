whilog channel alone: slope of the summed rectifier current against the input amplitude
.include ../netlist/bias.spice

.param fif=455k
.param level={24/fif}

* supply, and the bias cell fed by the bench current
VDD VDD 0 {vdd}
VSS VSS 0 0
IBIAS VDD IBIAS 10u
XBIAS IBIAS NBS NBR VCM VCAS VMID VDD VSS bias

* differential drive through 1 kOhm a side, peak differential 100 uV, 1 mV, 10 mV and 100 mV.
* Each level lasts 24 IF cycles and changes at a zero crossing, so no step reaches the couplings.
BSTEP step 0 V = floor(time/level)
BAMP amp 0 V = v(step) < 1 ? 1e-4 : v(step) < 2 ? 1e-3 : v(step) < 3 ? 1e-2 : 1e-1
BDRIVEP drivep 0 V = 0.5*v(amp)*sin(2*pi*fif*time)
BDRIVEN driven 0 V = -0.5*v(amp)*sin(2*pi*fif*time)
RSP drivep INP 1k
RSN driven INN 1k

XCH INP INN OUTP OUTN IOUT NBS NBR VCM VCAS VDD VSS channel

* the subtractor's R_out, to turn the current's slope into the slope of VMAG it gives
XROUT ROUT 0 0 sky130_fd_pr__res_high_po w=2.85 l=124.71
VROUT ROUT 0 1

* sum current into an lvt diode like the subtractor's mirror input; VSENSE reads it
XMLOAD LOAD LOAD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1500 l=12 nf=15
+ ad=217.5 as=246.5 pd=1508.7 ps=1709.86
VSENSE LOAD IOUT 0

.control
set num_threads=1
save i(vsense) i(vrout) v(step)
tran 20n 211u 0 40n

* mean over the last 8 cycles of each level, which lasts 24/455k s
let cycle = 1/455e3
let t1 = 24*cycle
let t2 = 48*cycle
let t3 = 72*cycle
let t4 = 96*cycle
let s1 = t1 - 8*cycle
let s2 = t2 - 8*cycle
let s3 = t3 - 8*cycle
let s4 = t4 - 8*cycle
meas tran i_100u avg i(vsense) from=$&s1 to=$&t1
meas tran i_1m avg i(vsense) from=$&s2 to=$&t2
meas tran i_10m avg i(vsense) from=$&s3 to=$&t3
meas tran i_100m avg i(vsense) from=$&s4 to=$&t4

* least-squares line through the four levels, one decade apart
let slope_ua_dec = 1e6*(-1.5*i_100u - 0.5*i_1m + 0.5*i_10m + 1.5*i_100m)/5
let sum_100u_ua = 1e6*i_100u
let sum_100m_ua = 1e6*i_100m
meas tran i_rout avg i(vrout) from=$&s1 to=$&t1
let rout_kohm = -1e-3/i_rout
let slope_mv_dec = slope_ua_dec*rout_kohm
print slope_ua_dec
print rout_kohm
print slope_mv_dec
print sum_100u_ua
print sum_100m_ua
.endc
.end
