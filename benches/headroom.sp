* whilog headroom: smallest V_DS of the stacked devices and the range of node X, B at 3 mV, A at 100 uV and 100 mV
.include ../netlist/whilog.spice
.include adc_load.spice
.include stimulus.spice

.param fif=455k
.param level={24/fif}
.param ref=3m

* supply and bias current
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* A at 100 uV, then at 100 mV; each level lasts 24 IF cycles
* a lead-in level (step -1) lets the circuit start before the first measured level
BSTEP step 0 V = floor(time/level) - 1
.func amplitude_a(k) {k < 1 ? 100u : 100m}
BAMPA ampa 0 V = amplitude_a(v(step))
BAMPB ampb 0 V = ref

* inputs through 1 kOhm a side, each change eased in
BDRIVEA drivea 0 V = amplitude_a(v(step)-1) + (v(ampa) - amplitude_a(v(step)-1))*ease(time - (v(step)+1)*level)
XSTIM drivea ampb 0 inap inan inbp inbn stimulus

XDUT inap inan inbp inbn vmag vphs vphsn vmid psign 0 0 0 0 0 0 ibias vdd 0 whilog

XLOAD vmag vphs vphsn vmid 0 adc_load
CPSIGN psign 0 1p

.control
set num_threads=1

* every node that bounds a stacked device
save v(step) v(ampa) v(ampb) v(vdd) v(xdut.xa.sum) v(xdut.xa.xr0.source1) v(xdut.xa.xr0.source2)
save v(xdut.xa.xr1.source1) v(xdut.xa.xr1.source2) v(xdut.xa.xr2.source1) v(xdut.xa.xr2.source2)
save v(xdut.xa.xr3.source1) v(xdut.xa.xr3.source2) v(xdut.xa.xr4.source1) v(xdut.xa.xr4.source2)
save v(xdut.xa.xr5.source1) v(xdut.xa.xr5.source2) v(xdut.xa.xr6.source1) v(xdut.xa.xr6.source2)
save v(xdut.xa.xr7.source1) v(xdut.xa.xr7.source2) v(xdut.xa.xr8.source1) v(xdut.xa.xr8.source2)
save v(xdut.xa.xs1.tail) v(xdut.xa.xs2.tail) v(xdut.xa.xs3.tail) v(xdut.xa.xs4.tail) v(xdut.xa.xs5.tail)
save v(xdut.xa.xs6.tail) v(xdut.xa.xs7.tail) v(xdut.xa.xs8.tail) v(xdut.xa.s1p) v(xdut.xa.s1n) v(xdut.xa.s2p)
save v(xdut.xa.s2n) v(xdut.xa.s3p) v(xdut.xa.s3n) v(xdut.xa.s4p) v(xdut.xa.s4n) v(xdut.xa.s5p) v(xdut.xa.s5n)
save v(xdut.xa.s6p) v(xdut.xa.s6n) v(xdut.xa.s7p) v(xdut.xa.s7n) v(xdut.aoutp) v(xdut.aoutn) v(xdut.xb.sum)
save v(xdut.xb.xr0.source1) v(xdut.xb.xr0.source2) v(xdut.xb.xr1.source1) v(xdut.xb.xr1.source2)
save v(xdut.xb.xr2.source1) v(xdut.xb.xr2.source2) v(xdut.xb.xr3.source1) v(xdut.xb.xr3.source2)
save v(xdut.xb.xr4.source1) v(xdut.xb.xr4.source2) v(xdut.xb.xr5.source1) v(xdut.xb.xr5.source2)
save v(xdut.xb.xr6.source1) v(xdut.xb.xr6.source2) v(xdut.xb.xr7.source1) v(xdut.xb.xr7.source2)
save v(xdut.xb.xr8.source1) v(xdut.xb.xr8.source2) v(xdut.xb.xs1.tail) v(xdut.xb.xs2.tail) v(xdut.xb.xs3.tail)
save v(xdut.xb.xs4.tail) v(xdut.xb.xs5.tail) v(xdut.xb.xs6.tail) v(xdut.xb.xs7.tail) v(xdut.xb.xs8.tail)
save v(xdut.xb.s1p) v(xdut.xb.s1n) v(xdut.xb.s2p) v(xdut.xb.s2n) v(xdut.xb.s3p) v(xdut.xb.s3n) v(xdut.xb.s4p)
save v(xdut.xb.s4n) v(xdut.xb.s5p) v(xdut.xb.s5n) v(xdut.xb.s6p) v(xdut.xb.s6n) v(xdut.xb.s7p) v(xdut.xb.s7n)
save v(xdut.boutp) v(xdut.boutn) v(xdut.ia) v(xdut.ib) v(xdut.xsub.innera) v(xdut.xsub.innerx) v(xdut.vmid)
save v(xdut.xa.in0p) v(xdut.xa.in0n) v(xdut.xa.c3p) v(xdut.xa.c3n) v(xdut.xa.c5p) v(xdut.xa.c5n) v(xdut.xa.c7p) v(xdut.xa.c7n) v(xdut.xb.in0p) v(xdut.xb.in0n) v(xdut.xb.c3p) v(xdut.xb.c3n) v(xdut.xb.c5p) v(xdut.xb.c5n) v(xdut.xb.c7p) v(xdut.xb.c7n)
save v(xdut.xphs.tail) v(xdut.xphs.drain_l1) v(xdut.xphs.drain_l2) v(xdut.xphs.out_p) v(xdut.xphs.out_n)

