whilog phase XOR alone: VPHS - VPHSN at 30, 90 and 150 degrees and the scale between them
.include ../netlist/bias.spice
.include adc_load.spice

.param fif=455k
.param level={32/fif}
.param swing=0.33

VDD VDD 0 {vdd}
VSS VSS 0 0

* NBR and VMID from the bias cell, whose NBR current times a res_high_po holds the scale over corners
IBIAS VDD IBIAS 10u
XBIAS IBIAS NBS NBR VCM VCAS VMID VDD VSS bias

* limited 455 kHz waves like stage 8's, centred at VDD - 0.7 V and driven through its 10 kOhm loads.
* A leads B by 30, 90 and 150 degrees in levels of 32 IF cycles.
BSTEP step 0 V = floor(time/level)
BLAG lag 0 V = v(step) < 0.5 ? 30 : v(step) < 1.5 ? 90 : 150
BAP ap 0 V = {vdd}-0.7 + 0.5*swing*tanh(10*sin(2*pi*fif*time + pi*v(lag)/180))
BAN an 0 V = {vdd}-0.7 - 0.5*swing*tanh(10*sin(2*pi*fif*time + pi*v(lag)/180))
BBP bp 0 V = {vdd}-0.7 + 0.5*swing*tanh(10*sin(2*pi*fif*time))
BBN bn 0 V = {vdd}-0.7 - 0.5*swing*tanh(10*sin(2*pi*fif*time))
RAP ap AP 10k
RAN an AN 10k
RBP bp BP 10k
RBN bn BN 10k

XDUT AP AN BP BN VPHS VPHSN NBR VDD VSS phase_xor

* ADC load on both outputs
XLOAD VMAG VPHS VPHSN VMID VSS adc_load
RVMAG VMAG 0 1meg

* the reading, formed here because meas finds no vector for an expression under signoff
BDIFF diff 0 V = v(VPHS) - v(VPHSN)

.control
set num_threads=1
save v(diff)
tran 10n 210.9u 0 10n

* mean over the last 8 cycles of each level
let cycle = 1/455e3
let e1 = 32*cycle
let e2 = 64*cycle
let e3 = 96*cycle - 0.1u
let s1 = e1 - 8*cycle
let s2 = e2 - 8*cycle
let s3 = 96*cycle - 8*cycle
meas tran d30 avg v(diff) from=$&s1 to=$&e1
meas tran d90 avg v(diff) from=$&s2 to=$&e2
meas tran d150 avg v(diff) from=$&s3 to=$&e3
let out30_mv = 1e3*d30
let out90_mv = 1e3*d90
let out150_mv = 1e3*d150
let scale_mv_deg = abs(out30_mv - out150_mv)/120
print out30_mv
print out90_mv
print out150_mv
print scale_mv_deg
.endc
.end
