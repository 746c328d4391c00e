* whilog noise: input-referred noise density at 455 kHz and from 10 kHz to 10 MHz, from .noise, 1 kOhm sources noisy
.include ../netlist/whilog.spice
.include adc_load.spice

VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* A driven differentially by VIN through 1 kOhm a side; B at rest behind its own 1 kOhm
VIN sap 0 dc 0 ac 1
VINN san 0 dc 0
RAP sap inap 1k
RAN san inan 1k
RBP inbp 0 1k
RBN inbn 0 1k

XDUT inap inan inbp inbn vmag vphs vphsn vmid psign 0 0 0 0 0 0 ibias vdd 0 whilog

XLOAD vmag vphs vphsn vmid 0 adc_load
CPSIGN psign 0 1p

.control
set num_threads=1

* taken at stage 4's output, where four stages of gain make later noise negligible
* ngspice runs .noise on Sparse 1.3 only, so the sign-off runs' KLU is set aside here
option sparse
noise v(xdut.xa.s4p, xdut.xa.s4n) VIN dec 1 455k 455k 1
setplot noise1
print all > noise.txt

* input-referred density from 10 kHz to 10 MHz; a swept noise analysis leaves its spectrum in noise2
noise v(xdut.xa.s4p, xdut.xa.s4n) VIN dec 10 10k 10meg
setplot noise2
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum
.endc
.end
