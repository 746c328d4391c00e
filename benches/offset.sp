* whilog offset: channel-to-channel magnitude offset with both inputs at 1 mV, then trimmed
.include ../netlist/whilog.spice
.include adc_load.spice
.include stimulus.spice

.param fif=455k
.param ref=3m

* level lengths in IF cycles: lead-in, side level, untrimmed and trimmed
.param lead_cycles=8
.param side_cycles=16
.param equal_cycles=42
.param trimmed_cycles=32
.param side_start={lead_cycles/fif}
.param equal_start={(lead_cycles + side_cycles)/fif}
.param trimmed_start={(lead_cycles + side_cycles + equal_cycles)/fif}
.csparam side_start={side_start}
.csparam equal_start={equal_start}
.csparam trimmed_start={trimmed_start}
.csparam tstop={(lead_cycles + side_cycles + equal_cycles + trimmed_cycles)/fif}

* supply and bias current
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* A 6 dB above B for the local slope, then both at 1 mV, then 1 mV again with the trim code set. The side
* level comes first, so that only the untrimmed level follows a 6 dB step and the trimmed one follows the
* code's small step alone. A lead-in (step -1) at the side level lets the circuit start.
BSTEP step 0 V = time < side_start ? -1 : time < equal_start ? 0 : time < trimmed_start ? 1 : 2
.func level_start(k) {k < -0.5 ? 0 : k < 0.5 ? side_start : k < 1.5 ? equal_start : trimmed_start}
.func amplitude_a(k) {k < 0.5 ? 1.99526m : 1m}
BAMPA ampa 0 V = amplitude_a(v(step))
BAMPB ampb 0 V = 1m

* inputs through 1 kOhm a side, each change eased in
BDRIVEA drivea 0 V = amplitude_a(v(step)-1) + (v(ampa) - amplitude_a(v(step)-1))*ease(time - level_start(v(step)))
XSTIM drivea ampb 0 inap inan inbp inbn stimulus

* trim code, sign and magnitude, at zero until the search sets it
VCODE5 code5 0 0
VCODE4 code4 0 0
VCODE3 code3 0 0
VCODE2 code2 0 0
VCODE1 code1 0 0
VCODE0 code0 0 0
BTRIM5 drive5 0 V = v(code5)*v(vdd)
BTRIM4 drive4 0 V = v(code4)*v(vdd)
BTRIM3 drive3 0 V = v(code3)*v(vdd)
BTRIM2 drive2 0 V = v(code2)*v(vdd)
BTRIM1 drive1 0 V = v(code1)*v(vdd)
BTRIM0 drive0 0 V = v(code0)*v(vdd)
* 10 kOhm and 20 pF at each pin, a driver and its wiring, so that the code arrives with a 200 ns edge
RTRIM5 drive5 trim5 10k
RTRIM4 drive4 trim4 10k
RTRIM3 drive3 trim3 10k
RTRIM2 drive2 trim2 10k
RTRIM1 drive1 trim1 10k
RTRIM0 drive0 trim0 10k
CTRIM5 trim5 0 20p
CTRIM4 trim4 0 20p
CTRIM3 trim3 0 20p
CTRIM2 trim2 0 20p
CTRIM1 trim1 0 20p
CTRIM0 trim0 0 20p

XDUT inap inan inbp inbn vmag vphs vphsn vmid psign trim5 trim4 trim3 trim2 trim1 trim0 ibias vdd 0 whilog

XLOAD vmag vphs vphsn vmid 0 adc_load
CPSIGN psign 0 1p

* the reading, for the search's measurements only
BREAD reading 0 V = v(vmag) - v(vmid)

* Straight to gmin stepping for the operating point: in 3 of 63 offset runs (three CI runs) the first Newton
* iterations diverged and overflowed a res_xhigh_po's voltage coefficient, an ngspice error that voids
* the run, although gmin stepping then found the point. Without them the same point is found, to
* 0 V at every node of sample 14.
.options noopiter

.control
set num_threads=1
save v(step) v(ampa) v(ampb) v(vmag) v(vmid) v(reading)

* the lead-in and the untrimmed levels, then a stop
* 80 ns steps at most: the offsets read within 0.001 dB of a 40 ns run, in four fifths of the time
stop when time > $&trimmed_start
tran 20n $&tstop 0 80n

* each level read over its last quarter, as the measurement does
let side_length = floor((equal_start - side_start)*455e3 + 0.5)
let equal_length = floor((trimmed_start - equal_start)*455e3 + 0.5)
let from0 = equal_start - floor(side_length/4)/455e3
let to0 = equal_start
let from1 = trimmed_start - floor(equal_length/4)/455e3
let to1 = trimmed_start - 20n
meas tran side avg v(reading) from=$&from0 to=$&to0
meas tran equal avg v(reading) from=$&from1 to=$&to1

* trim search: the code nearest to the reading, at the DAC's step of 0.052 dB, sign and magnitude
let untrimmed_db = equal/((side - equal)/6)
let magnitude = floor(abs(untrimmed_db)/0.052 + 0.5)
if magnitude > 31
  let magnitude = 31
end
let rest = magnitude
let bit4 = floor(rest/16)
let rest = rest - 16*bit4
let bit3 = floor(rest/8)
let rest = rest - 8*bit3
let bit2 = floor(rest/4)
let rest = rest - 4*bit2
let bit1 = floor(rest/2)
let bit0 = rest - 2*bit1
* a positive offset is taken out by sinking from X (TRIM5 low)
let bit5 = 0
let trim_code = 0 - magnitude
if untrimmed_db < 0
  let bit5 = 1
  let trim_code = magnitude
end
alter VCODE5 dc = $&bit5
alter VCODE4 dc = $&bit4
alter VCODE3 dc = $&bit3
alter VCODE2 dc = $&bit2
alter VCODE1 dc = $&bit1
alter VCODE0 dc = $&bit0
echo "trim_code = $&trim_code"

* the trimmed level
delete all
resume
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(step) v(ampa) v(ampb) v(vmag) v(vmid)
.endc
.end
