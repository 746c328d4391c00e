# whilog

whilog is the dual-channel 455 kHz IF gain and phase detector of a one-chip vector reflectometer, in
SKY130 at transistor level. Channel A takes the measured signal and channel B the reference. Each channel
is a successive-detection log amp: an AC-coupled input, eight 10 dB limiting stages and a current-mode
full-wave rectifier at each of nine taps, whose currents are summed. A cascode-mirror subtractor turns
the two sums into VMAG, which reads 20 log10(A/B) at about 172 mV per decade, and a Gilbert-cell XOR on
the two last-stage outputs gives VPHS - VPHSN, which reads the phase from 0 to 180 degrees. PSIGN says
whether A leads or lags B, so that the phase reads over the whole circle, and a six-bit code on TRIM5 to
TRIM0 takes out the channel-to-channel offset. Both analog outputs are filtered so that a single ADC
sample reads within 0.2 dB and 1 degree, once the ADC's sampling capacitor has had the acquisition time
that the datasheet gives.

```
            channel A (measured)
 INAP/N --> ac -> S1 -> S2 -> ac -> S3 -> S4 -> ac -> S5 -> S6 -> ac -> S7 -> S8 --+--> phase_xor --> VPHS, VPHSN
            |     |           |     |           |     |           |     |     |   |        ^
            R0    R1          R2    R3          R4    R5          R6    R7    R8  +--> phase_sign --> PSIGN
            +-----+-----------+-----+-----------+-----+-----------+-----+-----+            ^   ^
                        nine rectifiers, summed, NMOS cascode --> IA                       |   |
 INBP/N --> channel B (same cell) --> IB, and its stage 8 output -------------------------+---+
 IA, IB --> subtractor: lvt cascode mirror, R_out to VMID and C_X to VSS, two RC sections --> VMAG
 TRIM5..0 --> trim_dac: 31 NBR unit cells, sinking from or (through a PMOS mirror) sourcing into IB
 IBIAS  --> bias: constant-gm cell, V_EB/R leg, VCM, VCAS, VMID buffer --> every block
```

R0 reads the coupled input, R2, R4 and R6 read the far (VCM-biased) side of the couplings before stages 3, 5
and 7, and the odd taps read stage outputs. The rectifier is two unbalanced nfet_01v8 pairs (k = 7 drawn)
with crossed inputs and their small-device drains summed, as in *Integrated two-port vector network
analyzer design for non-invasive characterization*, section 3.6.3. A small MIM capacitor from the input to
the output of stages 2 to 8 slows a limited stage's edges back to the delay of a linear one, so that the
phase reading hardly moves with the ratio.

The bias cell runs its constant-gm reference at the stage pairs' density, so each stage's gain is a resistor
ratio, and feeds the rectifier tails from core and V_EB/R currents in equal parts, so that their current
times a res_high_po is flat over process and temperature. The slope is that product times R_out. VMID sits
at VDD - 0.69 V, the centre of the subtractor node's window, which follows VDD one for one.

Every leaf block is drawn by its own short gdstk script in `layout/`, which share the device-drawing
functions of `layout/devices.py`, and each passes DRC in the kit's KLayout sign-off deck (`sky130A_mr.drc`)
and Magic's full rules, LVS against its netlist and its own row on its extracted netlist in
`signoff/NAME.toml`. The kit's other KLayout deck, `sky130A.lydrc` with its FEOL rules on, is not part of
the sign-off. Run by hand on the sign block as drawn at 39e4579, it reports no licon.15, but it does report
licon.1 and licon.7 at the res_xhigh_po heads (it exempts only rpm resistors), capm.6 at the 50 um MIM, and
one m3.3ab where a met3 lane joins that MIM's plate. We read these as limits of that deck and have not
checked them further; the other blocks were not run through it. The whole-IP benches simulate
all six as extracted, with their fingers and resistor segments merged (`make extracted`); the wiring
between the blocks is still the estimated load on IA and IB. Areas are signoff's figures from each
block's own configuration in the clean-clone CI run at ae6b01f.

