* whilog sign: the phase-sign flip-flop's bit in 6-cycle levels, PSIGN settling and the band at 100 uV
.include ../netlist/whilog.spice
.include adc_load.spice
.include stimulus.spice

.param fif=455k
.param level={6/fif}

* supply and bias current
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* Each unit lasts 6 IF cycles after a lead-in (step -1):
*   0 to 17   both at 10 mV, +10 to +170 then -90 to -170 degrees; +90 to -90 is the settling step
*   18 to 23  A at 100 mV, B at 3 mV, +/-30, +/-90 and +/-150 degrees
*   24 to 27  A down to 100 uV at +30 degrees, not read
*   28 to 33  A at 100 uV, the same phases
* kind: 1 a level whose bits count, 0 not read
* The four units after A drops from 100 mV to 100 uV are not read. The couplings hold the overload's
* offset for a while, which left channel A's edges irregular for 18 us in a mismatch sample, and the
* overload recovery row allows 50 us; the first bit at 100 uV is read 63 us after the drop.
BSTEP step 0 V = floor(time/level) - 1
.func phase_start(k) {k < 0.5 ? 10 : k < 1.5 ? 30 : k < 2.5 ? 50 : k < 3.5 ? 70 : k < 4.5 ? 110 : k < 5.5 ? 130 :
+ k < 6.5 ? 150 : k < 7.5 ? 170 : k < 8.5 ? 90 : k < 9.5 ? -90 : k < 10.5 ? -10 : k < 11.5 ? -30 :
+ k < 12.5 ? -50 : k < 13.5 ? -70 : k < 14.5 ? -110 : k < 15.5 ? -130 : k < 16.5 ? -150 : k < 17.5 ? -170 :
+ k < 18.5 ? 30 : k < 19.5 ? -30 : k < 20.5 ? 90 : k < 21.5 ? -90 : k < 22.5 ? 150 : k < 23.5 ? -150 :
+ k < 28.5 ? 30 : k < 29.5 ? -30 : k < 30.5 ? 90 : k < 31.5 ? -90 : k < 32.5 ? 150 : -150}
.func kind(k) {k < -0.5 ? 0 : k < 23.5 ? 1 : k < 27.5 ? 0 : 1}
.func amplitude_a(k) {k < 17.5 ? 10m : k < 23.5 ? 100m : 100u}
.func amplitude_b(k) {k < 17.5 ? 10m : 3m}
BKIND kind 0 V = kind(v(step))
BPHASE phase 0 V = phase_start(v(step))
BAMPA ampa 0 V = amplitude_a(v(step))
BAMPB ampb 0 V = amplitude_b(v(step))

* inputs through 1 kOhm a side, each change eased in
BDRIVEP drivep 0 V = v(phase) + (phase_start(v(step)-1) - v(phase))*(1 - ease(time - (v(step)+1)*level))
BDRIVEA drivea 0 V = amplitude_a(v(step)-1) + (v(ampa) - amplitude_a(v(step)-1))*ease(time - (v(step)+1)*level)
BDRIVEB driveb 0 V = amplitude_b(v(step)-1) + (v(ampb) - amplitude_b(v(step)-1))*ease(time - (v(step)+1)*level)
XSTIM drivea driveb drivep inap inan inbp inbn stimulus

XDUT inap inan inbp inbn vmag vphs vphsn vmid psign 0 0 0 0 0 0 ibias vdd 0 whilog

XLOAD vmag vphs vphsn vmid 0 adc_load
CPSIGN psign 0 1p

* Gear integration: with the trapezoidal rule and 10 ns steps the flip-flop's floating nodes rang
* over at clock edges.
.options method=gear

.control
set num_threads=1
save v(step) v(kind) v(ampa) v(ampb) v(phase) v(psign) v(xdut.xsgn.clock) v(xdut.xsgn.bit) v(xdut.xsgn.average)
* thirty-four units and the lead-in, 6 cycles each: 461.5 us
tran 20n 461.4u 0 20n
set wr_singlescale
set wr_vecnames
wrdata sign.txt v(step) v(kind) v(ampa) v(ampb) v(phase) v(psign) v(xdut.xsgn.clock) v(xdut.xsgn.bit) v(xdut.xsgn.average)

* The band at 100 uV is an estimate from .noise, because the devices make no noise in a transient:
* channel A's noise at stage 8, referred to its input, over the chain's whole band. 100 points a
* decade, because the chain's gain peaks sharply near 1.1 MHz.
* ngspice runs .noise on Sparse 1.3 only, so the sign-off runs' KLU is set aside here
save all
option sparse
noise v(xdut.aoutp, xdut.aoutn) v.xstim.vnz dec 100 10k 10meg
setplot noise1
wrdata sign_noise.txt onoise_spectrum inoise_spectrum
.endc
.end
