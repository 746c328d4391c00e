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
stage bench takes NBS from the bias cell, whose constant-gm loop makes gm x R_L a resistor ratio once its
reference runs at the pairs' density (see Bias).

**Stage 2 short of gain at one crossing.** Stage 2 read 9.744 dB at ff, 1.7 V, 85 C with res high, 0.07 dB
under stages 3 to 8. More R_L would have raised its clip above 350 mV at ss, 1.7 V, 85 C. Fix: its pair at
190 um instead of 180 um, 9.78 to 10.02 dB over the crossings.

**Fingers changed the mirror ratio.** Tails drawn as one device of 6 x tails um with a few wide fingers gave
0.3 dB more gain than the 6 um units of the schematic before, because the model bins by finger width. Fix:
tail fingers of 6 um, the NBS unit.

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

**Input cascode in triode when hot.** At fs, 1.9 V, 85 C with res low the input cascode kept 0.021 V of V_DS
with A at 100 uV (headroom bench on the crossed configuration). Cause: the mains' V_SG fell to 0.31 V at the
lowest I_A, while the cascode bias, an NBS unit through a fixed resistor, held the mains' V_SD at 0.28 V
there, and main and input cascode share the mains' V_SG between them. Fix: mains at L = 19 and W/L 66 a
side with the same area, which lifts their V_SG at the lowest current to 0.40 V and keeps it under 0.93 V at
full scale and 1.7 V, and the cascode bias from an NBR unit through 45 kOhm, whose drop is flat over
process and temperature. The input cascode now keeps 0.157 V at that crossing, and every corner's function
and slope rows hold (function 0.127 dB at tt, slope 168.9 mV/decade at ss_cold in `signoff sim` runs).

**A fixed split cannot serve both ends.** Main and input cascode share V_SG_main, which spans 0.31 to 0.83 V
over the corners and I_A with the first mains. Any bias that fixes one of the two V_SD leaves the other
short at one end: at the top, X needs the mains' V_SD under 0.29 V to leave the output cascode 0.15 V at
1.264 V (ss_cold), and at the bottom the input cascode needs V_SG_main at least 0.30 V. Raising V_SG_main at
the bottom is the only way, and a follower between IA and the mains' gates would put a second pole inside
the input mirror's loop against the mains' 300 pF of gate. So the mains were made narrower and longer.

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

**Gain 9.6 to 10.5 dB over the crossings.** The constant-gm reference ran at 0.4 uA/um with L = 0.5 while the
pairs run at 0.25 uA/um with L = 1, so gm x R_L was no resistor ratio (stage bench over the 16 crossings of
`signoff/sweeps/crossings.toml`). Fix: the reference at the pairs' density, length and finger width. A rise
of 0.49 dB from -20 to 85 C was left, from the core's gm x R (+2.3 %), the tail-to-core current ratio
(+2.4 %) and the pairs' gm/ID against the reference (+1.3 %). Fix: one tenth of NBS comes from the V_EB/R leg.
After both, stages 3 to 8 read 9.81 to 9.97 dB and 266 to 347 mV over the 16 crossings and the locked corners.

**Clip moved 3 % from 1.7 to 1.9 V.** The PMOS mains' V_SD differed between the reference and its copies, and
the stage tails sit at VCM - V_GS. Fix: cascoded mirrors, and the NBS reference held at a stage tail's V_DS
by a replica device.

**Replica gated from VCM latched.** VCM is made from NBS, so NBS high pulled VCM low, cut the replica off and
held NBS high (NBS at 1.8 V, VCM at 16 mV at tt). Fix: the replicas take their gate from vcm_ref, made from
core current alone.

**The V_GS/R leg carried the NMOS threshold's spread.** The slope reached 194.9 mV/decade at ss, 1.9 V,
-20 C with res low, because the leg's V_GS moved with process. Fix: a V_EB/R leg on eight vertical PNPs,
with an lvt pair at L = 4 and cascoded mirrors; I_NBR x R of res_high_po now spreads +/-0.8 % over the
crossings, and the slope at that crossing is 181.9 mV/decade. The leg needed its own start-up injector,
because it did not start within 40 us of the ramp.

**IBIAS at 8 uA moved NBR by 0.91 %.** The mirrors' cascode bias was fed from IBIAS alone. From the core
alone the cell failed to start at tt and ss_cold within 40 us. Fix: four fifths core, one fifth IBIAS, which
moves NBR by 0.04 % (loops bench).

**Supply current with IBIAS removed rose to 37 uA.** With VMID near 0.4 V in power-down, current ran from the
rectifiers through channel B's cascode and R_out into the follower. Fix: a switch opens the VMID divider in
power-down (0.055 uA at tt).

**Loop gain read 19.7 near 1 GHz.** The first Tian measurement had the sign of its current ratio wrong, and a
loop opened at a drain gives a wrong figure too. Fix: a unilateral test case pins the sign, and the loops are
opened at gates only.

**NBR replica loop at 62 degrees.** With 900 um^2 of MIM on NBR and one rectifier as load. Fix: 2500 um^2,
80 to 86 degrees at the locked corners.

**VMID 0.1 V high at 1.7 V.** A VDD - I x R reference does not follow the centre of X's window, which is
VDD/2 + 0.15 V. Fix: a 0.62 divider less one NBR unit through 12.5 kOhm, a matched lvt level shift and a
cascoded 100 uA follower (within 21 mV of the centre over the crossings).

**Supply current surged on a slow supply ramp.** With VDD ramped over 1 ms and IBIAS present the supply
current peaked at 4.25 mA at tt (VDD 1.17 V), 3.97 mA at ss_cold and 4.65 mA at ff_hot. Cause: while VDD is
between about 0.65 and 1.3 V, vcm_ref = VDD - I x R is too low for the replicas XMNSR and XMNRR to conduct,
so the copies pulled NBS and NBR to VDD; with NBS at VDD, XMCM pulled VCM to about 20 mV, the odd stages
turned off, their outputs rose to VDD and turned the even stages and odd taps fully on (about 2 mA a
channel). The 10 us ramp of the startup bench passes through that range too fast to show it. Fix: a
detector on vcm_ref (XMLD against a 1 uA copy, then an inverter) closes each reference's diode past its
replica through a PMOS switch while vcm_ref is below about 0.65 V, so NBS and NBR sit at a diode's level.
The ramp bench now peaks at the settled current (1.51, 1.26 and 1.91 mA). The first detector, at 32 times
XMNSR's density, released only at vcm_ref 0.82 to 0.89 V and never let go at ss, 1.7 V, 85 C with res
low; at 8 times it releases at 0.63 to 0.72 V over the 16 crossings, at least 0.196 V below vcm_ref at
1.7 V.

