whilog model parameters: stage gains and couplings in the chain, its sum node at rest, and the tap noise
.include ../netlist/lim_stage.spice
.include ../netlist/ac_couple.spice
.include ../netlist/rectifier.spice
* the schematic channel renamed channel_blocks, written by measure/model.py beside this deck
.include channel_blocks.spice

* supply and the bias cell on the bench current (measure/model.py sets ibench from the run)
.param ibench=10u
VDD VDD 0 {vdd}
VSS VSS 0 0
IBIAS VDD IBIAS {ibench}
XBIAS IBIAS NBS NBR VCM VCAS VMID VDD VSS bias

* the chain, driven through 1 kOhm a side; the sum into a lvt diode like the mirror input,
* stage 8 into the XOR with B's inputs at rest, and the wire load of the whole IP.
* VNZ carries the AC drive as well as being the noise input, because .noise does not converge
* from a source with no AC value.
VIP drivep 0 DC 0
EIN driven 0 drivep 0 -1
VNZ drivep noisep DC 0 AC 1
RSP noisep INP 1k
RSN driven INN 1k
XCH INP INN OUTP OUTN IOUT NBS NBR VCM VCAS VDD VSS channel_blocks
XMLOAD LOAD LOAD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1500 l=12 nf=15
+ ad=217.5 as=246.5 pd=1508.7 ps=1709.86
VSENSE LOAD IOUT 0
CWIRE IOUT VSS 200f
XPHS OUTP OUTN VCM VCM VPHS VPHSN NBR VDD VSS phase_xor

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* chain at rest: its sum node and the bias outputs for the block deck
op
let vsum_rest = v(xch.sum)
let nbs_v = v(nbs)
let nbr_v = v(nbr)
let vcm_v = v(vcm)
let vmid_v = v(vmid)
print vsum_rest nbs_v nbr_v vcm_v vmid_v

* gains and couplings at 455 kHz
ac lin 1 455k 455k
let t0 = mag(v(xch.in0p) - v(xch.in0n))
let s1 = mag(v(xch.s1p) - v(xch.s1n))
let s2 = mag(v(xch.s2p) - v(xch.s2n))
let t2 = mag(v(xch.c3p) - v(xch.c3n))
let s3 = mag(v(xch.s3p) - v(xch.s3n))
let s4 = mag(v(xch.s4p) - v(xch.s4n))
let t4 = mag(v(xch.c5p) - v(xch.c5n))
let s5 = mag(v(xch.s5p) - v(xch.s5n))
let s6 = mag(v(xch.s6p) - v(xch.s6n))
let t6 = mag(v(xch.c7p) - v(xch.c7n))
let s7 = mag(v(xch.s7p) - v(xch.s7n))
let s8 = mag(v(outp) - v(outn))
let couple_in = t0
let gain1 = s1/t0
let gain2 = s2/s1
let couple3 = t2/s2
let gain3 = s3/t2
let gain4 = s4/s3
let couple5 = t4/s4
let gain5 = s5/t4
let gain6 = s6/s5
let couple7 = t6/s6
let gain7 = s7/t6
let gain8 = s8/s7
print couple_in gain1 gain2 couple3 gain3 gain4 couple5 gain5 gain6 couple7 gain7 gain8

* noise at the stage 6 tap, integrated over the taps' band, referred to the input by the gain at 455 kHz
* ngspice runs .noise on Sparse 1.3 only, so the sign-off runs' KLU is set aside here
option sparse
noise v(xch.s6p, xch.s6n) VNZ dec 20 1k 100meg
setplot noise2
print onoise_total > tapnoise.txt
setplot noise1
let gain = onoise_spectrum/inoise_spectrum
wrdata tapgain.txt gain

.endc
.end
