whilog supply current while VDD rises slowly from 0 V, IBIAS present
.include ../netlist/whilog.spice
.include adc_load.spice
.include stimulus.spice

* supply ramped over 1 ms, then held; the bias current comes from its own source so that VDD
* carries the IP alone
VDD vdd 0 PWL(0 0 1m {vdd})
VIB vib 0 {vdd}
IBIAS vib ibias 10u

* inputs at rest
VAMP amp 0 0
XSTIM amp amp 0 inap inan inbp inbn stimulus

XDUT inap inan inbp inbn vmag vphs vphsn vmid psign 0 0 0 0 0 0 ibias vdd 0 whilog

XLOAD vmag vphs vphsn vmid 0 adc_load
CPSIGN psign 0 1p

* Gear integration: with the trapezoidal rule the run at ss_cold stopped at 0.55 ms (VDD near 0.93 V) on
* "timestep too small" at the bias cell's replica source, where the references turn on; Gear and 1 us
* steps each read 1.2355 mA there.
.options method=gear

.control
set num_threads=1
save i(vdd) v(vdd)

* A 1 ms ramp rather than a DC sweep. The sweep fell back to gmin stepping at nearly every point,
* and at ss_cold to source stepping, which starts again from zero, at 86 of them. It took up to
* 22 minutes a corner and gave the same peak as the ramp.
tran 1u 1.1m 0 2u uic
let idd = -1000*i(vdd)
meas tran idd_peak_ma max idd
meas tran t_at_peak max_at idd
meas tran vdd_at_peak find v(vdd) at=t_at_peak
.endc
.end
