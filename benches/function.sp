* whilog function: A at -20..+20 dB around a 3 mV reference, read after a two-point calibration
.include ../netlist/whilog.spice
.include adc_load.spice

.param fif=455k
.param level={14/fif}
.param ref=3m

* supply and bias current
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* stepped amplitude of A, peak differential; each level lasts 14 IF cycles
BSTEP step 0 V = floor(time/level)
BAMPA ampa 0 V = v(step) < 1 ? ref*0.1 : v(step) < 2 ? ref*0.19953 : v(step) < 3 ? ref*0.44668 :
+ v(step) < 4 ? ref : v(step) < 5 ? ref*2.23872 : v(step) < 6 ? ref*5.01187 : ref*10
BAMPB ampb 0 V = ref

* inputs through 1 kOhm a side
BAP sap 0 V = 0.5*v(ampa)*sin(2*pi*fif*time)
BAN san 0 V = -0.5*v(ampa)*sin(2*pi*fif*time)
BBP sbp 0 V = 0.5*v(ampb)*sin(2*pi*fif*time)
BBN sbn 0 V = -0.5*v(ampb)*sin(2*pi*fif*time)
RAP sap inap 1k
RAN san inan 1k
RBP sbp inbp 1k
RBN sbn inbn 1k

XDUT inap inan inbp inbn vmag vphs vphsn vmid ibias vdd 0 whilog

XLOAD vmag vphs vphsn vmid 0 adc_load

.control
set num_threads=1
save v(step) v(ampa) v(ampb) v(vmag) v(vmid)
* seven levels of 14 cycles: 215.4 us
tran 20n 215.3u 0 40n
set wr_singlescale
set wr_vecnames
wrdata function.txt v(step) v(ampa) v(ampb) v(vmag) v(vmid)
.endc
.end
