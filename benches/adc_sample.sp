* whilog ADC interface: VMAG and VPHS, VPHSN sampled by 2 pF capacitors reset to VSS
.include ../netlist/whilog.spice
.include adc_load.spice
.include stimulus.spice

* supply and bias current
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* A at 30 mV (+20 dB) against B at 3 mV, A leading by 150 degrees, from the start
VAMPA ampa 0 30m
VAMPB ampb 0 3m
VPHASE phase 0 150
XSTIM ampa ampb phase inap inan inbp inbn stimulus

XDUT inap inan inbp inbn vmag vphs vphsn vmid psign 0 0 0 0 0 0 ibias vdd 0 whilog

XLOAD vmag vphs vphsn vmid 0 adc_load
CPSIGN psign 0 1p

* sampling switches of a SAR ADC, 200 Ohm on: each capacitor sits at VSS until its acquisition
* starts, then stays on its output for 40 us. VMAG is sampled at 150 us, the phase pair at 250 us.
.model adcswitch sw vt=0.9 vh=0 ron=200 roff=1e12
VACQM acqm 0 PWL(0 0 150u 0 150.01u 1.8 190u 1.8 190.01u 0)
VACQP acqp 0 PWL(0 0 250u 0 250.01u 1.8 290u 1.8 290.01u 0)
VRSTM rstm 0 PWL(0 1.8 149.99u 1.8 150u 0)
VRSTP rstp 0 PWL(0 1.8 249.99u 1.8 250u 0)
SM vmag samplem acqm 0 adcswitch
SMR samplem 0 rstm 0 adcswitch
CSM samplem 0 2p
SP vphs samplep acqp 0 adcswitch
SPR samplep 0 rstp 0 adcswitch
CSP samplep 0 2p
SN vphsn samplen acqp 0 adcswitch
SNR samplen 0 rstp 0 adcswitch
CSN samplen 0 2p

* output impedance at 10 Hz, from a 1 A test current at each output in turn
IZM 0 vmag dc 0 ac 0
IZP 0 vphs dc 0 ac 0

.control
set num_threads=1
save v(vmag) v(vmid) v(vphs) v(vphsn) v(samplem) v(samplep) v(samplen)
tran 10n 300u 0 20n
set wr_singlescale
set wr_vecnames
wrdata adc_sample.txt v(vmag) v(vmid) v(vphs) v(vphsn) v(samplem) v(samplep) v(samplen)

* small-signal source impedance at the operating point (the sines are zero at time 0)
alter IZM ac=1
ac lin 1 10 10
let zout_vmag_kohm = abs(v(vmag))/1000
echo "zout_vmag_kohm = $&zout_vmag_kohm"
alter IZM ac=0
alter IZP ac=1
ac lin 1 10 10
let zout_vphs_kohm = abs(v(vphs))/1000
echo "zout_vphs_kohm = $&zout_vphs_kohm"
.endc
.end
