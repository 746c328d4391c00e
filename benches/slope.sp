* whilog slope: A stepped every 12 dB from 100 uV to 100 mV, B at 3 mV, for the slope alone
.include ../netlist/whilog.spice
.include adc_load.spice
.include stimulus.spice

* Six levels of 20 cycles: the model's comparison and the slope against IBIAS need the slope, not
* the conformance of every 6 dB level, and 12 dB steps settle within the level's last quarter. At 18
* cycles the halves of the last quarter still differed by 0.053 dB at ss_cold (the VMAG filter's time
* constant is about 6 us there).
.param cycles=20
.param stepdb=12
.param levels=6

* supply and bias current; ibench is set apart from 10 uA by the row on the slope against IBIAS
.param ibench=10u
VDD vdd 0 {vdd}
IBIAS vdd ibias {ibench}

.include magnitude_steps.spice

XSTIM drivea ampb 0 inap inan inbp inbn stimulus

XDUT inap inan inbp inbn vmag vphs vphsn vmid psign 0 0 0 0 0 0 ibias vdd 0 whilog

XLOAD vmag vphs vphsn vmid 0 adc_load
CPSIGN psign 0 1p

.control
set num_threads=1
save v(step) v(ampa) v(ampb) v(vmag) v(vmid)
* six levels and the lead-in, 307.7 us at 20 cycles each
tran 20n $&tstop 0 40n
set wr_singlescale
set wr_vecnames
wrdata slope.txt v(step) v(ampa) v(ampb) v(vmag) v(vmid)
.endc
.end
