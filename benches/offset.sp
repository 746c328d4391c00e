* whilog offset: channel-to-channel magnitude offset with both inputs at 1 mV, then trimmed
.include ../netlist/whilog.spice
.include adc_load.spice
.include stimulus.spice

.param fif=455k
.param level={32/fif}
.param ref=3m

* supply and bias current
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* both at 1 mV, then A 6 dB either side for the local slope, 32 IF cycles each, then 1 mV again with
* the trim code set for 48 cycles, read in its last 12: a sourcing code of one LSB slews the DAC's
* reversing mirror from VDD in about 10 us
* a lead-in level (step -1) lets the circuit start before the first measured level
BSTEP step 0 V = min(floor(time/level) - 1, 3)
.func amplitude_a(k) {k < 1 ? 1m : k < 2 ? 1.99526m : k < 3 ? 0.501187m : 1m}
BAMPA ampa 0 V = amplitude_a(v(step))
BAMPB ampb 0 V = 1m

* inputs through 1 kOhm a side, each change eased in
BDRIVEA drivea 0 V = amplitude_a(v(step)-1) + (v(ampa) - amplitude_a(v(step)-1))*ease(time - (v(step)+1)*level)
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

* the untrimmed levels and the lead-in, 32 cycles each, then a stop at 281.3 us
let level = 32/455e3
let stop_at = 4*level
stop when time > $&stop_at
tran 20n 386.8u 0 40n

* each level read over its last quarter
let from0 = 2*level - level/4
let to0 = 2*level
let from1 = 3*level - level/4
let to1 = 3*level
let from2 = 4*level - level/4
let to2 = 4*level - 20n
meas tran level0 avg v(reading) from=$&from0 to=$&to0
meas tran level1 avg v(reading) from=$&from1 to=$&to1
meas tran level2 avg v(reading) from=$&from2 to=$&to2

* trim search: the code nearest to the reading, at the DAC's step of 0.052 dB, sign and magnitude
let untrimmed_db = level0/((level1 - level2)/12)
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
