* whilog phase: VPHS - VPHSN over 20 to 160 degrees, and its shift with unequal inputs
.include ../netlist/whilog.spice
.include adc_load.spice
.include stimulus.spice

.param fif=455k
.param cycles=34
.param level={cycles/fif}
.param lead={16/fif}
.param levels=10
.csparam tstop={lead + levels*level - 0.1u}
.param ref=3m

* supply and bias current
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* both at 10 mV, A leading B by 20 to 160 degrees in 20 degree steps, with two levels after the one at
* 80 degrees where A is at 100 uV and at 100 mV against B at 3 mV, for the reading's shift with magnitude
* The unequal levels keep the phase of the level before them, so that only the amplitude steps there.
* The lead-in (step -1) eases both inputs in from zero, because a sine that starts at full amplitude
* leaves a step on the 80 us input coupling that decays through the first levels.
BSTEP step 0 V = floor((time - lead)/level)
.func phase_a(k) {k < 3.5 ? 20*(max(k,0)+1) : k < 5.5 ? 80 : 20*(k-1)}
.func amplitude_a(k) {k < -1.5 ? 0 : k < 3.5 ? 10m : k < 4.5 ? 100u : k < 5.5 ? 100m : 10m}
.func amplitude_b(k) {k < -1.5 ? 0 : k < 3.5 ? 10m : k < 5.5 ? 3m : 10m}
.func start(k) {k < -0.5 ? 0 : lead + k*level}
BPHASE phase 0 V = phase_a(v(step))
BAMPA ampa 0 V = amplitude_a(v(step))
BAMPB ampb 0 V = amplitude_b(v(step))

* inputs through 1 kOhm a side, each change eased in
BDRIVEP drivep 0 V = phase_a(v(step)-1) + (v(phase) - phase_a(v(step)-1))*ease(time - start(v(step)))
BDRIVEA drivea 0 V = amplitude_a(v(step)-1) + (v(ampa) - amplitude_a(v(step)-1))*ease(time - start(v(step)))
BDRIVEB driveb 0 V = amplitude_b(v(step)-1) + (v(ampb) - amplitude_b(v(step)-1))*ease(time - start(v(step)))
XSTIM drivea driveb drivep inap inan inbp inbn stimulus

XDUT inap inan inbp inbn vmag vphs vphsn vmid psign 0 0 0 0 0 0 ibias vdd 0 whilog

XLOAD vmag vphs vphsn vmid 0 adc_load
CPSIGN psign 0 1p

.control
set num_threads=1
save v(step) v(ampa) v(ampb) v(phase) v(vphs) v(vphsn)
* a 16-cycle lead-in and ten 34-cycle levels: 782.4 us
* Keep the 10 ns step: at 20 ns the unequal reading moved by 0.15 degree at ss_cold and the
* ripple by 0.03 degree at ff_hot.
tran 10n $&tstop 0 10n
set wr_singlescale
set wr_vecnames
wrdata phase.txt v(step) v(ampa) v(ampb) v(phase) v(vphs) v(vphsn)
.endc
.end
