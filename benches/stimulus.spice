* bench stimulus: both channels driven differentially at 455 kHz through 1 kOhm a side
* AMPA and AMPB carry the peak differential amplitudes in volts, PHASE channel A's lead in degrees.
* VNZ is the .noise input of channel A (v.xstim.vnz).

* Decks step their levels through ease(), a raised cosine over four IF cycles from the start of a
* level. A hard step puts a jump into the sine, which the 80 us input coupling turns into a slow
* offset at stage 1; eased, the change stays in sidebands near 455 kHz that the couplings pass.
.func ease(since) {0.5 - 0.5*cos(pi*min(max(since*455e3/4, 0), 1))}

.subckt stimulus AMPA AMPB PHASE INAP INAN INBP INBN

* sources
BAP sap 0 V = 0.5*v(AMPA)*sin(2*pi*455e3*time + v(PHASE)*pi/180)
BAN san 0 V = -0.5*v(AMPA)*sin(2*pi*455e3*time + v(PHASE)*pi/180)
BBP sbp 0 V = 0.5*v(AMPB)*sin(2*pi*455e3*time)
BBN sbn 0 V = -0.5*v(AMPB)*sin(2*pi*455e3*time)
VNZ sap sapn dc 0 ac 1

* source impedance
RAP sapn INAP 1k
RAN san INAN 1k
RBP sbp INBP 1k
RBN sbn INBN 1k
.ends stimulus