**A DC sweep of VDD was no quasi-static ramp here.** The sweep of the whole IP needed gmin stepping at 320
to 354 of its 360 points, fell back to source stepping at up to 86 points at ss_cold, and took 4 to 22
minutes a corner, while a 1 ms transient ramp gave the same peak within 1.2 % in a few minutes. The ramp
bench is that transient.

**VMID at VDD/2 + 0.15 V left channel B's sum cascode short at 1.9 V.** The cascode's drain is X, whose
floor is VMID - 0.29 V, while its source rides on VCM = VDD - 0.7 V, so at ff_hot and at ss, 1.9 V, -20 C
it kept 0.11 V while A was at 100 uV (headroom bench). The window of X follows VDD one for one: its floor
is the sum cascode above VCM and its ceiling the mirror at VDD - 0.35 V. Fix: VMID at VDD - 0.69 V, one NBR
unit through 168 kOhm in place of the divider. At 1.7 V VMID is where it was.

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

**Phase scale moved with the corner.** VPHS - VPHSN read 4.31, 4.82 and 5.52 mV a degree at ss_cold, tt and
ff_hot, because the XOR's tail came from NBS, whose current times a res_high_po is not flat. Fix: a tail of
ten NBR units (18/6, 40 uA), and the quad's bias from one NBR unit through 75 kOhm. The scale now reads
4.962, 4.996 and 5.048 mV a degree (phase bench, `signoff sim` at each corner), and its own row holds it
within 5 % of 5.0.

**A 2 pF sampling capacitor reads VMAG 7 dB low.** VMAG's source is R_out and the two filter resistors, about
133 kOhm, behind 20 pF to VMID, so a capacitor reset to VSS reads -7.3 dB after 1 us of acquisition and
needs 18.9 us for 0.1 dB; the pair VPHS, VPHSN (385 kOhm a side) reads -9.0 degrees after 1 us and needs
14.1 us for 0.5 degree (`make adc`, tt). The kick also pulls VMID down by up to 220 mV for a moment. The
outputs are left unbuffered, and the datasheet states the acquisition time an ADC must give them. The
bench reads the settling from the cycle mean of the sample's error, because VMAG's own 910 kHz ripple
(0.08 dB at tt) is as large as the 0.1 dB band and is a row of its own.

**Trim search could not measure.** ngspice's `meas ... avg par('v(vmag)-v(vmid)')` found no vector under the
sign-off tool, so the first offset runs read no level before the search. Fix: the deck forms the reading
with a B source (bench side, measurement only) and measures its node.

## Offset trim

**A single long device did not track the NBR unit.** A 0.47/20 unit cell moved by 23 % against the 18/6 NBR
unit between ss_cold and ff_hot, because the kit's nfet_01v8 bins end at L = 20 um and the narrow bin
behaves differently. Fix: each cell a stack of four 2.19/20 devices (W/L 2.19/80, about 3.5/128, because
the 1 to 3 um bin carries about 15 % less current a square than the unit), each its own instance. A stack
of eight 3.34/16 devices tracked better (1.3 % against 5.3 % over the corners) but made the function bench
1.8 times slower against 1.3 times for four, so four were kept; trim_lsb reads -2.8 to +2.5 %.

**lvt mirror leaked into X.** With TRIM at 000000 an lvt output device with its gate at VDD let 11.6 nA into
X at ff_hot, about 0.02 dB in the untrimmed rows. Fix: the reversing mirror in pfet_01v8, 0.10 nA.

**VCAS on the cascodes left no room at X.** On the sum cascodes' gate (1.36 to 1.48 V) the DAC's cascodes held
the bus at 0.94 V at tt and left saturation for X below about 1 V. Fix: lvt cascodes with NBR on the gate;
the VCAS port is unused.

**DC sweeps of the DAC with the live bias cell.** Every point of a DC sweep is solved afresh, and with the
bias cell in the circuit each needed gmin stepping (2 to 6 minutes a corner); in a first version 2 of 5
mismatch samples fell back to a transient operating point and one settled with the NBR unit 0.8 % low. Fix:
the bench takes the bias cell's operating point, holds NBR, VMID and nbr_tail in sources, switches the cell
off and sweeps the codes in three DC sweeps with nodesets on the stacks' lowest nodes and the mirror gates.
A transient code sweep did not settle, because the stack nodes charge at 31 nA.

**Trimmed level unsettled at small sourcing codes.** At code +3 the trimmed level's last two quarters
differed by 0.097 dB (sample 1 of the offset bench, clean-clone CI run at 938eb69), because the reversing
mirror's gates, held at VDD while the DAC sinks or is off, slew down at the 94 nA of three cells. A first fix
in the bench (a trimmed level of 160 IF cycles) made every offset run 2.3 times longer. Fix: the mirror's
mains at 37.5/1.25 instead of 150/5 (the same W/L, 1/16 of the gate), so one LSB slews them in about 10 us;
the trimmed level lasts 48 cycles. Its gain sigma rises to about 3 %, 0.1 LSB at a typical code.

**An ngspice overflow voided offset runs.** In the CI run at 418b83c, sample 19 of the offset bench ended in
`Error: 2.01078e+156, 2 out of range for ^`, and in the one at 51f63f3, with every block extracted, samples 14
and 16 did (`8.17304e+195`, in a res_xhigh_po body of the XOR). The error comes from the voltage coefficient of
a res_xhigh_po while the first plain Newton iterations of the operating point diverge; ngspice then finds the
point by gmin stepping and runs on, but the error voids the run. A first guess, that the step of the trim
pins at the resume caused it, was wrong: the pins got 20 pF, and the error came back before any transient.
Fix: `.options noopiter` in the offset bench, which goes straight to gmin stepping. Sample 14 run by hand
gave no error and the same operating point, to 0 V at all 478 nodes.

