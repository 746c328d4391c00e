* whilog function: A at -20..+20 dB around a 3 mV reference, read after a two-point calibration
.include ../netlist/whilog.spice
.include adc_load.spice
.include stimulus.spice

.param fif=455k
.param level={28/fif}
.param ref=3m

* supply and bias current
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* stepped amplitude of A, peak differential; each level lasts 28 IF cycles, and a 7 dB step
* settles within its third quarter. At 24 cycles the -14 dB level's last two quarters still differed by
* 0.058 dB at ss_cold.
* a lead-in level (step -1) lets the circuit start before the first measured level
BSTEP step 0 V = floor(time/level) - 1
.func amplitude_a(k) {k < 1 ? ref*0.1 : k < 2 ? ref*0.19953 : k < 3 ? ref*0.44668 : k < 4 ? ref :
+ k < 5 ? ref*2.23872 : k < 6 ? ref*5.01187 : ref*10}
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
save v(step) v(ampa) v(ampb) v(vmag) v(vmid)
* seven levels and the lead-in, 28 cycles each: 492.3 us
tran 20n 492.2u 0 40n
set wr_singlescale
set wr_vecnames
wrdata function.txt v(step) v(ampa) v(ampb) v(vmag) v(vmid)
.endc
.end
