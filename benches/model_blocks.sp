whilog model parameters: clip levels of the three stage types, the rectifier law and the subtractor
.include ../netlist/lim_stage.spice
.include ../netlist/rectifier.spice
.include adc_load.spice

* supply, and the bias cell's outputs at their values in the chain deck
* A DC sweep through the self-biased cell needs gmin stepping at every point, about 0.15 s each,
* so the cell runs once there and its outputs are held here (measure/model.py sets the values).
VDD VDD 0 {vdd}
VSS VSS 0 0
VNBS NBS 0 {nbs_v}
VNBR NBR 0 {nbr_v}
VVCM VCM 0 {vcm_v}
VVMID VMID 0 {vmid_v}

* clip: the three stage types on one DC drive at the stage output common mode
VCMS CMS 0 {vdd-0.7}
VDIFF DIFF CMS 0
EDIFFN DIFFN CMS DIFF CMS -1
XCLIP1 DIFF DIFFN K1P K1N NBS VDD VSS lim_stage pair_w=400 pair_nf=20 tails=40
+ load_w=5.73 load_l=25.54 cm_w=2.85 cm_l=22.87 cap_w=108.17 cap_l=108.17
XCLIP2 DIFF DIFFN K2P K2N NBS VDD VSS lim_stage pair_w=204 pair_nf=12 tails=18
+ load_w=2.85 load_l=28.29 cm_w=1.41 cm_l=25.32 cap_w=52.64 cap_l=52.64
XCLIP3 DIFF DIFFN K3P K3N NBS VDD VSS lim_stage

* rectifier law: one rectifier on its own DC drive at VCM, its output held at the chain's sum node
* voltage at rest (vsum_rest, which measure/model.py reads from the chain deck)
VRDIFF RDIFF VCM 0
ERDIFFN RDIFFN VCM RDIFF VCM -1
XRECT RDIFF RDIFFN RSUM NBR VDD VSS rectifier
VSUM RSUM 0 {vsum_rest}

* full scale in use: a rectifier behind a standard stage that a limited stage drives, loaded by the
* next stage with the feedforward capacitors as in the chain. A limited wave is squarer than a sine
* of the same peak, so this is the current a limited tap draws, above the DC law's sine mean.
VSIN SINP CMS DC 0 SIN(0 0.15 455k)
ESINN SINN CMS SINP CMS -1
XF1 SINP SINN F1P F1N NBS VDD VSS lim_stage
XF1R F1P F1N F1SUM NBR VDD VSS rectifier
VF1SUM F1SUM 0 {vsum_rest}
XF2 F1P F1N F2P F2N NBS VDD VSS lim_stage
XFF2P F1P F2P sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XFF2N F1N F2N sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XF2R F2P F2N F2SUM NBR VDD VSS rectifier
VF2SUM F2SUM 0 {vsum_rest}
XF3 F2P F2N F3P F3N NBS VDD VSS lim_stage
XFF3P F2P F3P sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XFF3N F2N F3N sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* subtractor with the ADC load; IA and IB are sunk as the channels' cascodes sink them
XSUB IA IB VMAG VMID NBR VDD VSS subtractor
XADC VMAG VPHSA VPHSB VMID VSS adc_load
RPHSA VPHSA VMID 1meg
RPHSB VPHSB VMID 1meg
ISUMA IA 0 40u
ISUMB IB 0 40u
* An ideal sink leaves IA free to fall: the extracted subtractor's operating point put IA at -3.6e7 V,
* with the mirror off.
.nodeset v(ia)={vdd-0.7}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* clip levels: half the peak-to-peak output over a +/-0.6 V differential sweep
dc VDIFF -0.3 0.3 0.01
let clip1 = 0.5*(vecmax(v(k1p)-v(k1n)) - vecmin(v(k1p)-v(k1n)))
let clip2 = 0.5*(vecmax(v(k2p)-v(k2n)) - vecmin(v(k2p)-v(k2n)))
let clip = 0.5*(vecmax(v(k3p)-v(k3n)) - vecmin(v(k3p)-v(k3n)))
print clip1 clip2 clip

* rectifier output current against its differential input, 1 mV steps to +/-0.4 V
dc VRDIFF -0.2 0.2 0.0005
let rdiff = 2*v(rdiff) - 2*v(vcm)
let irect = -i(vsum)
wrdata rectifier.txt rdiff irect

* full-scale current, over the last 8 of 14 IF cycles
tran 10n 30.77u 0 10n
meas tran i_full_limited avg i(vf2sum) from=13.19u to=30.77u
let i_full = -i_full_limited
print i_full

* subtractor: X and VMAG at equal sums, then 10 uA more on A, then on B
op
let x0 = v(ib) - v(vmid)
let mag0 = v(vmag) - v(vmid)
print x0 mag0
alter ISUMA dc = 50u
op
let x1 = v(ib) - v(vmid)
let mag1 = v(vmag) - v(vmid)
print x1 mag1
alter ISUMA dc = 40u
alter ISUMB dc = 50u
op
let x2 = v(ib) - v(vmid)
let mag2 = v(vmag) - v(vmid)
print x2 mag2
.endc
.end