## Phase sign

**Static flip-flop flipped at clock edges.** A static master-slave flip-flop with transmission gates changed
state at clock edges with a 10 ns largest step, under trap and gear alike: the solution jumped to the
latch's other state within one step. Fix: a TSPC flip-flop, which has no latch loop.

**TSPC rang under trap.** At 10 ns steps a floating TSPC node dipped to -0.5 V and then jumped to 1.4 V at
data edges while the clock was high, which flipped the bit. Fix: the sign bench integrates with gear.
Trap with xmu = 0.3 also worked on the block alone, but moved the thresholds by about 1 degree.

**TSPC leaked at ff_hot.** With 0.15 um devices the first stage's floating node leaked high through the
off PMOS within about 0.5 us and gave wrong bits. Fix: L = 0.5 on every TSPC device.

**Schmitt trigger current.** With 0.42/2 devices the Schmitt trigger drew about 15 uA while the average sat
near mid-rail at ff_hot, and the block drew 46 uA. Fix: long devices (L = 4 to 20), under 2 uA at the
switching point.

**Threshold figures depend on the solver.** At tt, gear at 10 ns gave +0.23 and -0.60 degree for the 0 and
180 degree thresholds, trap with xmu = 0.3 at 10 ns gave +1.23 and -1.27, and at 20 ns +1.56 and -2.60. The
sign bench keeps gear at 10 ns.

**The chain's noise bandwidth is wider than planned.** The sign bench's .noise at tt shows channel A's gain
peaking near 1.12 MHz at about 2.8 times its 455 kHz value, so the input noise integrated from 10 kHz to
10 MHz reads 26.5 uV rms at 100 points a decade (22.7 at 20 a decade), not the 12.6 uV of the plan, and the
edge jitter at 100 uV is 10 to 15 degrees rms rather than 7. The band is estimated at 100 points a decade.

**The 180 degree threshold rested on a rise against a fall.** Near 180 degrees A rises while B falls, so
the threshold is where A's rising delay meets B's falling delay. Each comparator's output stage pulled up
through a PMOS and down through one 5 uA NBS unit, so its two delays differed, most at slow and cold
corners: sign_half_deg read -1.92 degrees at ss_cold and -2.92 at sf, 1.7 V, -20 C, and mismatch moved it
by about 1.3 degrees, while the block's own row compared the two rising delays only. Fix: each comparator
is a symmetric OTA, its pair's two diode loads copied to the output, one side up through a PMOS and the
other down through an NMOS mirror, so the output slews at the same 5 uA both ways; the block's row takes
the worse of A's rise against B's rise and against B's fall, and the thresholds have a deck of their own
with rows over five mismatch samples at tt.

## Channel offset

