* whilog supply: current from VDD at mid scale, and with the bias current removed
.include ../netlist/whilog.spice
.include adc_load.spice
.include stimulus.spice

.param ref=3m

* supply; the bias current comes from its own source so that VDD carries the IP alone
VDD vdd 0 {vdd}
VIB vib 0 {vdd}
IBIAS vib ibias 10u

* both inputs at 3 mV, in phase
VAMP amp 0 {ref}
XSTIM amp amp 0 inap inan inbp inbn stimulus

XDUT inap inan inbp inbn vmag vphs vphsn vmid psign 0 0 0 0 0 0 ibias vdd 0 whilog

XLOAD vmag vphs vphsn vmid 0 adc_load
CPSIGN psign 0 1p

.control
set num_threads=1
save i(vdd)

* 14 IF cycles, the last 6 averaged
tran 20n 30.77u 0 40n
meas tran iavg avg i(vdd) from=17.58u to=30.77u
let idd_ma = -1000*iavg
echo "idd_ma = $&idd_ma"

* IBIAS removed: the clamp must hold the bias cell off
alter IBIAS dc=0
tran 20n 30.77u 0 40n
meas tran ioff avg i(vdd) from=17.58u to=30.77u
let idd_off_ua = -1e6*ioff
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
