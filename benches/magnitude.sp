* whilog magnitude: A stepped every 6 dB from 100 uV to 100 mV, B at 3 mV
.include ../netlist/whilog.spice
.include adc_load.spice
.include stimulus.spice

.param fif=455k
.param cycles=32
.param level={cycles/fif}
.param stepdb=6
.param levels=11
.csparam tstop={(levels + 1)*level - 0.1u}
.param ref=3m

* supply and bias current; ibench is set apart from 10 uA by the row on the slope against IBIAS
.param ibench=10u
VDD vdd 0 {vdd}
IBIAS vdd ibias {ibench}

* A from 100 uV to 100 mV peak differential in 6 dB steps; each level lasts 32 IF cycles
* (the model bench runs it with shorter levels, and make sweep with 1 dB steps)
* a lead-in level (step -1) lets the circuit start before the first measured level
BSTEP step 0 V = floor(time/level) - 1
.func amplitude_a(k) {1e-4*pow(10, stepdb*min(max(k, 0), levels - 1)/20)}
BAMPA ampa 0 V = amplitude_a(v(step))
BAMPB ampb 0 V = ref

* inputs through 1 kOhm a side, each change eased in
BDRIVEA drivea 0 V = amplitude_a(v(step)-1) + (v(ampa) - amplitude_a(v(step)-1))*ease(time - (v(step)+1)*level)
XSTIM drivea ampb 0 inap inan inbp inbn stimulus

XDUT inap inan inbp inbn vmag vphs vphsn vmid psign 0 0 0 0 0 0 ibias vdd 0 whilog

XLOAD vmag vphs vphsn vmid 0 adc_load
CPSIGN psign 0 1p

.control
set num_threads=1
save v(step) v(ampa) v(ampb) v(vmag) v(vmid) i(vdd)
* eleven levels and the lead-in, 844.0 us at 32 cycles each
tran 20n $&tstop 0 40n
set wr_singlescale
set wr_vecnames
wrdata magnitude.txt v(step) v(ampa) v(ampb) v(vmag) v(vmid)

* noise at the stage 6 tap, integrated over the taps' band, for the noise shift of each level
save all
* ngspice runs .noise on Sparse 1.3 only, so the sign-off runs' KLU is set aside here
option sparse
noise v(xdut.xa.s6p, xdut.xa.s6n) v.xstim.vnz dec 20 1k 100meg
setplot noise2
print onoise_total > tapnoise.txt
setplot noise1
let gain = onoise_spectrum/inoise_spectrum
wrdata tapgain.txt gain
.endc
.end
