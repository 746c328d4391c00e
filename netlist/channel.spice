* whilog channel: input coupling, eight limiting stages, nine rectifiers and the sum cascode
.include lim_stage.spice
.include ac_couple.spice
.include rectifier.spice

.subckt channel INP INN OUTP OUTN IOUT NBS NBR VCM VCAS VDD VSS

* input coupling, 20 pF and 4 MOhm
XC0 INP INN IN0P IN0N VCM VSS ac_couple res_l=542

* stages 1 and 2, scaled for noise: 200 uA with W=400 L=1 (0.24 mV sigma), then 90 uA
* with R_L of 3.4 kOhm so that stage 2 adds little to the input noise
XS1 IN0P IN0N S1P S1N NBS VDD VSS lim_stage pair_w=400 pair_nf=20 tails=40
+ load_w=5.73 load_l=25.54 cm_w=2.85 cm_l=22.87 cap_w=108.17 cap_l=108.17
XS2 S1P S1N S2P S2N NBS VDD VSS lim_stage pair_w=204 pair_nf=12 tails=18
+ load_w=2.85 load_l=28.29 cm_w=1.41 cm_l=25.32 cap_w=52.64 cap_l=52.64

* stages 3 to 8, coupled before 3, 5 and 7
* The coupling before stage 3 has its corner at 50 kHz (160 kOhm). It leads a small sine by about
* 6 degrees but a limited wave by about 1, which takes out what stages 1 and 2 leave of the phase
* shift with amplitude.
XC3 S2P S2N C3P C3N VCM VSS ac_couple res_l=21.52
XS3 C3P C3N S3P S3N NBS VDD VSS lim_stage
XS4 S3P S3N S4P S4N NBS VDD VSS lim_stage
XC5 S4P S4N C5P C5N VCM VSS ac_couple
XS5 C5P C5N S5P S5N NBS VDD VSS lim_stage
XS6 S5P S5N S6P S6N NBS VDD VSS lim_stage
XC7 S6P S6N C7P C7N VCM VSS ac_couple
XS7 C7P C7N S7P S7N NBS VDD VSS lim_stage
XS8 S7P S7N OUTP OUTN NBS VDD VSS lim_stage cap_w=29.39 cap_l=29.39

* feedforward capacitors, input to output of stages 2 to 8
* A limited stage passes an edge sooner than its pole delays a small sine, so the phase reading
* moved with amplitude. Each capacitor loads its input node by C(1 - A) and its output by
* C(1 - 1/A), A being the stage's gain at the moment. While the stage is linear that is about
* -1.5 C a node, which the larger load caps make up; once it limits, A falls toward 1 and the
* capacitor loads each edge, which slows the limited edges back. Both are MIM against the same
* load resistor, so the correction follows the corners. Stage 1 has none, because its negative
* share would sit on the input coupling.
* Stage 2's capacitor is sized on the reading with A at 100 mV alone, because stage 2 is linear
* at 100 uV and at 3 mV: 60 um brings that reading from +2.8 to +1.5 degrees at ss_cold. The
* later ones, 15.6 um, set the balance of the two unequal readings. Each load capacitor gives
* back 3/4 of the change on its node (1/3 on OUTP, OUTN, which has no next stage), and stage 1's
* takes 1.08 times the added area of stage 2's, so that each stage keeps its 3 MHz in the chain.
XFF2P S1P S2P sky130_fd_pr__cap_mim_m3_1 w=60 l=60
XFF2N S1N S2N sky130_fd_pr__cap_mim_m3_1 w=60 l=60
XFF3P C3P S3P sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XFF3N C3N S3N sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XFF4P S3P S4P sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XFF4N S3N S4N sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XFF5P C5P S5P sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XFF5N C5N S5N sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XFF6P S5P S6P sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XFF6N S5N S6N sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XFF7P C7P S7P sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XFF7N C7N S7N sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XFF8P S7P OUTP sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XFF8N S7N OUTN sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* taps: the input, the odd stage outputs, and the far sides of the couplings
XR0 IN0P IN0N SUM NBR VDD VSS rectifier
XR1 S1P S1N SUM NBR VDD VSS rectifier
XR2 C3P C3N SUM NBR VDD VSS rectifier
XR3 S3P S3N SUM NBR VDD VSS rectifier
XR4 C5P C5N SUM NBR VDD VSS rectifier
XR5 S5P S5N SUM NBR VDD VSS rectifier
XR6 C7P C7N SUM NBR VDD VSS rectifier
XR7 S7P S7N SUM NBR VDD VSS rectifier
XR8 OUTP OUTN SUM NBR VDD VSS rectifier

* sum cascode, 2 uA/um at the full 72 uA like the replica in the bias cell
XMC IOUT VCAS SUM VSS sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16

.ends channel
