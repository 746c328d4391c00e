whilog phase sign alone: delay match of the two comparators on the same limited 455 kHz wave
.include ../netlist/bias.spice

.param fif=455k
.param swing=0.33

VDD VDD 0 {vdd}
VSS VSS 0 0

* NBS from the bias cell, so that the tails follow the corners as in the IP
IBIAS VDD IBIAS 10u
XBIAS IBIAS NBS NBR VCM VCAS VMID VDD VSS bias
CNBS NBS VSS 20p

* one limited wave like stage 8's on both channels, centred at VDD - 0.7 V behind its 10 kOhm loads
BP p 0 V = {vdd}-0.7 + 0.5*swing*tanh(10*sin(2*pi*fif*time))
BN n 0 V = {vdd}-0.7 - 0.5*swing*tanh(10*sin(2*pi*fif*time))
RAP p AP 10k
RAN n AN 10k
RBP p BP 10k
RBN n BN 10k

XDUT AP AN BP BN PSIGN NBS VDD VSS phase_sign
CPSIGN PSIGN 0 1p

* inputs about zero and squares about mid-rail, formed here because meas takes no expressions
BINA ina 0 V = v(AP) - v(AN)
BINB inb 0 V = v(BP) - v(BN)
BSQA sqa 0 V = v(xdut.clock) - v(VDD)/2
BSQB sqb 0 V = v(xdut.data) - v(VDD)/2

* Gear integration, as in the sign bench, for the flip-flop's floating nodes
.options method=gear

.control
set num_threads=1
save v(ina) v(inb) v(sqa) v(sqb)
tran 1n 19.8u 0 1n

* four edges each way after 10 us
let rise_a = 0
let rise_b = 0
let fall_b = 0
foreach k 1 2 3 4
  meas tran ra trig v(ina) val=0 rise=$k td=10u targ v(sqa) val=0 rise=$k td=10u
  meas tran rb trig v(inb) val=0 rise=$k td=10u targ v(sqb) val=0 rise=$k td=10u
  meas tran fb trig v(inb) val=0 fall=$k td=10u targ v(sqb) val=0 fall=$k td=10u
  let rise_a = rise_a + ra/4
  let rise_b = rise_b + rb/4
  let fall_b = fall_b + fb/4
end

* The flip-flop takes A's rising edge against B's rising edge near 0 degrees and against B's falling
* edge near 180 degrees, so the row holds the worse of the two.
let delay_a_ns = 1e9*rise_a
let delay_b_ns = 1e9*rise_b
let fall_b_ns = 1e9*fall_b
let rise_match_ps = 1e12*(rise_a - rise_b)
let fall_match_ps = 1e12*(rise_a - fall_b)
let delay_mismatch_ps = rise_match_ps
if abs(fall_match_ps) > abs(rise_match_ps)
  let delay_mismatch_ps = fall_match_ps
end
print delay_a_ns
print delay_b_ns
print fall_b_ns
print rise_match_ps
print fall_match_ps
print delay_mismatch_ps
.endc
.end
