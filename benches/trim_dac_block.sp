whilog trim DAC alone: LSB current into X against one 128th of the NBR unit, sinking and sourcing

VDD VDD 0 {vdd}
VSS VSS 0 0

* NBR from a 4 uA unit into an 18/6 diode
IBR VDD NBR 4u
XMBR NBR NBR VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=6 ad=5.22 as=5.22 pd=36.58 ps=36.58

* X held at VMID; VCAS is not used inside, but held where the bias cell holds it
VX X 0 {vdd - 0.69}
VCAS VCAS 0 1.4

VT5 TRIM5 0 0
VT4 TRIM4 0 0
VT3 TRIM3 0 0
VT2 TRIM2 0 0
VT1 TRIM1 0 0
VT0 TRIM0 0 0

XDUT X TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NBR VCAS VDD VSS trim_dac

.control
set num_threads=1

* Each op opens a new plot, so the readings are carried in variables.
* sinking, magnitude 0 then 31
op
let supply = v(vdd)
set high = $&supply
let reading = i(vx)
set sink_zero = $&reading
alter vt4 dc = $high
alter vt3 dc = $high
alter vt2 dc = $high
alter vt1 dc = $high
alter vt0 dc = $high
op
let reading = i(vx)
set sink_full = $&reading

* sourcing, magnitude 31 then 0
alter vt5 dc = $high
op
let reading = i(vx)
set source_full = $&reading
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
op
let reading = i(vx)
set source_zero = $&reading

* i(vx) is the current that the DAC drives into X
let unit_na = 4e3/128
let sink_lsb_na = 1e9*($sink_zero - $sink_full)/31
let source_lsb_na = 1e9*($source_full - $source_zero)/31
let sink_error_pct = 100*(sink_lsb_na/unit_na - 1)
let source_error_pct = 100*(source_lsb_na/unit_na - 1)
let lsb_error_pct = abs(sink_error_pct) gt abs(source_error_pct) ? sink_error_pct : source_error_pct
let zero_sink_na = 1e9*$sink_zero
let zero_source_na = 1e9*$source_zero
echo "sink_lsb_na = $&sink_lsb_na"
echo "source_lsb_na = $&source_lsb_na"
echo "sink_error_pct = $&sink_error_pct"
echo "source_error_pct = $&source_error_pct"
echo "lsb_error_pct = $&lsb_error_pct"
echo "zero_sink_na = $&zero_sink_na"
echo "zero_source_na = $&zero_source_na"
.endc
.end
