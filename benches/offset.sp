* whilog offset: channel-to-channel magnitude offset with both inputs at 1 mV
.include ../netlist/whilog.spice
.include adc_load.spice
.include stimulus.spice

.param fif=455k
.param level={32/fif}
.param ref=3m

* supply and bias current
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* both at 1 mV, then A 6 dB either side for the local slope; each level lasts 32 IF cycles
* a lead-in level (step -1) lets the circuit start before the first measured level
BSTEP step 0 V = floor(time/level) - 1
.func amplitude_a(k) {k < 1 ? 1m : k < 2 ? 1.99526m : 0.501187m}
BAMPA ampa 0 V = amplitude_a(v(step))
BAMPB ampb 0 V = 1m

* inputs through 1 kOhm a side, each change eased in
BDRIVEA drivea 0 V = amplitude_a(v(step)-1) + (v(ampa) - amplitude_a(v(step)-1))*ease(time - (v(step)+1)*level)
XSTIM drivea ampb 0 inap inan inbp inbn stimulus

XDUT inap inan inbp inbn vmag vphs vphsn vmid ibias vdd 0 whilog

XLOAD vmag vphs vphsn vmid 0 adc_load

.control
set num_threads=1
save v(step) v(ampa) v(ampb) v(vmag) v(vmid)
* three levels and the lead-in, 32 cycles each: 281.3 us
tran 20n 281.2u 0 40n
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(step) v(ampa) v(ampb) v(vmag) v(vmid)
.endc
.end
