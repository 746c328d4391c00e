whilog limiting stage: gain at 455 kHz and clip level of the three stage variants
.include ../netlist/lim_stage.spice
.include ../netlist/rectifier.spice
.include ../netlist/bias.spice

* supply, and the bias cell fed by the bench current so that the tails follow its constant gm
VDD VDD 0 {vdd}
VSS VSS 0 0
IBIAS VDD IBIAS 10u
XBIAS IBIAS NBS NBR VCMB VCAS VMID VDD VSS bias

* rectifier outputs held 0.2 V above the rectifier common source, as VCAS holds them
VRO RO 0 {vdd-0.7-0.45}

* differential drive at the stage output common mode
VCM CM 0 {vdd-0.7}
VIP INP CM DC 0 AC 0.5
EIN INN CM INP CM -1

* standard stage, loaded by the next stage and a rectifier, each with its feedforward capacitors as in the channel
X3 INP INN O3P O3N NBS VDD VSS lim_stage
XF3P INP O3P sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XF3N INN O3N sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
X3L O3P O3N L3P L3N NBS VDD VSS lim_stage
XF3LP O3P L3P sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XF3LN O3N L3N sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
X3R O3P O3N RO NBR VDD VSS rectifier

* stage 1, loaded by stage 2 and a rectifier
X1 INP INN O1P O1N NBS VDD VSS lim_stage pair_w=400 pair_nf=20 tails=40
+ load_w=5.73 load_l=25.54 cm_w=2.85 cm_l=22.87 cap_w=108.17 cap_l=108.17
X1L O1P O1N L1P L1N NBS VDD VSS lim_stage pair_w=204 pair_nf=12 tails=18
+ load_w=2.85 load_l=28.29 cm_w=1.41 cm_l=25.32 cap_w=52.64 cap_l=52.64
XF1LP O1P L1P sky130_fd_pr__cap_mim_m3_1 w=60 l=60
XF1LN O1N L1N sky130_fd_pr__cap_mim_m3_1 w=60 l=60
X1R O1P O1N RO NBR VDD VSS rectifier

* stage 2, loaded by stage 3 and a rectifier
X2 INP INN O2P O2N NBS VDD VSS lim_stage pair_w=204 pair_nf=12 tails=18
+ load_w=2.85 load_l=28.29 cm_w=1.41 cm_l=25.32 cap_w=52.64 cap_l=52.64
XF2P INP O2P sky130_fd_pr__cap_mim_m3_1 w=60 l=60
XF2N INN O2N sky130_fd_pr__cap_mim_m3_1 w=60 l=60
X2L O2P O2N L2P L2N NBS VDD VSS lim_stage
XF2LP O2P L2P sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XF2LN O2N L2N sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
X2R O2P O2N RO NBR VDD VSS rectifier

.control
set num_threads=1
save v(o3p) v(o3n) v(o1p) v(o1n) v(o2p) v(o2n)

* small-signal gain at 455 kHz
ac lin 1 455k 455k
let gain_db = db(ac1.v(o3p)-ac1.v(o3n))
let gain1_db = db(ac1.v(o1p)-ac1.v(o1n))
let gain2_db = db(ac1.v(o2p)-ac1.v(o2n))
print gain_db
print gain1_db
print gain2_db

* clip from a +/-0.6 V differential sweep
dc vip -0.3 0.3 0.01
let clip_mv = 500*(vecmax(dc1.v(o3p)-dc1.v(o3n))-vecmin(dc1.v(o3p)-dc1.v(o3n)))
let clip1_mv = 500*(vecmax(dc1.v(o1p)-dc1.v(o1n))-vecmin(dc1.v(o1p)-dc1.v(o1n)))
let clip2_mv = 500*(vecmax(dc1.v(o2p)-dc1.v(o2n))-vecmin(dc1.v(o2p)-dc1.v(o2n)))
print clip_mv
print clip1_mv
print clip2_mv
.endc
.end