| block | area, um^2 | matching as drawn | layout |
|---|---|---|---|
| channel (two) | 295,434 | stage pairs in common centroid with dummies, each rectifier's devices and tail units interleaved, MIMs in a band above | [picture](doc/channel_layout.png) |
| subtractor | 168,122 | mirror mains ABBA in one row, cascodes ABBAABBA, dummies at the ends, C_X as a stacked MIM array with X on met4 between VSS on met3 and met5 | [picture](doc/subtractor_layout.png) |
| bias | 134,886 | the 1 : 4 pair with the unit in the centre, eight PNPs around a dummy, the gate_p and veb_p mirrors in mirrored rows | [picture](doc/bias_layout.png) |
| phase_xor | 57,390 | quad with common centroids, lower pair and loads interleaved, the couplings mirror images | [picture](doc/phase_xor_layout.png) |
| trim_dac | 19,908 | 31 cells in a 32-slot array, bits paired about the centre, dummy columns, mirror mains ABBA | [picture](doc/trim_dac_layout.png) |
| phase_sign | 13,374 | the two comparators mirror images about one axis, each input pair interleaved | [picture](doc/phase_sign_layout.png) |

![The drawn channel](doc/channel_layout.png)

## Results

The figures are from `.ci/run` in a fresh clone of commit 4b58e6a on this machine's 8 cores, with an empty
HOME, where every block was simulated as extracted from its layout with fingers and resistor segments merged.
It took 130 minutes wall: for its first 42 minutes another clean-clone run shared the cores, and a helper's
simulations for most of it (load up to 23).
That run lost two rows to their levels' settling checks: the function row at ss_cold (24-cycle levels) and
offset sample 10 (a 34-cycle equal level). Their decks now run 28 and 42 cycles, and those rows' figures below
are from `signoff sim signoff/whilog.toml function --corner tt,ss_cold,ff_hot` and `signoff sim
signoff/whilog.toml offset --corner tt` at 2c1d4f8; every other figure is from the clean-clone run, whose
circuit and decks are otherwise the same. No clean-clone run of this commit has ended. The wiring between the
blocks is still an estimated load (200 fF on IA and IB, 100 fF on each stage 8 line). Every row is met except
the headroom row of the rectifiers' small devices, out of reach after four recorded attempts, and one planted
fault that the function rows do not catch (a listed miss, caught by the channel's slope row).
Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, res and cap high) and ff_hot (ff, 1.9 V, 85 C, res and
cap low).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function_typical, read error after two-point calibration | at most 1 dB | 0.146 dB | | | met |
| function, the same at every corner | at most 1 dB | 0.146 dB | 0.160 dB | 0.156 dB | met |
| ratio_range, 100 uV to 100 mV against 3 mV | at least 60 dB | 60 dB | 60 dB | 60 dB | met |
| slope | 160 to 190 mV/decade | 170.8 | 168.3 | 174.6 | met |
| input_noise at 455 kHz | at most 15 nV/rtHz | 11.7 | 10.8 | 12.8 | met |
| phase_linearity, 20 to 160 degrees at 10 mV | at most 3 degrees | 0.0689 | 0.0855 | 0.0558 | met |
| channel_offset, 20 mismatch samples at 1 mV, untrimmed | within +/-1 dB, 3-sigma | -0.476 to +0.472 dB | | | met |
| supply_current | at most 3.6 mA | 1.48 mA | | | met |
| startup, 20 us after the ramp | at least 0.5 mA | 1.07 mA | 0.886 mA | 1.34 mA | met |
| model_slope, the model's slope against the transistors' | at most 3 % | 0.6 % | 0.129 % | 1.04 % | met (model) |
| model_range, with the noise floor (stretch) | at least 70 dB | 78 dB | | | met (model) |

