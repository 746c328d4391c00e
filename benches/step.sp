* whilog step: VMAG after a 20 dB step of A and VPHS - VPHSN after a 90 degree step of phase
.include ../netlist/whilog.spice
.include adc_load.spice
.include stimulus.spice

.param fif=455k
.param ref=3m

* level lengths in IF cycles: the two stepped levels last 32 cycles, so that a settling time up to the
* rows' 50 us still falls before their last quarter; the levels before them need only to settle
.param lead_cycles=8
.param before_cycles=16
.param stepped_cycles=32
.param turn_cycles=24
.param step_start={lead_cycles/fif}
.param magnitude_start={(lead_cycles + before_cycles)/fif}
.param turn_start={(lead_cycles + before_cycles + stepped_cycles)/fif}
.param phase_start={(lead_cycles + before_cycles + stepped_cycles + turn_cycles)/fif}
.csparam tstop={(lead_cycles + before_cycles + 2*stepped_cycles + turn_cycles)/fif - 0.1u}

* supply and bias current
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* A from -10 to +10 dB against B at 3 mV, at 90 degrees; then both at 10 mV, from 45 to 135 degrees.
* A lead-in level (step -1) lets the circuit start before the first.
BSTEP step 0 V = time < step_start ? -1 : time < magnitude_start ? 0 : time < turn_start ? 1 : time < phase_start ? 2 : 3
.func level_start(k) {k < -0.5 ? 0 : k < 0.5 ? step_start : k < 1.5 ? magnitude_start : k < 2.5 ? turn_start : phase_start}
.func amplitude_a(k) {k < 1 ? ref*0.316228 : k < 2 ? ref*3.16228 : 10m}
.func amplitude_b(k) {k < 2 ? ref : 10m}
.func phase_a(k) {k < 2 ? 90 : k < 3 ? 45 : 135}
BPHASE phase 0 V = phase_a(v(step))
BAMPA ampa 0 V = amplitude_a(v(step))
BAMPB ampb 0 V = amplitude_b(v(step))

* inputs through 1 kOhm a side, each change eased in
BDRIVEP drivep 0 V = phase_a(v(step)-1) + (v(phase) - phase_a(v(step)-1))*ease(time - level_start(v(step)))
BDRIVEA drivea 0 V = amplitude_a(v(step)-1) + (v(ampa) - amplitude_a(v(step)-1))*ease(time - level_start(v(step)))
BDRIVEB driveb 0 V = amplitude_b(v(step)-1) + (v(ampb) - amplitude_b(v(step)-1))*ease(time - level_start(v(step)))
XSTIM drivea driveb drivep inap inan inbp inbn stimulus

XDUT inap inan inbp inbn vmag vphs vphsn vmid psign 0 0 0 0 0 0 ibias vdd 0 whilog

XLOAD vmag vphs vphsn vmid 0 adc_load
CPSIGN psign 0 1p

.control
set num_threads=1
save v(step) v(ampa) v(ampb) v(phase) v(vmag) v(vmid) v(vphs) v(vphsn)
* four levels and the lead-in, 112 cycles: 246.2 us
* 40 ns steps at most: the XOR's edges then make the phase reading wander by about 0.2 degree, which a
* 1 degree settling band allows; the phase bench, which reads the ripple row, runs at 10 ns
tran 20n $&tstop 0 40n
set wr_singlescale
set wr_vecnames
wrdata step.txt v(step) v(ampa) v(ampb) v(phase) v(vmag) v(vmid) v(vphs) v(vphsn)
.endc
.end
