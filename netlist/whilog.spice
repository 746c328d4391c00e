* whilog top: two log-amp channels, subtractor, phase XOR, phase sign, trim DAC and bias
.include channel.spice
.include subtractor.spice
.include phase_xor.spice
.include phase_sign.spice
.include trim_dac.spice
.include bias.spice

.subckt whilog INAP INAN INBP INBN VMAG VPHS VPHSN VMID PSIGN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ IBIAS VDD VSS

* measured and reference channels
XA INAP INAN AOUTP AOUTN IA NBS NBR VCM VCAS VDD VSS channel
XB INBP INBN BOUTP BOUTN IB NBS NBR VCM VCAS VDD VSS channel

* magnitude, with the offset trim at the subtractor node (IB)
XSUB IA IB VMAG VMID NBR VDD VSS subtractor
XTRIM IB TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NBR VCAS VDD VSS trim_dac

* phase and its sign
XPHS AOUTP AOUTN BOUTP BOUTN VPHS VPHSN NBR VDD VSS phase_xor
XSGN AOUTP AOUTN BOUTP BOUTN PSIGN NBS VDD VSS phase_sign

XBIAS IBIAS NBS NBR VCM VCAS VMID VDD VSS bias

* wire load: the summed rectifier current runs the length of each channel to the subtractor
CWA IA VSS 200f
CWB IB VSS 200f

* wire load: stage 8 of each channel runs to the XOR and the sign block, an estimate until the top is drawn
CWAP AOUTP VSS 100f
CWAN AOUTN VSS 100f
CWBP BOUTP VSS 100f
CWBN BOUTN VSS 100f

.ends whilog
