* pseudo-differential ADC load on each output: 2 pF to VSS and 10 MOhm to VMID
.subckt adc_load VMAG VPHS VPHSN VMID VSS
CLM VMAG VSS 2p
RLM VMAG VMID 10meg
CLP VPHS VSS 2p
RLP VPHS VMID 10meg
CLN VPHSN VSS 2p
RLN VPHSN VMID 10meg
.ends adc_load
