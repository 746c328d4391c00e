# whilog datasheet

whilog measures the gain and phase between two 455 kHz IF signals. It is the detector of a one-chip
vector reflectometer in SKY130: channel A takes the measured wave, channel B the reference, and two
DC outputs carry the ratio of their amplitudes in dB and their phase difference. It plays the part of
a discrete gain and phase detector on a board, with the same two outputs read by an ADC, and runs
from 1.7 to 1.9 V at about 1.5 mA.

Each channel is a successive-detection log amp: an AC-coupled input, eight 10 dB limiting stages and
a full-wave rectifier at each of nine taps. The rectifier is two unbalanced differential pairs with
crossed inputs and their small drains summed, so it works in current mode and needs no capacitor of
its own. The two sums meet in a cascode-mirror subtractor, whose output resistor and two RC sections
give VMAG. A Gilbert-cell XOR on the two last-stage outputs, with its own RC filter, gives
VPHS - VPHSN.

```
 INAP/N --> coupling -> 8 limiting stages -> S8 --+------------------> XOR --> VPHS, VPHSN
              |  9 rectifier taps, summed --> IA |                    ^
              |                                  +--> phase sign -----|----> PSIGN
 INBP/N --> channel B (same cell) ---------> IB --+--> subtractor --> VMAG
 TRIM5..0 --> trim DAC ------------------------> IB       ^           |
 IBIAS  --> bias: constant-gm core, V_EB/R leg, VMID buffer ----------+--> VMID
```

## Ports

| port | direction | description |
|---|---|---|
| INAP, INAN | in | channel A, differential, to be driven through 1 kOhm a side; AC-coupled on chip (20 pF, 4 MOhm) |
| INBP, INBN | in | channel B, the same |
| VMAG | out | VMID + slope x log10(A/B) + trim; drives 2 pF to VSS and 10 MOhm to VMID; source impedance 133 kOhm (adc_sample bench at tt, schematic) |
| VPHS, VPHSN | out | phase, read as VPHS - VPHSN; each drives the same load as VMAG; 385 kOhm each (the same run) |
| PSIGN | out | 1.8 V CMOS, high while A leads B; drives 1 pF |
| TRIM5 ... TRIM0 | in | 1.8 V CMOS static trim code, sign (TRIM5) and magnitude (TRIM4 to TRIM0) |
| VMID | out | output reference near VDD - 0.69 V, buffered, for the ADC's negative input |
| IBIAS | in | 10 uA into the pin, from a reference current source |
| VDD, VSS | supply | 1.7 to 1.9 V |

## Operating conditions

| condition | range |
|---|---|
| supply | 1.7 to 1.9 V |
| temperature | -20 to 85 C |
| IF | 455 kHz |
| input amplitude, each channel | 100 uV to 100 mV peak differential for the ratio range; 10 mV for the phase figures |
| source | 1 kOhm a side |
| bench current IBIAS | 10 uA (the slope holds within its limits from 8 to 12 uA) |

## Using the outputs

VMAG - VMID rises by the slope, about 172 mV a decade (8.6 mV a dB) at typical in the run of the table below, as the ratio A/B
rises, and is near zero at equal amplitudes. The slope and intercept move with the corner by a few
percent, so a system reads the ratio after a two-point calibration at two known ratios (the function
rows use -20 and +20 dB); the read error that is left is the log conformance.

VPHS - VPHSN rises in a straight line with the phase from 20 to 160 degrees, about 5.0 mV a degree at
every corner, and crosses zero near 90 degrees. The XOR cannot tell a lead from a lag, so VPHS - VPHSN
reads from 0 to 180 degrees, and PSIGN gives the sign.

### The whole circle

PSIGN is high while A leads B (0 to +180 degrees) and low while it lags (0 to -180 degrees). A system
reads the phase as

    phase = +theta  if PSIGN is high,   phase = -theta  if PSIGN is low,

where theta is the 0 to 180 degree reading of VPHS - VPHSN. Inside, a comparator on each channel's last
stage turns it into a square wave, a flip-flop samples B's square on A's rising edge, and the sampled bit
is averaged by an RC over about ten IF cycles and sliced with hysteresis. PSIGN therefore settles within
50 us of a sign change, like VPHS, and holds still while single samples flicker near 0 and 180 degrees.

Near 0 and 180 degrees the sign is uncertain over a band whose half-width is given in the table. At large
inputs the band is set by the comparators' delay mismatch (under 3 ns, 0.5 degree), and at the bottom of
the range by the noise on A's edges. The band at A = 100 uV is an estimate from `.noise`, because ngspice's
devices make no noise in a transient: the chain's input noise over its bandwidth, divided by the slew of
A's zero crossing, gives the edge jitter, which the averaging narrows. Inside that band theta is near 0 or
180 degrees itself, so a wrong sign there costs at most twice the band.

### Offset trim

