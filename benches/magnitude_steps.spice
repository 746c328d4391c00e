* A stepped in dB from 100 uV against B at 3 mV, for the magnitude and slope benches
* The deck sets cycles (IF cycles a level), stepdb and levels before it includes this file.
.param fif=455k
.param level={cycles/fif}
.csparam tstop={(levels + 1)*level - 0.1u}
.param ref=3m

* a lead-in level (step -1) lets the circuit start before the first measured level
BSTEP step 0 V = floor(time/level) - 1
.func amplitude_a(k) {1e-4*pow(10, stepdb*min(max(k, 0), levels - 1)/20)}
BAMPA ampa 0 V = amplitude_a(v(step))
BAMPB ampb 0 V = ref

* inputs through 1 kOhm a side, each change eased in
BDRIVEA drivea 0 V = amplitude_a(v(step)-1) + (v(ampa) - amplitude_a(v(step)-1))*ease(time - (v(step)+1)*level)