**Rectifier tails set the channel offset.** channel_offset read -1.51 to +1.64 dB 3-sigma in the sign-off run
at 6ea9dd3. A sensitivity run (tools/offset_sensitivity.py: every MOSFET given a 1-sigma gate step and every
res_high_po a 1-sigma length step, one at a time, in a copy of the project, read by the first level of the
offset bench at tt, channel A's devices counted twice to stand for channel B) gave this breakdown on the
schematic, before and after the fix:

| group | devices | sigma before | sigma after | share after |
|---|---|---|---|---|
| rectifier tails | 72, then 36 | 0.267 dB | 0.083 dB | 19.5 % |
| stage tails | 16 | 0.115 dB | 0.116 dB | 38.5 % |
| subtractor mirror | 6 | 0.086 dB | 0.086 dB | 21.2 % |
| rectifier pairs | 72 | 0.072 dB | 0.072 dB | 14.6 % |
| stage loads and CM resistors | 48 | 0.046 dB | 0.046 dB | 6.1 % |
| sum cascodes | 2 | 0.007 dB | 0.007 dB | 0.2 % |
| stage pairs, subtractor cascodes, bias | 46 | 0.002 dB | 0.003 dB | 0.0 % |
| all, root-sum-squared | | 0.315 dB | 0.187 dB | |

A tap in limiting passes nearly its whole tail current to the sum, so each 6/2 tail unit (1.6 % current
sigma) moved the reading by up to 0.05 dB per sigma at taps 6 to 8. Fix: 18/6 units (0.36 % a pair's tail,
V_DS,sat 0.09 to 0.13 V), and the NBR reference with the same unit, because an L = 2 reference set 41 % more
tail current. The 20 fixed samples then read sigma 0.230 dB and mean +0.034 dB on the schematic, and 40
other samples sigma 0.182 dB, against 0.187 dB from the breakdown. The stage tails are now the largest group;
a 12/4 NBS unit would bring the total to about 0.157 dB if more margin is wanted.

**Offset levels refused as unsettled.** The -6 dB level of the offset bench drifted 0.046 to 0.051 dB between
its last two quarters after the 12 dB step down, so one or two of the 20 samples failed the 0.05 dB check.
Fix: offset levels of 32 IF cycles and a lead-in level before the first.

## Layout

**Resistor length off by 0.16 um.** LVS read the test resistor as L = 10.32 against 10, because Magic measures
a resistor over its POLYRES, which reaches 0.08 um into each head. Fix: each segment's body is drawn
l - 0.16 um between the heads.

**S1 and S2 shorted in every rectifier.** The tail's stripes rising to the S1 and S2 buses lined up with the
pair's source stripes coming down to them. Fix: the tail row is shifted until no two stripes are within 0.8 um.

**Rectifier gates floating.** The stage pair and the rectifier both had a net called INP on buses at
different heights, and the script keyed buses by column and net, which merged them. Fix: buses keyed by
column and height.

**rpm.1a.** The RPM around a lone 0.69 um resistor was 1.09 um wide. Fix: 1.27 um.

**4 % extra coupling capacitance.** With a full met4 sheet on each MIM, Magic added 850 fF in parallel with a
20 pF coupling, because it counts met4 over met3 even where capm screens them. Fix: met4 only as the exit bar
with one row of via3 (37 fF).

**LU.3 in Magic's deck only.** The first subtractor and bias cell failed Magic's "P-diff distance to N-tap
must be < 15.0um" (51 and 91 places) while KLayout's deck passed them: in a ring with taps only at its sides,
the middle of a pfet finger taller than about 28 um lies more than 15 um from an n-tap. Fix: the subtractor's
79 um fingers in three tiers of 26 um whose rings share their sides, the bias cell's pfet fingers at 20 um.

**Shared ring sides without met1.** Where one island's ring shares the previous island's right side, the
mcons that `ring()` puts down its left side had no met1 over them (met1.4). Fix: a met1 strip over each
shared side.

**Stacked MIM: via3 under capm2.** A via3 on an m3_1 plate lies on the same met4 plane as the capm2 above it
in Magic, and cap2m.8 failed where the two met. Fix: each unit's via3 row in a strip just below its m3_2 plate.
Magic counts the X met4 over the VSS met3 as wiring, about 4.4 pF from X to VSS, in parallel with C_X's 100 pF.

**Each resistor segment brings its own contact.** Magic extracts res_high_po_1p41 with about 255 Ohm of
contact a segment, so a resistor drawn in many short segments reads high: with 40 um segments the bias cell's
NBR unit read 4.4 % low (XR1 5 % high in two segments, XRV 2.7 % high in 16). Drawing the segments shorter to
make up for it failed LVS, which compares resistor length within 1 %. Fix: 80 um segments, XR1 in one segment
whose far end returns beside it; NBR now reads 0.6 % low at tt. R_out, in two 2.85 um segments, reads about
1 % above the schematic's single device.

**A fixed NBR in a block bench.** The XOR alone read 5.53 mV/degree at ss_cold and 4.53 at ff_hot with NBR
from a fixed 4 uA into an 18/6 diode, because a fixed current does not follow the res_high_po sheet as the
bias cell's NBR does. Fix: the block bench takes NBR from the bias cell, 5.06 to 5.19 mV/degree.

**licon.8a on short gates, Magic only.** The sign block's l = 0.15 gates gave 112 errors in Magic's deck: it
wants poly 0.08 um past a poly licon in one direction, and a pad as wide as the gate gave 0.05 on every side.
Fix: a poly head 0.27 um wide under each short gate's contact.

**licon.15 on short gates, in the kit's full KLayout deck only.** A pad licon of an l = 0.15 gate overhangs the
gate by 10 nm each side, so npc drawn 0.1 um past the gate ends 0.09 um past the licon. Sign-off's KLayout deck
and Magic's rules do not check npc around poly licons; the kit's `sky130A.lydrc` does with its FEOL rules on.
Fix: `mos_row` draws the npc 0.1 um past the pad licons themselves.

**A MIM lane on a supply trunk.** The averaging capacitor of the sign block, with its lanes on its right,
brought its `average` lane down onto the VSS trunk at the block's edge, and LVS lost the net. Fix: the lanes
leave on the capacitor's left, between it and its resistor.

**Latch-up in the DAC's cell array.** Stacks of four 20 um gates under poly bars across the whole array put
the inner n-diffusion nodes 20 to 60 um from the ring, past LU.2's 15 um to a p-tap. Fix: the array in four
groups of eight cells, each no wider than about 27 um, with a contacted p-tap column between groups.

**NBR shorted to VSS in the DAC.** The first extraction joined NBR and VSS: each group's source strap ran over
the spare dummy in the middle of the array, whose nodes are tied to NBR. Fix: a separate met1 strap from
each active column down to the ring.

**The extracted DAC's fresh DC solutions.** With the DAC as extracted, the trim bench's code sweeps landed up to
0.1 LSB off at a few sink codes (steps of 0.60 and 1.43 LSB at -18, -26 and -27, tt), while the schematic's
were clean with or without the nodesets on the stacks' lowest nodes, which the extraction does not name.
Fix: `.options rshunt=1e12` in the trim bench (1 pA at X); the steps read 0.999 to 1.006 LSB again.

**Loop openings named by device.** The loops bench opened each bias loop at a device named in the schematic
(XMP1 and others), which the extracted bias cell numbers afresh. Fix: in an extracted cell the device is the
one that connects as the schematic's does (model, gate, drain and source nets).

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

The row stays unmet after three attempts, each run with the stage bench over the 16 crossings and the
headroom bench at ss_cold (schematic):

1. Counting a switching device only while it conducts: 0.061 V at ss_cold, on the small devices of taps 0 and
   2 with A at 100 mV.
2. The stage outputs, VCM and vcm_ref lowered by 0.12 V and the VCAS replica's drop raised from 0.2 to 0.32 V,
   so that the sum node stays where it is and the sources move down: at ss, 1.7 V, 85 C with res low VCM fell
   to 0.70 V, the stage tails to 0.10 V of V_DS, and the clip rose to 375 mV.
3. Half of that (0.06 V): the clip still reached 354.9 mV and stage gain 9.74 dB at that crossing.

At 1.7 V the stack below X is the tail's V_DS, the source's 0.15 V rise with clipped signal, the small
device's V_DS and the cascode's V_DS, 0.6 V at 0.15 V each, while X must stay above VMID - 0.29 V = 0.71 V
and below VDD - 0.35 V. The room left is under 0.1 V, and the stage common mode cannot move down because its
I x R drop grows with temperature faster than V_GS falls at ss and 85 C. So the small devices keep about
0.06 V while they conduct, which the function rows tolerate at every corner.

**Node X above the mirror's compliance at ss_cold.** X reached 1.412 V (limit VDD - 0.35 V = 1.35 V) with A
at 100 mV, because VMID sat at 1.109 V there instead of VDD - 0.7 V. At the crossings it reached 0.589 V
(1.7 V, 85 C) and 1.599 V (ss, 1.9 V, -20 C). Fix: VMID at VDD/2 + 0.15 V (see Bias); X now spans 0.70 to
1.27 V at ss_cold.

**Phase reading moves with amplitude.** With A at 100 uV and 100 mV and B at 3 mV the phase reading at
80 degrees moved by 4.99 degrees at typical in the sign-off run at 6ea9dd3, and 4.95, 6.43 and 3.41 degrees at
tt, ss_cold and ff_hot with the new output filters (signoff sim, extracted channel). A stage-by-stage transient at tt (zero crossings
against the source, schematic) showed the cause: a linear stage delays a small sine by 51 to 53 ns and a
limited stage passes its edge in 40 to 42 ns, so each stage that changes regime moves the reading by about
1.8 degrees. The 8 kHz couplings give back 4.4 ns each, because they lead a sine more than a limited wave. At
100 uV the XOR adds about 2 degrees of its own, since stage 8 is not fully limited there. The rectifier load
showed no amplitude dependence. Two attempts, each judged with the phase, magnitude, noise and function
benches (schematic):

1. All three interstage couplings at 40 kHz (200 kOhm): 0.18 degree at tt, but +2.84 at ss_cold and -3.13 at
   ff_hot. A high-pass corrects in proportion to 1/RC while the stages' error grows with RC, so the correction
   is too strong with passives low and too weak with passives high. Dropped.
2. A MIM capacitor from each stage's input to its output for stages 2 to 8 (4.05 pF a side across stage 2,
   0.45 pF across stages 3 to 8), the load capacitors trimmed so that each stage still sits near 3 MHz in the
   chain (stage 1 100 um, stage 2 57.5 um, stages 3 to 7 33.5 um, stage 8 29.5 um a side), and the coupling
   before stage 3 at 50 kHz to cover stages 1 and 2. While a stage is linear the capacitor loads both nodes
   negatively, which the larger load capacitors make up; once it limits, the capacitor loads each edge and
   slows it back. Both are MIM against the same load resistor, so the correction follows the corners. It read
   0.54, 2.29 and 1.45 degrees at tt, ss_cold and ff_hot, and -2.04 to +2.92 degrees over the 16 crossings
   on the schematic. Kept, and drawn: on the extracted channel it reads 1.19, 2.91 and 1.11 degrees
   (`.ci/run` at 023eacc). A third attempt was not needed.