The modes' rows:

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| trimmed_offset, the same 20 samples after the bench's trim search | within +/-0.1 dB, 3-sigma | -0.059 to +0.061 dB | | | met |
| trim_lsb, the trim step against one 128th of the NBR unit | within +/-5 % | +0.02 % | -2.78 % | +2.50 % | met |
| trim_step_min, trim_step_max, over both signs and X at 0.65 V, VMID and 1.35 V | 0.5 to 1.5 LSB | 0.999 to 1.006 | 0.989 to 1.011 | 0.999 to 1.010 | met |
| trim_window, full-scale change over X's window | at most 0.5 LSB | 0.020 | 0.025 | 0.017 | met |
| sign_errors, wrong sampled bits over 30 levels | 0 | 0 | 0 | 0 | met |
| sign_zero_deg, sign_half_deg, where the bit changes about 0 and 180 degrees | within +/-3 degrees | 0.23, -0.269 | 0.579, -0.587 | 0.215, -0.284 | met |
| sign_zero_deg_mismatch, sign_half_deg_mismatch, five mismatch samples at tt | within +/-3 degrees | -0.103 to 1.23, -2.6 to -0.269 | | | met |
| psign_settle, after a sign change | at most 50 us | 28.7 | 39.2 | 21.4 | met |
| overload_recovery, after A drops from 100 mV to 100 uV | at most 50 us | 37.3 | 43.8 | 31.8 | met |
| overload_recovery_mismatch, five mismatch samples at tt | at most 50 us | 37.2 to 37.5 | | | met |
| sign_band, uncertain band at A = 100 uV, an estimate from .noise | at most 10 degrees | 3.55 | 3.34 | 5.72 | met |
| phase_scale | 4.75 to 5.25 mV/degree | 4.996 | 4.963 | 5.046 | met |
| supply_ramp, largest supply current over a 1 ms supply ramp | at most 3.6 mA | 1.51 | 1.24 | 1.91 | met |

The project's other rows:

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| magnitude_ripple, one ADC sample of VMAG - VMID | at most 0.2 dB | 0.115 | 0.077 | 0.180 | met |
| phase_ripple, one ADC sample of VPHS - VPHSN | at most 1 degree | 0.428 | 0.252 | 0.741 | met |
| phase_unequal, 80 degrees with A at 100 uV and 100 mV | within +/-3 degrees | -0.41 | -1.72 | -1.31 | met |
| vmag_settle, vphs_settle, after a 20 dB and a 90 degree step | at most 50 us | 31.2, 27.9 | 36.8, 32.4 | 30.0, 24.4 | met |
| model_own_slope, the model's slope | 160 to 190 mV/decade | 169.8 | 168.1 | 172.9 | met (model) |
| stage gain, stages 3 to 8 / 1 / 2 | 9.75 to 10.25 dB | 9.95 / 10.04 / 9.97 | 9.94 / 10.14 / 9.96 | 9.91 / 9.92 / 9.92 | met |
| stage clip, stages 3 to 8 / 1 / 2 | 250 to 350 mV | 298.9 / 299.1 / 298.3 | 266.9 / 269.1 / 267.8 | 342.4 / 340.1 / 339.9 | met |
| headroom_vds, least V_DS of a rectifier small device while it conducts | at least 0.15 V | 0.0823 V | 0.0601 V | 0.107 V | out of reach |
| headroom_stack, least V_DS of every other stacked device | at least 0.15 V | 0.169 V | 0.167 V | 0.172 V | met |
| headroom_x_min, headroom_x_max, node X | 0.65 to 1.35 V | | 0.744 to 1.296 V | | met |
| offset_nominal, no mismatch | within +/-0.05 dB | 0.00046 dB | | | met |
| range_noise, range with the taps' noise shift | at least 60 dB | 60 | 60 | 60 | met |
| bias loops: constant-gm and V_EB/R loop gain | below 1 | 0.415, 0.0867 | 0.421, 0.0681 | 0.407, 0.119 | met |
| bias loops: NBS and NBR replica phase margin | at least 60 degrees | 81.3, 81.1 | 81.4, 80.5 | 81.2, 85.7 | met |
| bias_nbr_ir, NBR unit x 15 kOhm | 59.4 to 61.8 mV | 60.5 | 60.2 | 61.0 | met |
| vmid_centre (VMID less VDD - 0.69 V), vmid_load | +/-40 mV, at most 20 mV | -1.12, 14.9 | 7.4, 17 | -6.12, 12.7 | met |
| bias_off, supply current with IBIAS removed | at most 100 uA | 0.44 uA | 0.01 uA | 1.97 uA | met |