* the same nets in the extracted channel, where x1/n is named x1_n
save v(xdut.xa.xr0_source1) v(xdut.xa.xr0_source2) v(xdut.xa.xr1_source1) v(xdut.xa.xr1_source2)
save v(xdut.xa.xr2_source1) v(xdut.xa.xr2_source2) v(xdut.xa.xr3_source1) v(xdut.xa.xr3_source2)
save v(xdut.xa.xr4_source1) v(xdut.xa.xr4_source2) v(xdut.xa.xr5_source1) v(xdut.xa.xr5_source2)
save v(xdut.xa.xr6_source1) v(xdut.xa.xr6_source2) v(xdut.xa.xr7_source1) v(xdut.xa.xr7_source2)
save v(xdut.xa.xr8_source1) v(xdut.xa.xr8_source2) v(xdut.xa.xs1_tail) v(xdut.xa.xs2_tail)
save v(xdut.xa.xs3_tail) v(xdut.xa.xs4_tail) v(xdut.xa.xs5_tail) v(xdut.xa.xs6_tail)
save v(xdut.xa.xs7_tail) v(xdut.xa.xs8_tail) v(xdut.xb.xr0_source1) v(xdut.xb.xr0_source2)
save v(xdut.xb.xr1_source1) v(xdut.xb.xr1_source2) v(xdut.xb.xr2_source1) v(xdut.xb.xr2_source2)
save v(xdut.xb.xr3_source1) v(xdut.xb.xr3_source2) v(xdut.xb.xr4_source1) v(xdut.xb.xr4_source2)
save v(xdut.xb.xr5_source1) v(xdut.xb.xr5_source2) v(xdut.xb.xr6_source1) v(xdut.xb.xr6_source2)
save v(xdut.xb.xr7_source1) v(xdut.xb.xr7_source2) v(xdut.xb.xr8_source1) v(xdut.xb.xr8_source2)
save v(xdut.xb.xs1_tail) v(xdut.xb.xs2_tail) v(xdut.xb.xs3_tail) v(xdut.xb.xs4_tail)
save v(xdut.xb.xs5_tail) v(xdut.xb.xs6_tail) v(xdut.xb.xs7_tail) v(xdut.xb.xs8_tail)

* two levels and the lead-in, 24 cycles each: 158.2 us
tran 20n 158.1u 0 40n
set wr_singlescale
set wr_vecnames
wrdata headroom.txt all
.endc
.end
