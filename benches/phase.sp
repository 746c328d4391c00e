* whilog phase: VPHS - VPHSN over 20 to 160 degrees, and its shift with unequal inputs
.include ../netlist/whilog.spice
.include adc_load.spice
.include stimulus.spice

.param fif=455k
.param level={40/fif}
.param ref=3m

* supply and bias current
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* both at 10 mV, A leading B by 20 to 160 degrees in 20 degree steps; then A at 100 uV and at
* 100 mV with B at 3 mV, both at 80 degrees, for the reading's shift with magnitude
* a lead-in level (step -1) lets the circuit start before the first measured level
BSTEP step 0 V = floor(time/level) - 1
.func phase_a(k) {k < 8 ? 20*(max(k,0)+1) : 80}
.func amplitude_a(k) {k < 8 ? 10m : k < 9 ? 100u : 100m}
.func amplitude_b(k) {k < 8 ? 10m : 3m}
BPHASE phase 0 V = phase_a(v(step))
BAMPA ampa 0 V = amplitude_a(v(step))
BAMPB ampb 0 V = amplitude_b(v(step))

* inputs through 1 kOhm a side, each change eased in
BDRIVEP drivep 0 V = phase_a(v(step)-1) + (v(phase) - phase_a(v(step)-1))*ease(time - (v(step)+1)*level)
BDRIVEA drivea 0 V = amplitude_a(v(step)-1) + (v(ampa) - amplitude_a(v(step)-1))*ease(time - (v(step)+1)*level)
BDRIVEB driveb 0 V = amplitude_b(v(step)-1) + (v(ampb) - amplitude_b(v(step)-1))*ease(time - (v(step)+1)*level)
XSTIM drivea driveb drivep inap inan inbp inbn stimulus

XDUT inap inan inbp inbn vmag vphs vphsn vmid psign 0 0 0 0 0 0 ibias vdd 0 whilog

XLOAD vmag vphs vphsn vmid 0 adc_load
CPSIGN psign 0 1p

.control
set num_threads=1
save v(step) v(ampa) v(ampb) v(phase) v(vphs) v(vphsn)
* ten levels and the lead-in, 40 cycles each: 967.0 us
tran 10n 966.9u 0 10n
set wr_singlescale
set wr_vecnames
wrdata phase.txt v(step) v(ampa) v(ampb) v(phase) v(vphs) v(vphsn)
.endc
.end