At equal inputs VMAG - VMID should read 0 dB, and the mismatch of the two channels leaves about 0.17 dB
sigma. The trim DAC takes it out as a current into or out of the subtractor node, so it moves VMAG by the
same number of dB at every ratio. The code is sign and magnitude: TRIM5 high raises VMAG, low lowers it,
and TRIM4 to TRIM0 count steps of 0.052 dB, to +/-31 steps (+/-1.6 dB). Magnitude zero turns every cell
off. The step is a fixed fraction of the bias cell's NBR unit, whose current times a poly resistor is flat,
so the step in dB holds over process and temperature.

A system trims once, with both inputs fed the same signal (1 mV each in the offset bench):

1. Set TRIM to 000000 and read VMAG - VMID, together with readings at +/-6 dB to get the local slope.
2. Take the offset in dB, divide by 0.052 dB and round to the nearest integer n, at most 31.
3. Set TRIM4..0 to n and TRIM5 high if the offset was negative (VMAG read low), low if positive.
4. Wait before reading VMAG again. A sourcing code turns on the DAC's reversing mirror, whose gates
   start at VDD and slew down at the cells' own current, about 10 us at one LSB. The offset bench reads
   its trimmed level 79 to 105 us after the code is set.

The offset bench runs exactly this search inside one transient for each of 20 mismatch samples, then
reads a trimmed level: the channel offset falls from -0.56 to +0.54 dB (3 sigma) to -0.046 to +0.052 dB
(clean-clone CI run at ae6b01f, every block extracted). A code found at 27 C moves with temperature by the
offset's own drift, which the sweep record gives for the samples read there (`make trim-drift`).
The step is 0.052 dB at typical and about 0.054 and 0.056 dB at ss_cold and ff_hot, from the DAC's
step current and the subtractor's R_out and slope at each corner.

### ADC interface

Both analog outputs are passive: VMAG's source is the subtractor's output resistor and two 60 kOhm
filter resistors, about 133 kOhm behind 20 pF to VMID, and VPHS, VPHSN each about 385 kOhm. A SAR ADC
whose 2 pF sampling capacitor is reset to VSS before each acquisition must acquire for the times in the
table (about 19 us on VMAG for 0.1 dB and 14 us on the phase pair for 0.5 degree at typical). A 1 us
acquisition reads VMAG 7.3 dB low and the phase 9 degrees low. The kick also pulls VMID down for a
moment (up to 220 mV), so an ADC that samples VMID as its reference should do so through its own
capacitor after the same acquisition. Buffered outputs are not part of this version.

Both outputs are filtered for a single ADC sample once it has settled: the ripple at twice the IF stays
under 0.2 dB on VMAG and 1 degree on the phase at every corner, so no averaging is needed. After a step
they settle within the times in the table, which include the 4-cycle raised-cosine ramp of the test
stimulus.

## Characteristics

Every figure comes from ngspice on the transistors, with every block as extracted from its layout
(`layout/*.py`, with fingers and resistor segments merged) and the wiring between the blocks as an
estimated load on IA and IB, unless it is marked model. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V,
-20 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 85 C, resistors and capacitors low). The
input noise is from `.noise`, because ngspice's devices are silent in a transient, with the bodies of
the input bias resistors added by hand, because the kit's model leaves them silent. The ratio range is
read over the specification's levels, 100 uV to 100 mV against 3 mV, so 60 dB is the most it can show;
the model's sweep, which goes from 1 uV to 1 V, puts the range with the noise floor at 78 to 79 dB over the three corners (`make sweep`, see the sweep
record).

<!-- characteristics: written by tools/datasheet.py from a sign-off run -->

From the clean-clone .ci/run at ae6b01f. Typical is tt; minimum and maximum are over tt, ss_cold and ff_hot.