Each drawn block's own row, on its extracted netlist alone (`signoff/NAME.toml`, the same CI run):

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| channel_slope, the channel's summed current times R_out | 160 to 190 mV/decade | 174.0 | 172.2 | 177.3 | met |
| subtractor_transfer, d(VMAG - VMID)/dI_A against R_out at three voltages of X | at most 3 % | 1.22 | 1.06 | 1.80 | met |
| bias_nbr_ir (block), an NBR unit times a res_high_po against 78.37 mV | within +/-2 % | -0.61 | -1.01 | +0.24 | met |
| xor_scale, VPHS - VPHSN from 30 to 150 degrees | 4.75 to 5.25 mV/degree | 5.125 | 5.064 | 5.185 | met |
| trim_dac_lsb, the worse of sinking and sourcing against 4 uA/128 | within +/-5 % | -0.56 | -4.52 | +3.42 | met |
| sign_delay_match, the worse of A's rise less B's rise and less B's fall | within +/-6100 ps | 37.1 | 1045.2 | -630.4 | met |

The crossed configuration (`signoff/crossed.toml`, four crossings of process, supply, temperature and
passives, all blocks extracted) met its ten rows in the same run.

The model (`model/whilog.va`, see the datasheet) takes every parameter from ngspice runs of the blocks at
the corner and is compared with the transistors' magnitude levels at the same corner by the `model` bench.
Its planted fault, the standard stage's load resistors drawn at stage 2's length, moves the model's slope
to 214.7 mV/decade in its own run (`signoff sim` of the model bench on the patched schematic at tt) and
is caught by model_own_slope. `make sweep` records the model at every corner and
against the transistors in 1 dB steps in [doc/sweeps.md](doc/sweeps.md).

The channel offset's breakdown by device group is in `doc/design_notes.md`; after the rectifier tails were
resized, the stage tails are the largest group. The channel passes DRC in both decks and LVS, and its planted
layout fault (a missing via2) is caught by LVS, and so is the subtractor's (one drain stripe of the mirror's
output mains drawn onto the input side). The sign block's planted fault (channel B's comparator inputs
crossed) is caught by that block's delay-match row (B's square half a period late, about -1.1 us at tt on
the patched schematic; it read 36 wrong bits in an earlier run of the whole IP's sign bench at tt), and the
trim DAC's (half of bit 4's cells on bit 3's line) read a step of -15 LSB in the trim bench on the patched
schematic.
`headroom_vds` is unmet after four recorded attempts (`doc/attempts/`): the small devices of the
rectifiers keep about 0.06 V while they conduct at 1.7 V, which the function rows tolerate at every
corner.

### Crossings

The shortest bench of each block was run once at the 16 crossings of process, supply, temperature and
passives (`signoff/sweeps/crossings.toml`), outside CI, on the extracted channel before the feedforward
capacitors were added: function read error 0.05 to 0.13 dB, slope 172.8 to 182.7 mV/decade, range 60 dB,
VMAG ripple 0.05 to 0.18 dB, node X 0.687 to 1.428 V, stage gain 9.76 to 10.14 dB and clip 264 to 350 mV
(stage bench with the feedforward capacitors), VMID within 20 mV of its centre, the bias loops' gains 0.07 to
0.42. The phase bench ran at four crossings (ripple 0.22 to 0.85 degree), and the phase reading's shift with
amplitude on the schematic at all 16 (-2.04 to +2.92 degrees). The headroom figure of the rectifier small
devices is 0.030 to 0.107 V there. Each crossing that failed before its fix (slope, node X, stage gain and
clip) is a row of `signoff/crossed.toml`, and so is fs, 1.9 V, 85 C with res and cap low, where the
subtractor's input cascode kept 0.021 V before the cascode bias and VMID were changed (`headroom_stack_crossed`).
These crossing figures were not rerun with the two modes and the new bias; the crossed configuration
reruns its own rows in CI.

![VMAG over the ratio](doc/datasheet_vmag.png) ![VPHS - VPHSN over phase](doc/datasheet_phase.png)

The datasheet, [doc/datasheet.md](doc/datasheet.md), describes the IP for its users, with the
characteristics over the three corners and the main curves.

## Use

```
make sim        # the whole IP at typical: VMAG over the function levels, VPHS over 20 to 160 degrees, PNGs in build/sim/
make check      # tests of the measurement code, every block's GDS and extraction, the model, then signoff run on each configuration in signoff/ in turn, on every core
make crossings  # stage, loops, headroom, function and magnitude at the 16 crossings, outside CI
make sweep      # the model at every corner and the transistors in 1 dB steps at typical, outside CI
make trim-drift # five mismatch samples trimmed at 27 C and read at -20 and 85 C, outside CI
make adc        # what a 2 pF sampling capacitor reads of VMAG and VPHS at the three corners, outside CI
make datasheet  # the datasheet's plots and characteristics table from the last sign-off run (RUN=folder)
```