**phase_unequal at its limit.** The shift of the phase reading between A at 100 uV and at 100 mV read 2.94
degrees at ss_cold in the CI run at ae6b01f and 2.98 at sf, 1.7 V, -20 C, against 3, and 100 fF on the stage 8
lines, the top's wiring, moves it by about 0.03 degree. At ss_cold the limited edges of stages 2 to 4 run 0.5
to 1 degree ahead of linear ones (0 to 0.2 at ff_hot), and the 50 kHz coupling before stage 3 corrects by
1/RC of a res_xhigh_po, about 31 kHz effective at ss_cold and 59 kHz at ff_hot, so raising that corner would
push ff_hot's 100 mV reading towards -3 degrees. Stage 2 is linear at both 100 uV and 3 mV, so its
feedforward capacitor acts on the 100 mV reading alone. Three attempts on a short deck of the three 80 degree
levels (readings at 100 uV / 100 mV, degrees, extracted channel with the 100 fF loads):

| attempt | tt | ss_cold | ff_hot | sf |
|---|---|---|---|---|
| as built | -0.34 / +1.06 | -1.83 / +2.79 | +1.29 / -0.75 | -1.74 / +2.82 |
| 1: stages 3 to 8 at 18 um | | +0.27 / +1.90 | +2.62 / -1.76 | |
| 2: stages 3 to 8 at 15.6 um, stage 2 at 55 um | | -1.46 / +1.93 | +1.52 / -1.29 | |
| 3: stages 3 to 8 at 15.6 um, stage 2 at 60 um | -0.03 / +0.03 | -1.45 / +1.51 | +1.54 / -1.47 | -1.37 / +1.55 |

Attempt 3, with the load capacitors trimmed to keep each stage at 3 MHz (stage 1 108.17 um, stage 2 52.64 um,
stages 3 to 7 33.29 um, stage 8 29.39 um), read phase_unequal 0.39, 1.71 and 1.44 degrees in the whole
phase bench at tt, ss_cold and ff_hot (and 1.74 at sf), with every phase row and the stage rows at the
three corners met. It was drawn (the capacitor band moved to x = -3 um, 743.4 x 397.4 um) and passed the
channel's sign-off. But the stage bench at the crossings read stage 2's gain at 9.7467 dB at ff, 1.7 V,
85 C, res and cap high, under the 9.75 dB of stage2_gain_crossed: the larger capacitor across stage 2 costs
its gain at 455 kHz where stage 2 was already lowest (a deck of stage 2 copies read 9.771 dB with the old
45 um capacitor and 9.750 with 60 um). Fix: attempt 3 with stage 2's pair at 204 um instead of 190 um (12
fingers of 17 um), which adds about 0.048 dB there and leaves the clip, which is the tail current times R_L.
A smaller load capacitor would also have done it, but it moves stage 2's linear delay, which the reading
depends on. Stage 2 then read 9.795 dB at that crossing and every stage row held at the 16 crossings
(`signoff sim signoff/sweeps/crossings.toml stage`, schematic), and the whole phase bench on the extracted
channel read phase_unequal -0.41, -1.73 and -1.31 degrees at tt, ss_cold and ff_hot, and +1.72 at sf, 1.7 V,
-20 C (`signoff sim ... phase` at each corner). Stage 1 comes within 0.03 dB of its 10.25 dB maximum at ss,
1.9 V, -20 C, res and cap high (10.222 dB), a crossing outside the crossed configuration; its load capacitor
barely moves it (10.203 at 112 um).

**The phase deck's lead-in left a step on the input coupling.** A sine that starts at full amplitude away
from its zero crossing leaves a step on the 80 us input coupling (9.85 mV at 80 degrees, 3.4 mV at 20), which
moved the 100 uV reading at ss_cold from -1.83 to -2.94 degrees with 0.25 degree of drift between quarters.
Fix: a 16-cycle lead-in eases both inputs in from zero. With the settling test at 0.05 degree, 24-cycle
levels failed at ss_cold (0.249 degree at 40 degrees) and 32 left 0.043, so the levels last 34 cycles. A
20 ns step moved the unequal reading by 0.15 degree at ss_cold and the ripple by 0.03 at ff_hot, more than
a tenth of those rows' margins, so the deck keeps 10 ns.

**.noise after a transient saved nothing.** The magnitude bench's `save` list for the transient also
applied to the .noise run that follows it, and ngspice refused the analysis. Fix: `save all` between them.

**A planted fault the function rows cannot see.** With the big and small devices of the rectifier's first
pair exchanged, every tap loses most of its swing and the slope falls to about 12 mV/decade, but the
function bench calibrates at -20 and +20 dB and still reads within 0.55 to 0.62 dB. The fault stays in as a
listed miss, the slope row catches it, and the function rows are guarded by a second fault that leaves one
tap reading nothing (4.5 dB of read error at every corner).

