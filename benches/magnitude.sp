* whilog magnitude: A stepped every 6 dB from 100 uV to 100 mV, B at 3 mV
.include ../netlist/whilog.spice
.include adc_load.spice

.param fif=455k
.param level={14/fif}
.param ref=3m

* supply and bias current
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* A from 100 uV to 100 mV peak differential in 6 dB steps; each level lasts 14 IF cycles
BSTEP step 0 V = floor(time/level)
BAMPA ampa 0 V = v(step) < 1 ? 1e-4 : v(step) < 2 ? 1.99526e-4 : v(step) < 3 ? 3.98107e-4 :
+ v(step) < 4 ? 7.94328e-4 : v(step) < 5 ? 1.58489e-3 : v(step) < 6 ? 3.16228e-3 : v(step) < 7 ? 6.30957e-3 :
+ v(step) < 8 ? 1.25893e-2 : v(step) < 9 ? 2.51189e-2 : v(step) < 10 ? 5.01187e-2 : 0.1
BAMPB ampb 0 V = ref

* inputs through 1 kOhm a side
BAP sap 0 V = 0.5*v(ampa)*sin(2*pi*fif*time)
BAN san 0 V = -0.5*v(ampa)*sin(2*pi*fif*time)
BBP sbp 0 V = 0.5*v(ampb)*sin(2*pi*fif*time)
BBN sbn 0 V = -0.5*v(ampb)*sin(2*pi*fif*time)
* zero-volt source for the .noise run that follows the transient
VNZ sap sapn dc 0 ac 1
RAP sapn inap 1k
RAN san inan 1k
RBP sbp inbp 1k
RBN sbn inbn 1k

XDUT inap inan inbp inbn vmag vphs vphsn vmid ibias vdd 0 whilog

XLOAD vmag vphs vphsn vmid 0 adc_load

.control
set num_threads=1
save v(step) v(ampa) v(ampb) v(vmag) v(vmid)
* eleven levels of 14 cycles: 338.4 us
tran 20n 338.4u 0 40n
set wr_singlescale
set wr_vecnames
wrdata magnitude.txt v(step) v(ampa) v(ampb) v(vmag) v(vmid)

* noise at the stage 6 tap, integrated over the taps' band, for the noise shift of each level
save all
noise v(xdut.xa.s6p, xdut.xa.s6n) VNZ dec 20 1k 100meg
setplot noise2
print onoise_total > tapnoise.txt
setplot noise1
let gain = onoise_spectrum/inoise_spectrum
wrdata tapgain.txt gain
.endc
.end
