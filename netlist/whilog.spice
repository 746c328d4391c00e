* whilog top: two log-amp channels, subtractor, phase XOR and bias
.include channel.spice
.include subtractor.spice
.include phase_xor.spice
.include bias.spice

.subckt whilog INAP INAN INBP INBN VMAG VPHS VPHSN VMID IBIAS VDD VSS

* measured and reference channels
XA INAP INAN AOUTP AOUTN IA NBS NBR VCM VCAS VDD VSS channel
XB INBP INBN BOUTP BOUTN IB NBS NBR VCM VCAS VDD VSS channel

* magnitude and phase
XSUB IA IB VMAG VMID NBS VDD VSS subtractor
XPHS AOUTP AOUTN BOUTP BOUTN VPHS VPHSN NBS VDD VSS phase_xor

XBIAS IBIAS NBS NBR VCM VCAS VMID VDD VSS bias

* wire load: the summed rectifier current runs the length of each channel to the subtractor
CWA IA VSS 200f
CWB IB VSS 200f

.ends whilog