**A sine that starts off its zero crossing swamps 100 uV.** The first overload deck started A at
sin(30 degrees) x 100 mV, a 50 mV step on the 80 us input coupling, and even the nominal run at tt read a
recovery of 96 to 102 us. Fix: both inputs are eased in from zero, like every level change.

**VMAG's band read on the raw waveform.** At 100 uV sample 1's ripple of 0.14 dB peak to peak dipped to
-0.095 dB from the final value and set the recovery at 54 us instead of 36.7 us. The ripple has its own
rows, so the recovery reads VMAG and the phase averaged over one IF cycle.

**Overload recovery held by the couplings.** After A drops from 100 mV to 100 uV, channel A's stage 4
output moves from about +0.5 mV (limited) to its pair offset times the gain, -9.9 mV in mismatch sample 1.
C5 (20 us) carries that step to stage 5's input against a 7 mV signal, and C7 high-passes the mean shift
that stages 5 and 6 make of it (-80 mV at 8.8 us, -9 mV at 22 us against 60 to 66 mV peak). Stage 8's
output sits off centre, so comparator A's rising edges come 82, 52, 38 and 28 degrees late up to 18 us,
and the XOR reading is within 1 degree after 34 us (15.4 us with no mismatch). VMAG is not affected, and
PSIGN stays right through its averaging (`signoff sim recovery --samples 5` at tt). The recovery is met
everywhere (37.6, 44.1, 31.8 us at tt, ss_cold, ff_hot, 36.7 to 37.7 us over five samples), each time set
by VMAG's own filter, so the couplings stay. C5 and C7 at 250 kOhm (5 us) cut the phase part of sample 1
from 34.2 to 11.3 us, but moved the phase reading between 100 uV and 100 mV at 30 degrees from -1.1 to
+2.9 degrees, where phase_unequal has little margin. The sign bench reads its bits at 100 uV only after
four unread units (52.7 us) behind the drop.

## Model

**A sine law read the slope 21 % low.** The first model applied the rectifier's DC law, averaged over a
sine, to each tap's peak amplitude. It read 135.8 mV/decade against the transistors' 172.0 at tt (model
bench, schematic blocks, extracted whole). Cause: a limited stage's output is flat-topped, so a rectifier
behind it spends less of each cycle near zero than a sine of the same peak would give, and draws 7.67 uA
rather than the sine law's 6.4 uA at the clip level. Applying the limiters to the waveform point by point
went 5.8 % the other way (181.6 mV/decade), because the stages' 3 MHz poles round the edges that an ideal
limiter leaves square. Fix: a block transient measures the full-scale current of a rectifier behind a
limited stage (`i_full`), and the model scales the sine law to reach it at the clip level. The model then
reads 170.9 mV/decade, 0.64 % from the transistors (`signoff sim` of the model bench at tt).

**Block sweeps took four minutes.** The DC sweeps of the rectifier law and the stage clip ran with the bias
cell in the deck, and every sweep point fell back to gmin stepping (about 0.15 s a point). The chain's own
operating point converges directly. Fix: the chain deck prints the bias cell's outputs, and the block deck
holds them with sources, which brought all block runs to about 12 s a corner.

**.noise refused its input source.** The chain deck's noise run stopped with "too many iterations" while its
operating point and AC run were fine. The input source had no AC value. Fix: the AC drive moved onto the
noise source itself, in the P leg only, which gives the same differential gains.

**Short levels looked unsettled.** To keep the model bench near two minutes a corner, the transistors' levels
were cut from 32 to 16 IF cycles. Every level then drifted 0.17 to 0.19 dB between its last two quarters,
because the third quarter was still in the output filter's tail (about 2 cycles a time constant after the
4-cycle ramp), though the slope read 172.004 against 172.028 mV/decade at 32 cycles. Fix: 18 cycles a level,
and the check compares the two halves of the last quarter (0.025 dB at 16 cycles), whose common residue
does not move the slope.

## Sign-off run

**CI took 39 minutes.** With the model and step benches and the model's fault added, `.ci/run` on a clean
clone took 2365 s on 8 cores (at e09d6e9). The three configurations ran one after another, so the channel's
and the crossings' runs (about 10 minutes) held up the whole IP's, and the six runs of the slope against
IBIAS (the magnitude bench at 8 and 12 uA, 5.8 minutes each) came last. Fix: `make check` starts the three
runs at once (the side ones on 2 cores each), every simulation uses KLU (the magnitude deck read the same
to seven digits and ran 16 % faster on a 150 us run), with `.noise` switched back to Sparse 1.3 because
ngspice refuses it on KLU, and slope_ibias reads the transistors' slope from the model bench's 18-cycle
levels (172.046 against 172.047 mV/decade at tt and 8 uA). That run took 29.4 minutes (99148f5), and the
next 30.9 (dd46660): its faults took 471 s, the last of them the swapped rectifier pair on the whole IP's
magnitude bench (about 5 minutes, started last, with the other cores idle). Fix: that fault is judged by
the channel's own slope row (signoff/channel.toml on the schematic, 26 s, 10.1 mV/decade), and the model's
fault, now the longest, is listed first.

**The sign fault's corners ran one after another.** Judged as `fails = "spec:sign_errors"`, the sign block's
planted fault ran the whole IP's sign bench at its three corners on one core each in turn, and the fault stage
took 2887 s (CI run at 5a28be4). Fix: the fault is judged by the sign block's own delay-match row on its
schematic (80 s, `signoff/phase_sign.toml`); the fault stage took 429 s at ae6b01f.

**The bench list's order did not set the start order.** Listing the longest benches first changed nothing:
the runs at 5a28be4 and 51f63f3 started the benches in the order of the rows that first use them, and the
sign runs started after 38 minutes. Fix: the sign rows stand first among the own rows; at ae6b01f the sign
runs started after 27 minutes and CI took 46 minutes.

**A false operating point of the extracted subtractor.** In the model bench, with ideal sinks on IA and IB,
the extracted subtractor's operating point put IA at -3.6e7 V with the mirror off, and the bench read a
negative mirror ratio. Fix: `.nodeset v(ia)={vdd-0.7}` in `benches/model_blocks.sp`; the model's rows read
as before (model_own_slope 170.1 mV/decade at tt).

