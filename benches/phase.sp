* whilog phase: VPHS - VPHSN over 20 to 160 degrees, and its shift with unequal inputs
.include ../netlist/whilog.spice
.include adc_load.spice

.param fif=455k
.param level={14/fif}
.param ref=3m

* supply and bias current
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* both at 10 mV, A leading B by 20 to 160 degrees in 20 degree steps; then A at 100 uV and at
* 100 mV with B at 3 mV, both at 80 degrees, for the reading's shift with magnitude
BSTEP step 0 V = floor(time/level)
BPHASE phase 0 V = v(step) < 8 ? 20*(v(step)+1) : 80
BAMPA ampa 0 V = v(step) < 8 ? 10m : v(step) < 9 ? 100u : 100m
BAMPB ampb 0 V = v(step) < 8 ? 10m : 3m

* inputs through 1 kOhm a side
BAP sap 0 V = 0.5*v(ampa)*sin(2*pi*fif*time + v(phase)*pi/180)
BAN san 0 V = -0.5*v(ampa)*sin(2*pi*fif*time + v(phase)*pi/180)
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
save v(step) v(ampa) v(ampb) v(phase) v(vphs) v(vphsn)
* ten levels of 14 cycles: 307.7 us
tran 20n 307.6u 0 40n
set wr_singlescale
set wr_vecnames
wrdata phase.txt v(step) v(ampa) v(ampb) v(phase) v(vphs) v(vphsn)
.endc
.end
