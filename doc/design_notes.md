# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from the
blocks' own ngspice decks with bench-side stand-ins, which are not kept in the project, unless a
`signoff sim` run is named.

## Limiting stage

**Pole too high.** The first load capacitor (27 x 27 um MIM) gave a 3.9 MHz pole with the next stage and
a rectifier as load. Cause: the rectifier's input capacitance was not in the estimate. Fix: 30.7 x 30.7 um,
which gives 2.99 MHz at typical.

**Gain off at the corners with a fixed tail current.** With a 5 uA diode as NBS the stage gave 11.5 dB at
ss_cold and 8.1 dB at ff_hot, because gm/ID and the res_high_po sheet both move with the corner. Fix: the
stage bench takes NBS from the bias cell, whose constant-gm loop makes gm x R_L a resistor ratio. The stage
still reads 9.63 dB at ss_cold and 10.37 dB at ff_hot (`signoff sim ... stage`), because the bias cell's
reference device runs at 0.4 uA/um with L = 0.5 um while the pairs run at 0.25 uA/um with L = 1 um. It is
listed as open.

## AC coupling

**Inter-stage coupling lost 1.2 dB.** The rectifier presents about 1.16 pF a side, which against a 10 pF
coupling capacitor gave 1.22 dB of loss. Fix: 20 pF with 1 MOhm, 0.63 dB of loss, high-pass 5.8 to 9.8 kHz.

**res_xhigh_po is silent in .noise.** The kit models its body as a voltage-dependent resistor, and ngspice
gives such an element no noise. Only the two heads appear in the noise report. Fix in the measurement: the
noise bench adds the bodies of the two 4 MOhm input bias resistors by hand, as a noise current times the
source-side impedance (1 kOhm plus the 20 pF coupling), at the corner's sheet resistance and temperature.
The inter-stage bias resistors refer to the input through 20 dB of gain and are left out (about 0.3 nV/rtHz).

**Mismatch seeds had no effect in a plain deck.** A second `.option seed` did not override the header's,
so 20 samples came out equal. Mismatch runs are made by the sign-off tool, which sets the seed itself.

## Rectifier

**Ratio k = 8 behaved like 9.8.** The big devices' drains sit at VDD, about 1.1 V above OUT, so DIBL lifts
their share of the tail. Fix: k drawn as 7, which is about 8.4 in use (1.67 uA at zero input, typical).

## Subtractor

**First mirror was off by up to 0.65 uA over X.** Cascodes at L = 1 um shielded the main devices by only
about 60, and the cascode bias let the main devices' V_SD fall as the current rose. 1 dB is 0.6 uA. Fix:
cascodes at L = 3 um, a resistor-plus-replica cascode bias that holds the main V_SD at 0.23 V at 72 uA,
and 1.5 times the main device area.

**False operating point.** At ff_hot a standalone bench with ideal current sinks settled with IA at -54 V.
Fix: `.nodeset` and a clamp diode in that bench only. The real channels sink through cascodes and show no
such state.

**Model bins.** A pfet_01v8_lvt instance wider than about 1000 um in total has no model bin. Wide devices
are drawn as several instances.

**Output filter loaded by the ADC.** R_f of 91 kOhm lost 1.05 % of the output into the 10 MOhm load to
VMID. Fix: R_f of 30 kOhm (0.45 %) with C_f of 5.5 pF.

## Bias

**Cell current moved with VDD.** Without cascodes in the constant-gm core the current moved 2.9 % per
100 mV of VDD and gm x R spread +/-4 % over corners, from channel-length modulation. Fix: core cascodes and
L = 4 um PMOS mirrors, 1.35 % per 100 mV and -1.1 / +0.3 % over corners.

**Shorter PMOS made it worse.** Shorter mirrors were tried in the hope that the NMOS and PMOS length errors
would cancel. They add (4 %), so the change was dropped.

**Power-down leaked through the V_GS/R leg.** At 1 uA of IBIAS the clamp held the core off but the injector
still ran the V_GS/R leg (14 uA drawn, NBR at 1 uA). Fix: a clamp-controlled PMOS in series with the
injector and a second clamp on the leg's drive node.

**Plain divider for VMID.** A divider cannot both stay off in power-down and hold VMID within 20 mV for the
+/-20 uA that R_out returns. Fix: VMID from a replica of the stages' I x R drop, buffered by a PMOS follower
with 100 uA above it.

## Outputs and benches