| characteristic | min | typ | max | unit | from |
|---|---|---|---|---|---|
| ratio range within +/-1 dB | 60 | 60 | 60 | dB | extracted |
| slope | 168.9 | 171.3 | 175.0 | mV/decade | extracted |
| ratio read error after a two-point calibration, -14 to +14 dB | 0.13 | 0.13 | 0.16 | dB | extracted |
| ratio range with the tap noise added | 60 | 60 | 60 | dB | extracted |
| VMAG ripple, one ADC sample | 0.078 | 0.12 | 0.18 | dB | extracted |
| VMAG settling to 0.1 dB after a 20 dB step | 28.9 | 32.3 | 36.8 | us | extracted |
| input noise density at 455 kHz | 10.9 | 11.8 | 12.9 | nV/rtHz | extracted |
| phase linearity error, 20 to 160 degrees | 0.054 | 0.073 | 0.087 | degree | extracted |
| phase reading shift at 80 degrees, A at 100 uV and 100 mV with B at 3 mV | 1.21 | 1.21 | 2.94 | degree | extracted |
| VPHS - VPHSN ripple, one ADC sample | 0.25 | 0.42 | 0.74 | degree | extracted |
| VPHS settling to 1 degree after a 90 degree step | 24.3 | 27.9 | 32.4 | us | extracted |
| channel offset with no mismatch, both at 1 mV |  | 3.3e-05 |  | dB | extracted |
| supply current |  | 1.48 |  | mA | extracted |
| supply current 20 us after power-up | 0.88 | 1.06 | 1.32 | mA | extracted |
| phase scale, 20 to 160 degrees | 4.96 | 5 | 5.05 | mV/degree | extracted |
| phase where PSIGN changes about 0 degrees, equal 10 mV inputs | 0.21 | 0.23 | 0.24 | degree | extracted |
| phase less 180 degrees where PSIGN changes about 180 degrees | -1.92 | -0.94 | -0.62 | degree | extracted |
| uncertain band of PSIGN at A = 100 uV, half-width, an estimate from .noise | 5 | 8.16 | 8.87 | degree | extracted |
| PSIGN settling after a sign change | 21.4 | 28.8 | 39.3 | us | extracted |
| trim step against its design ratio (one 128th of the NBR unit) | -2.78 | 0.024 | 2.5 | % | extracted |
| largest supply current over a slow supply ramp | 1.23 | 1.52 | 1.87 | mA | extracted |
| model slope | 168.5 | 170.1 | 173.1 | mV/decade | model |
| model slope against the transistors' slope, difference | 0.2 | 0.65 | 1.07 | % | model |
| model ratio range with the noise floor |  | 79 |  | dB | model |
| channel offset, mean and 3 sigma about it, 20 mismatch samples at tt | -0.56 | -0.01 | +0.54 | dB | extracted |
| channel offset after the trim search, the same samples | -0.046 | +0.003 | +0.052 | dB | extracted |

<!-- end of characteristics -->

## Curves

VMAG against the ratio, with the distance of each level from its corner's straight line:

![VMAG against the ratio](datasheet_vmag.png)

VPHS - VPHSN against the phase, with the linearity error, and the phase reading at 80 degrees as the
ratio moves:

![VPHS - VPHSN against the phase](datasheet_phase.png) ![Phase reading against the ratio](datasheet_phase_ratio.png)

The model's sweep from 1 uV to 1 V with the transistors' levels on it. At the low end the noise at the
taps bends the curve flat, and at the high end the first taps run out of range:

![Model and transistors](datasheet_model.png)

The channel offset over 20 mismatch samples, and the input noise density:

![Channel offset](datasheet_offset.png) ![Input noise density](datasheet_noise.png)

The outputs after a 20 dB step of A and a 90 degree step of the phase, with their ripple:

![Step responses](datasheet_step.png)

## Area

Each block is drawn on its own; the top level that places them and wires them together is not drawn
yet. The areas are signoff's figures from each block's own configuration (`signoff/NAME.toml`) in the
clean-clone CI run at 4b58e6a.

| block | area, um^2 |
|---|---|
| channel, two of them | 2 x 295,434 |
| subtractor | 168,122 |
| bias | 134,886 |
| phase_xor | 57,390 |
| trim_dac | 19,908 |
| phase_sign | 13,374 |
| sum of the blocks | 984,548 |

The drawn channel (one of two):

![The drawn channel](channel_layout.png)

## The model

`model/whilog.va` is an envelope model for OpenVAF with the two amplitudes as DC inputs and VMAG and
VMID as outputs. Each stage limits its input amplitude as V_clip tanh(g A / V_clip), the couplings
scale it, and each tap draws the mean current of the rectifier's two pairs over a sine of that
amplitude, scaled to reach the full-scale current that a rectifier draws behind a limited stage.
The noise at the taps adds in power at the input. The subtractor is R_out to VMID with the filter
resistors and the ADC load. The `model` bench takes every parameter from ngspice runs of the blocks at
the corner (the schematic chain for gains, couplings and tap noise, the stage types for clip, one
rectifier for its law, the subtractor for R_out), sweeps the model, and runs the transistors'
magnitude levels to compare the slopes. `make sweep` compares the model with the transistors in 1 dB
steps; its results are in [the sweep record](sweeps.md).

## Open rows

The least V_DS of the rectifier's small devices while they conduct is 0.058 V at ss_cold against the
project's own 0.15 V (clean-clone CI run at ae6b01f). Four attempts to raise it are
recorded (doc/attempts/): at 1.7 V the node X's floor leaves about 0.24 V above the risen rectifier
sources for the small device and the sum cascode together. Every row of the specification is met at that
corner, but the margin is small. Every other stacked device keeps at least 0.167 V at the three corners.

One planted circuit fault, a rectifier pair drawn with its big and small devices swapped, is not caught
by the function rows, because the two-point calibration absorbs the lost slope; the channel's slope row catches it (10.1 mV/decade in the fault's run of the
sign-off at a2d7b61).
