whilog bias cell: operating point, IBIAS and load dependence, and the gains of its self-biased loops
.include ../netlist/bias.spice
.include ../netlist/lim_stage.spice
.include ../netlist/rectifier.spice
* copies of the cell with one loop opened each, written by measure/loops.py
.include loops_opened.spice

* supply and bench bias current
VDD VDD 0 {vdd}
VSS VSS 0 0
IBIAS VDD IBIAS 10u
XBIAS IBIAS NBS NBR VCM VCAS VMID VDD VSS bias

* a standard stage and a rectifier at rest on their own supplies, so that their tails read there
VDDS VDDS 0 {vdd}
XSTAGE VCM VCM SP SN NBS VDDS VSS lim_stage
VDDR VDDR 0 {vdd}
VSUM SUM 0 {vdd-1.15}
XRECT VCM VCM SUM NBR VDDR VSS rectifier

* an output resistor of the subtractor's kind, 0.1 V across
VROUT ROUT 0 0.1
XROUT ROUT 0 VSS sky130_fd_pr__res_high_po w=1.41 l=64

* R_out current into VMID
ILOAD VMID 0 0

* opened copies: a series source and a shunt source at each break (Tian)
IBC VDD IBC 10u
XCGM IBC NBSC NBRC VCMC VCASC VMIDC VDD VSS CGMX CGMY bias_cgm
VPCGM CGMY CGMX DC 0 AC 1
IPCGM 0 CGMY DC 0 AC 0
IBL VDD IBL 10u
XLEG IBL NBSL NBRL VCML VCASL VMIDL VDD VSS LEGX LEGY bias_leg
VPLEG LEGY LEGX DC 0 AC 1
IPLEG 0 LEGY DC 0 AC 0
IBS VDD IBS 10u
XNBS IBS NBSX NBRS VCMS VCASS VMIDS VDD VSS NBSX NBSY bias_nbs
VPNBS NBSY NBSX DC 0 AC 1
IPNBS 0 NBSY DC 0 AC 0
IBR VDD IBR 10u
XNBR IBR NBSR NBRX VCMR VCASR VMIDR VDD VSS NBRX NBRY bias_nbr
VPNBR NBRY NBRX DC 0 AC 1
IPNBR 0 NBRY DC 0 AC 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point
op
let inbs_ua = -1e6*i(vdds)/6
let inbr_ua = -1e6*(i(vddr)+i(vsum))/4
let rout_kohm = -1e-4/i(vrout)
let inbr_x_r_mv = inbr_ua*rout_kohm
let vmid_v = v(vmid)
let vmid_error_mv = 1000*(v(vmid)-v(vdd)+0.69)
let vcm_error_mv = 1000*((v(sp)+v(sn))/2-v(vcm))
let vcas_v = v(vcas)
print inbs_ua inbr_ua rout_kohm inbr_x_r_mv vmid_v vmid_error_mv vcm_error_mv vcas_v

* NBR unit at 8 and 12 uA of IBIAS
alter IBIAS dc=8u
op
let inbr_8_ua = -1e6*(i(vddr)+i(vsum))/4
print inbr_8_ua
alter IBIAS dc=12u
op
let inbr_12_ua = -1e6*(i(vddr)+i(vsum))/4
print inbr_12_ua
alter IBIAS dc=10u

* VMID with 20 uA drawn and 20 uA pushed in
alter ILOAD dc=20u
op
let vmid_sink_v = v(vmid)
print vmid_sink_v
alter ILOAD dc=-20u
op
let vmid_source_v = v(vmid)
print vmid_source_v
alter ILOAD dc=0

* loop gains: series voltage first, then shunt current
ac dec 20 1 1g
wrdata loops_voltage.txt v(cgmx) v(cgmy) i(vpcgm) v(legx) v(legy) i(vpleg) v(nbsx) v(nbsy) i(vpnbs) v(nbrx) v(nbry) i(vpnbr)
alter @vpcgm[acmag]=0
alter @vpleg[acmag]=0
alter @vpnbs[acmag]=0
alter @vpnbr[acmag]=0
alter @ipcgm[acmag]=1
alter @ipleg[acmag]=1
alter @ipnbs[acmag]=1
alter @ipnbr[acmag]=1
ac dec 20 1 1g
wrdata loops_current.txt v(cgmx) v(cgmy) i(vpcgm) v(legx) v(legy) i(vpleg) v(nbsx) v(nbsy) i(vpnbs) v(nbrx) v(nbry) i(vpnbr)
.endc
.end