**A phase run that outlasted its limit.** Measuring the benches one at a time at tt on a busy machine (load
13 on 8 cores), the phase bench was stopped by its 60-minute limit after 1968 CPU-s, short of its 967 us at
10 ns. On a 2-core machine `make check` started every configuration at once, 16 to 18 simulations, so any
run of more than a few CPU-minutes could meet its limit there. Fix: the configurations run one after another,
each on every core (`make check`), and the decks were cut (see the table below).

**Shorter magnitude levels read less ripple.** At 26 cycles a level instead of 32 the magnitude bench read
0.1809 dB of ripple at ff_hot against 0.184 dB at 32 (`signoff sim` of a trial deck at ff_hot; the CI run at
ae6b01f), a move of 0.003 dB against the tenth of the row's 0.016 dB margin that a cut may take. The last
quarter spans six cycles instead of eight, and the ripple's peak-to-peak grows with the cycles it covers.
The slope and range did not move (174.98 against 175.0 mV/decade). Fix: none; the magnitude deck keeps 32
cycles.

**80 ns steps helped only the offset run.** The offset deck at 80 ns read the offsets of the nominal run and two
mismatch samples within 0.0006 dB and the trimmed offsets within 0.0009 dB of the same deck at 40 ns, in 147
instead of 183 CPU-s a run. The slope deck gained 4 % (and moved 0.3 mV/decade), the function deck nothing,
because their steps are set by the limited stages' and the sign block's edges rather than by the bound.
Fix: 80 ns in the offset deck alone.

**The one-sided slope reads 2 % low.** With the slope from the +6 dB level alone, the local slope at 1 mV read
8.34 to 8.42 mV/dB against 8.53 to 8.60 from the two sides (`signoff sim offset --samples 2` at tt, old and new
deck), so the untrimmed offsets read 2 % larger (-0.3410 against -0.3341 dB in sample 2). That sample's code
went from 6 to 7 LSB and its trimmed offset from -0.024 to +0.029 dB: a code near half an LSB can go either
way, and the trimmed spread stays that of the quantisation. This was taken, as the plan's review allowed for
the one-sided slope (0.007 dB of sigma added).

**The supply ramp stopped at ss_cold.** The clean-clone CI run of c1e6441 lost supply_ramp at ss_cold: on the
trapezoidal rule ngspice stopped at 0.55 ms, with VDD near 0.93 V, on "timestep too small" at the bias cell's
replica source, where the references turn on. Gear and a 1 us bound each got through and read the same peak
(1.2355 mA). Fix: Gear in the ramp deck; tt and ff_hot then read 1.510 and 1.913 mA (`signoff sim` of each
corner at 4495747).

**18-cycle slope levels at ss_cold.** The same CI run lost the model's rows at ss_cold: the halves of the last
quarter of the slope deck's 400 uV level differed by 0.053 dB against the check's 0.05. Every level there
still moved by about 0.05 dB between those halves, because VMAG's filter settles with a time constant of about
6 us at ss_cold. Fix: 20 cycles a level; model_slope at ss_cold then read 0.215 % and model_own_slope
168.5 mV/decade (`signoff sim ... model --corner ss_cold` at 4495747).

