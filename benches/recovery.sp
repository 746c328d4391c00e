* whilog recovery: A dropped by 60 dB, from 100 mV to 100 uV against B at 3 mV, at +30 degrees
.include ../netlist/whilog.spice
.include adc_load.spice
.include stimulus.spice

.param fif=455k
.param cycle={1/fif}

* supply and bias current
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* A at 100 mV through a lead-in (step -1, 32 IF cycles) and level 0 (16 cycles), then at 100 uV for
* the 36 cycles of level 1, against B at 3 mV. The 48 cycles before the drop let C5 and C7 take up the
* limited waveform's mean shift, whose release sets the phase's recovery; the 36 after it hold the 50 us
* limit and the 8-cycle tail that gives the final values.
* A leads by 30 degrees throughout. That is the sign deck's level after the same drop, and of the
* phases it reads the nearest to the sign thresholds, so the smallest shift of A's edges turns
* both the sampled bit and the XOR's reading.
BSTEP step 0 V = time < 32*cycle ? -1 : time < 48*cycle ? 0 : 1
BPHASE phase 0 V = 30
BAMPA ampa 0 V = v(step) < 0.5 ? 100m : 100u
BAMPB ampb 0 V = 3m

* Both inputs are eased in from zero, because a sine that starts away from its zero crossing leaves
* a DC step on the input coupling, which decays over 80 us and swamps 100 uV. The drop is eased over
* four IF cycles like every level change.
BDRIVEA drivea 0 V = 100m*ease(time) + (v(ampa) - 100m)*ease(time - 48*cycle)
BDRIVEB driveb 0 V = 3m*ease(time)
XSTIM drivea driveb phase inap inan inbp inbn stimulus

XDUT inap inan inbp inbn vmag vphs vphsn vmid psign 0 0 0 0 0 0 ibias vdd 0 whilog

XLOAD vmag vphs vphsn vmid 0 adc_load
CPSIGN psign 0 1p

.control
set num_threads=1
save v(step) v(ampa) v(ampb) v(phase) v(vdd) v(vmag) v(vmid) v(vphs) v(vphsn) v(psign)
* 84 IF cycles, 184.6 us. 40 ns steps at most: against 10 ns runs at the three corners and mismatch
* sample 1, the recovery moved by under 0.2 us and its phase part by up to 1.2 us. Trapezoidal, unlike the
* sign deck: at ss_cold the recovery read 43.95 against 44.16 us with Gear, in 229 instead of 415 CPU-s.
tran 40n 184.6u 0 40n
set wr_singlescale
set wr_vecnames
wrdata recovery.txt v(step) v(ampa) v(ampb) v(phase) v(vdd) v(vmag) v(vmid) v(vphs) v(vphsn) v(psign)
.endc
.end
