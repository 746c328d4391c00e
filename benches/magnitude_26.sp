* whilog magnitude: A stepped every 6 dB from 100 uV to 100 mV, B at 3 mV
.include ../netlist/whilog.spice
.include adc_load.spice
.include stimulus.spice

.param cycles=26
.param stepdb=6
.param levels=11

* supply and bias current; ibench is set apart from 10 uA by the row on the slope against IBIAS
.param ibench=10u
VDD vdd 0 {vdd}
IBIAS vdd ibias {ibench}

* A from 100 uV to 100 mV peak differential in 6 dB steps; each level lasts 32 IF cycles
* (make sweep runs it with 1 dB steps)
.include magnitude_steps.spice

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
