* whilog offset: channel-to-channel magnitude offset with both inputs at 1 mV
.include ../netlist/whilog.spice
.include adc_load.spice

.param fif=455k
.param level={14/fif}
.param ref=3m

* supply and bias current
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* both at 1 mV, then A 6 dB either side for the local slope; each level lasts 14 IF cycles
BSTEP step 0 V = floor(time/level)
BAMPA ampa 0 V = v(step) < 1 ? 1m : v(step) < 2 ? 1.99526m : 0.501187m
BAMPB ampb 0 V = 1m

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
* three levels of 14 cycles: 92.3 us
tran 20n 92.3u 0 40n
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(step) v(ampa) v(ampb) v(vmag) v(vmid)
.endc
.end
