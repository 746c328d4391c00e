whilog start-up from zero, supply and bias current ramped together
.include ../netlist/whilog.spice
.include adc_load.spice
.include stimulus.spice

* supply and bench bias current
VDD vdd 0 PWL(0 0 10u {vdd})
IBIAS 0 ibias PWL(0 0 10u 10u)

* inputs at 1 mV peak differential, A and B in phase
VAMP amp 0 1m
XSTIM amp amp 0 inap inan inbp inbn stimulus

XDUT inap inan inbp inbn vmag vphs vphsn vmid psign 0 0 0 0 0 0 ibias vdd 0 whilog

XLOAD vmag vphs vphsn vmid 0 adc_load
CPSIGN psign 0 1p

.tran 10n 20u uic

.control
set num_threads=1
run
meas tran idd_avg avg i(vdd) from=19u to=20u
let idd_ma = -idd_avg*1000
print idd_ma
let idd = -1000*i(vdd)
meas tran idd_peak_ma max idd
.endc

.end