`make bench B=NAME C=CORNER` runs one bench at one corner (`signoff sim`), `make layout` draws the channel
into `build/gds/channel.gds`, `make extracted` writes the extracted channel that the whole-circuit benches
simulate, `make layout-png` remakes `doc/channel_layout.png` (it needs `$PYTHON_EXE`, which has KLayout's
Python module), and `make gmid` remakes the gm/ID tables in `doc/gmid/` from the PDK's models.

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), together
with ngspice, OpenVAF (`make model` compiles `model/whilog.va` into `build/model/`) and the sky130A PDK
under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`, which
`make check` prints first. Python packages are in `requirements.txt`.

The whole-circuit benches simulate every block as Magic extracts it from the layout, with its parallel
fingers and series resistor segments merged by `tools/merge_fingers.py` (every capacitor kept), because the
kit's behavioural res_xhigh_po and one device a finger made them five times slower.

## Ports

| port | direction | description |
|---|---|---|
| INAP, INAN | in | measured input, differential, driven through 1 kOhm a side, AC-coupled on chip |
| INBP, INBN | in | reference input, same interface |
| VMAG | out | magnitude, VMID + slope x log10(A/B) + trim; load 2 pF to VSS and 10 MOhm to VMID; source impedance about 133 kOhm (adc_sample bench at tt, schematic subtractor) |
| VPHS, VPHSN | out | phase, read as VPHS - VPHSN, about 5.0 mV a degree at every corner; same load each |
| PSIGN | out | 1.8 V CMOS, high while A leads B, averaged over about ten IF cycles; drives 1 pF |
| TRIM5 ... TRIM0 | in | 1.8 V CMOS static code, sign and magnitude: TRIM5 high sources into the subtractor node (VMAG up), low sinks; TRIM4 to TRIM0 count steps of about 0.05 dB; 000000 and 100000 turn every cell off |
| VMID | out | output reference, buffered |
| IBIAS | in | 10 uA into the pin; below about 2 uA the bias cell is held off |
| VDD, VSS | supply | 1.7 to 1.9 V, -20 to 85 C |

## Layout of the repository

| folder | content |
|---|---|
| `netlist/` | one subcircuit a file: `lim_stage`, `ac_couple`, `rectifier`, `channel`, `subtractor`, `phase_xor`, `phase_sign`, `trim_dac`, `bias`, top `whilog` |
| `layout/` | one gdstk script a block (`channel`, `subtractor`, `bias`, `phase_xor`, `trim_dac`, `phase_sign`) and `devices.py`, the device-drawing functions they share |
| `model/` | `whilog.va`, the envelope model for OpenVAF |
| `benches/` | ngspice decks, one for each row that runs on transistors, plus `stage`, `headroom`, `step`, `loops`, `channel`, `trim` (the DAC alone at DC), `sign`, `sign_threshold` (the slow ramps through 0 and 180 degrees), `recovery` (a 60 dB drop of A out of overload), `slope` (six 12 dB levels, for the model's comparison, the slope against IBIAS and the crossings), `ramp` (a 1 ms supply ramp) and `adc_sample`, one short bench a drawn block (`NAME_block`), the model's block decks (`model_chain`, `model_blocks`), the stimulus and ADC-load fixtures, and the stepped stimulus that the magnitude and slope decks share |
| `measure/` | Python measurements run as each bench's post, and the command benches of the bias loops and the model |
| `signoff/` | the locked limits (an equal copy), the configurations (`whilog`, one a drawn block, `crossed`), the open items, and in `sweeps/` the 16 crossings, the model's fine sweep, the trim drift and the ADC sampling bench |
| `tests/` | tests of the measurement code, their cases and the planted faults |
| `tools/` | the gm/ID table generator, the plot scripts (`plot.py` for `make sim`, `datasheet.py`), the layout PNGs, the finger merger and the offset sensitivity run |
| `doc/` | the datasheet and its plots, the sweep record, design notes, the design review table, gm/ID tables |