**A single ADC sample read up to 14 degrees and 1.8 dB off.** The benches averaged the last cycles of each
level, so the 910 kHz ripple of VMAG - VMID (13 to 34 mV peak to peak) and of VPHS - VPHSN (about 140 mV near
90 degrees) never showed in a row. Fix: two more RC sections on each output and own rows on the ripple of one
sample (0.2 dB and 1 degree peak to peak), read over the local slope in the last quarter of every level.

**VMID carried the rectifiers' ripple.** With C_X from X to VMID, the ripple current of both sums returned
into the VMID follower, which moved by 26 mV peak to peak (`signoff sim ... magnitude --corner tt` with the
first filter), and VMAG - VMID read 0.30 dB of ripple although VMAG itself was quiet. Fix: C_X returns to VSS
and only the small filter capacitors return to VMID. VMAG ripple fell to 0.087 dB and VMID's to 3 mV.

**Phase levels did not settle.** The first phase filter (two 50 kOhm sections with 20 pF across) needed
about 45 us to settle to 0.1 degree, and a level whose last two quarters differ is now refused. Fix: a
30 kOhm / 27.5 pF section followed by a 250 kOhm / 4 pF one, which settles to 0.2 % in about 25 us with a
smaller ripple, and phase levels of 32 IF cycles.

**Wander of 1 mV in the phase reading.** With a 40 ns largest time step, VPHS - VPHSN wandered by about
+/-1 mV (0.2 degree) at 180 kHz even when settled. It is integration error at the XOR's sharp edges, not the
circuit: with 10 ns the last two quarters agree within 0.01 mV. The phase bench runs at 10 ns.

**Input steps upset the couplings.** A hard step of amplitude or phase puts a jump into the source sine,
which the 80 us input coupling turns into a slow offset at stage 1 (1 to 2 degrees at 10 mV, and far more
at 100 uV). Fix in the stimulus: each change is eased in over four IF cycles, so that it stays in sidebands
near 455 kHz.

**Extracted channel five times slower.** Magic writes one device a finger and one resistor a segment, and
the kit's res_xhigh_po is a behavioural element, so the function bench took 3.6 minutes against 56 s on the
schematic. Fix: tools/merge_fingers.py merges parallel fingers and series segments of the extracted netlist
(the capacitors stay), which the whole-circuit configuration simulates; it runs faster than the schematic.

## Whole circuit

**Last level cut to a stub.** The first stepped benches ran to exactly seven levels, so the level counter
stepped once more at the final time point and left a level of one sample, which the measurement refused.
Fix: each transient ends 0.1 us before the last level would.

**Rectifier sources rise above the sum node.** At ss_cold the headroom bench read -0.024 V of V_DS on a
rectifier small device (`signoff sim ... headroom --corner ss_cold`). Cause: with 300 mV of clipped signal a
pair's common source follows its higher gate and rises by about 0.15 V, while VCAS holds the sum node only
about 0.2 V above the quiescent source. The device is off at that moment: in a schematic run at ss_cold with
its drain current saved, the small devices of taps 5, 7 and 8 reach -0.006 to -0.007 V while they carry
0.06 to 0.07 nA, against 0.8 to 3 uA in the 100 uV level. The headroom figure now counts a switching device
only while it carries at least 10 % of its bias, judged from its gate against its partner's with the pair's
gm/ID, because device currents cannot be probed in the extracted channel.

**Node X above the mirror's compliance at ss_cold.** X reached 1.412 V (limit VDD - 0.35 V = 1.35 V) with A
at 100 mV, because VMID sits at 1.109 V there instead of VDD - 0.7 V. Open.

**Phase reading moves with amplitude.** With A at 100 uV and 100 mV and B at 3 mV the phase reading at
80 degrees moved by 4.99 degrees at typical (`signoff sim ... phase --corner tt`). The VMID path is gone
(the phase is read against VPHSN), so what is left is the limiter chain's own phase, which depends on how
many stages clip. Open.

**.noise after a transient saved nothing.** The magnitude bench's `save` list for the transient also
applied to the .noise run that follows it, and ngspice refused the analysis. Fix: `save all` between them.

**A planted fault the function rows cannot see.** With the big and small devices of the rectifier's first
pair exchanged, every tap loses most of its swing and the slope falls to about 12 mV/decade, but the
function bench calibrates at -20 and +20 dB and still reads within 0.55 to 0.62 dB. The fault stays in as a
listed miss, the slope row catches it, and the function rows are guarded by a second fault that leaves one
tap reading nothing (4.5 dB of read error at every corner).
