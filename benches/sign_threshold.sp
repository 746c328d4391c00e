* whilog sign threshold: the flip-flop's bit on slow phase ramps through 0 and 180 degrees
.include ../netlist/whilog.spice
.include adc_load.spice
.include stimulus.spice

.param fif=455k
.param level={5/fif}

* supply and bias current
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* Each unit lasts 5 IF cycles after a lead-in (step -1) at -10/3 degrees, both inputs at 10 mV:
*   0 to 3  a ramp from -10/3 to +10/3 degrees at 1/3 degree a cycle
*   4       the jump to 530/3 degrees, not read
*   5 to 8  a ramp from 530/3 to 550/3 degrees
* The ramps reach just past the rows' +/-3 degrees, and every edge falls on the same 1/3 degree grid.
* kind: 2 and 3 the ramps through 0 and 180 degrees, 0 not read
BSTEP step 0 V = floor(time/level) - 1
.func phase_start(k) {k < 0.5 ? -10/3 : k < 1.5 ? -5/3 : k < 2.5 ? 0 : k < 3.5 ? 5/3 : k < 5.5 ? 530/3 :
+ k < 6.5 ? 535/3 : k < 7.5 ? 180 : 545/3}
.func ramping(k) {k < -0.5 ? 0 : k < 3.5 ? 1 : k < 4.5 ? 0 : 1}
.func kind(k) {k < -0.5 ? 0 : k < 3.5 ? 2 : k < 4.5 ? 0 : 3}
BKIND kind 0 V = kind(v(step))
BPHASE phase 0 V = phase_start(v(step))
BAMPA ampa 0 V = 10m
BAMPB ampb 0 V = 10m

* inputs through 1 kOhm a side, the jump eased in; a ramp runs on from one unit to the next
BDRIVEP drivep 0 V = v(phase) + 5/3*ramping(v(step))*(time - (v(step)+1)*level)/level
+ + (phase_start(v(step)-1) + 5/3*ramping(v(step)-1) - v(phase))*(1 - ease(time - (v(step)+1)*level))
XSTIM ampa ampb drivep inap inan inbp inbn stimulus

XDUT inap inan inbp inbn vmag vphs vphsn vmid psign 0 0 0 0 0 0 ibias vdd 0 whilog

XLOAD vmag vphs vphsn vmid 0 adc_load
CPSIGN psign 0 1p

* Gear integration: with the trapezoidal rule the flip-flop's floating nodes rang over at clock edges.
* chgtol is lowered from 1e-14 C so that the step control follows the comparators' femtofarad nodes:
* otherwise their edges land within the whole step, and the comparator delay wandered by 1.5 ns from cycle
* to cycle (a quarter of a degree) at both 10 and 20 ns.
.options method=gear chgtol=1e-16

.control
set num_threads=1
save v(step) v(kind) v(ampa) v(ampb) v(phase) v(drivep) v(xdut.xsgn.clock) v(xdut.xsgn.bit)
* nine units and the lead-in, 5 cycles each: 109.9 us
tran 20n 109.8u 0 20n
set wr_singlescale
set wr_vecnames
wrdata sign_threshold.txt v(step) v(kind) v(ampa) v(ampb) v(phase) v(drivep) v(xdut.xsgn.clock) v(xdut.xsgn.bit)
.endc
.end