**Short levels unsettled on the retuned channel.** The clean-clone run of 4b58e6a (the retuned feedforward
capacitors) lost the function row at ss_cold, where the -14 dB level's last two quarters differed by 0.058 dB
at 24 cycles a level (the run of 667d519, with the channel before the retune, read the same 0.058 dB, so the
24-cycle cut had left no room there), and the offset rows, where sample 10's equal level differed by 0.005 dB
against 0.004 at 34 cycles. After the fast settling a tail of about 0.005 dB is left for some 20 cycles.
Fix: function levels of 28 cycles (0.146 to 0.160 dB at the three corners, `signoff sim ... function --corner
tt,ss_cold,ff_hot`) and an equal level of 42 cycles (channel_offset -0.476 to +0.472 dB and trimmed_offset
-0.059 to +0.061 dB at 3 sigma, `signoff sim ... offset --corner tt`, both at 7cdc3ba's channel). The run
figures are 7.9 and 3.0 CPU-minutes a run, taken with 24 simulations sharing 8 cores.

**Device bypass read the wrong level.** ngspice's `bypass=1`, which skips a device's evaluation while its
voltages stay put, halved a 40 us lead-in's transient time. On the whole offset deck it saved only 11 % of the
CPU time (2932 against 3281 CPU-s for the 21 runs at tt), and its nominal run's side level drifted by 3 dB
between its last two quarters, so the measurement refused it. Fix: none; bypass stays off.

**Merged unit stacks were refused.** The trim DAC's 31 unit stacks of four l = 20 devices are 124 of the whole
IP's 427 transistors, and a 40 us lead-in without the DAC spent 30 % less time loading the matrix. Merging the
parallel stacks of each bit into one stack of wider devices is exact in a nominal run and keeps the kit's
mismatch spread, which scales with one over the root of W times L. `signoff` refuses such a netlist as no
extraction of the cell (30 transistors in the layout against 134 in the schematic). Fix: none; the DAC stays as
extracted.

**Where a whole-IP transient spends its time.** `rusage` on the offset deck's 40 us lead-in at tt: 1057
timepoints (220 rejected) and 5234 Newton iterations, 2643 equations, and 25.1 of the 32.5 s of transient time in
loading the matrix, against 3.2 s factoring and solving it. Without the sign block the same run needed 3704
iterations (29 % fewer) on 989 timepoints: its comparators' and flip-flop's fast edges cost extra Newton
iterations in every bench, not only the sign decks. Gear instead of the trapezoidal rule doubled the
timepoints (2227) and the time; trtol = 14 instead of 7 took 29 % of the timepoints and 19 % of the time away; it loosens the step control
and was not tried on the rows' figures.
The step count is the chain's own: the limited stages' edges set about 50 timepoints a cycle whatever the
bound.

## Sign-off cost

The sign-off's cost is nearly all transient time on the whole IP, and on a 2-core machine a `.ci/run` must
end within 110 minutes. The table gives each bench's CPU-minutes a run at tt, its runs in a whole `make
check` (corners, samples, IBIAS points, the crossed configuration and the faults), and their product.
Before is commit 1a8fa2c, each bench run once by `signoff sim ... --corner tt` under `/usr/bin/time`, four
at a time beside other work on this machine's 8 cores (load 9 to 17). After is this commit's decks, measured
the same way unless the column says otherwise; CPU time on this machine moves by about 10 % with its load.

| bench | before, CPU-min a run | runs | before, CPU-min | after, CPU-min a run | runs | after, CPU-min | what changed |
|---|---|---|---|---|---|---|---|
| phase | 31.7 (ss_cold) | 3 | 95 | 29.0 (in CI) | 3 | 87 | a 16-cycle lead-in eased from zero and 34-cycle levels instead of 40; 10 ns kept |
| sign | 23.9 | 3 | 72 | 18.6 (ss_cold) | 3 | 56 | 20 ns, ramps moved out, four unread units after the 60 dB drop |
| sign_threshold | | 0 | 0 | 7.5 | 8 | 60 | new: the two slow ramps, three corners and five samples |
| recovery | | 0 | 0 | 3.8 (ss_cold) | 8 | 30 | new: the 60 dB drop, three corners and five samples |
| offset | 5.65 | 21 | 119 | 3.0 | 21 | 63 | one side level, levels of 8, 16, 42 and 32 cycles, 80 ns |
| model | 8.60 | 12 | 103 | 5.75 (ss_cold) | 4 | 23 | the slope deck (20-cycle levels) for its transistor levels; no longer rerun at 8 and 12 uA (its fault ran three times) |
| slope | | 0 | 0 | 5.3 | 6 | 32 | new: six 12 dB levels of 20 cycles at 8 and 12 uA for slope_ibias |
| magnitude | 14.4 | 3 | 43 | 14.4 | 3 | 43 | unchanged: 26 cycles moved the ripple too far |
| magnitude, crossed | 13.2 | 2 | 26 | 5.8 (slope deck, estimated) | 2 | 12 | slope_crossed reads the slope deck |
| function | 10.2 | 5 | 51 | 7.9 | 5 | 40 | 28-cycle levels instead of 32 |
| step | 7.0 | 3 | 21 | 5.7 (ss_cold) | 3 | 17 | a short lead-in and short levels before each step |
| headroom | 2.95 | 7 | 21 | 2.95 | 7 | 21 | unchanged |
| noise, ramp, loops, startup, supply | 5.3 together | 3 | 16 | 5.3 | 3 | 16 | unchanged |
| stage | 0.67 | 7 | 5 | 0.67 | 7 | 5 | unchanged |
| trim | 0.64 | 4 | 3 | 0.64 | 4 | 3 | unchanged |
| block configurations (DRC, LVS, extraction, rows, faults) | 17.0 | 1 | 17 | 17.0 | 1 | 17 | unchanged in kind; channel 9.1, sign block 2.9 |
| in all | | | 592 | | | 525 | 89 % of before |

The phase figure before is from the old deck at ss_cold on the channel of the third phase_unequal attempt
below (1898 CPU-s); at tt beside other work it was stopped by its 60-minute limit after 1968 CPU-s. "In CI"
marks a run's CPU time read from the clean-clone run of 7bac70e, which was stopped before its end; the sign
figure is this commit's deck at ss_cold with its .noise (1114 CPU-s, every row met).

The slope deck's levels went from 18 to 20 cycles after the clean-clone run of c1e6441 found them unsettled at
ss_cold (see "18-cycle slope levels at ss_cold" above); its figures are from `signoff sim ... slope --corner tt`
(639 CPU-s for the two IBIAS points, load 4 on 8 cores) and the model bench at ss_cold (345 CPU-s), and the
crossed slope is estimated from its 18-cycle figure.

The whole comes to 89 % of its cost before, not the 45 % that a 2-core machine needs. The phase deck keeps its
10 ns step, because 20 ns moved the unequal reading by 0.15 degree, more than a tenth of even the 1.27 degree
margin that the retuned channel gives. The magnitude deck keeps its 32 cycles, and the new rows on the sign
thresholds over mismatch and on the overload recovery add 90 CPU-minutes. At 525 CPU-minutes a 2-core run
would take about four hours; the clean-clone run of c1e6441 took 89 minutes on 8 cores (it lost two rows at
ss_cold, mended since). What is left to cut:
the phase deck (29 CPU-minutes a corner), the threshold deck (7.5 a run, eight runs) and the 21 offset runs.
The largest lever found so far is the circuit's own cost to simulate (see "Where a whole-IP transient spends
its time" above): in a trial on the offset deck's lead-in the sign block's edges took 29 % of the Newton
iterations, and the trim DAC's unit stacks are a quarter of the transistors that each iteration evaluates. Each cut was
judged at the corner of its rows' thinnest margin against the figures before (the clean-clone CI run at
ae6b01f, or a run of the old deck where named) and kept only where every figure moved by less than a tenth
of that margin:

| cut | row, corner | before | after | a tenth of the margin |
|---|---|---|---|---|
| slope deck for the model | model_slope, tt | 0.650 % | 0.676 % | 0.24 % |
| slope deck for slope_ibias | slope_ibias, tt, 8 and 12 uA | 171.22, 171.27 | 171.04, 171.00 | 0.9 (ss_cold's margin) |
| slope deck for the crossings | slope_crossed, ss 1.9 V -20 C, ss 1.7 V 85 C | 177.02, 177.31 | 176.76, 177.02 | 1.3 |
| function at 24 cycles | function, ff_hot | 0.156 dB | 0.1556 dB | 0.084 dB |
| step levels | vmag_settle, vphs_settle, ss_cold | 36.8, 32.4 us | 36.82, 32.44 us | 1.3, 1.8 us |
| offset at 80 ns | offset_db and trimmed_db, three runs at tt | 40 ns | within 0.0006 and 0.0009 dB | 0.0048 dB |
| recovery, trapezoidal and 36 cycles after the drop | overload_recovery, ss_cold | 44.16 us (Gear, 48 cycles) | 43.95 us | 0.59 us |
| magnitude at 26 cycles (not kept) | magnitude_ripple, ff_hot | 0.184 dB | 0.181 dB | 0.0016 dB |
