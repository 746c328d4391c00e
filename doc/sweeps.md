# Sweep record

`make sweep` runs the model bench at the three corners and then the fine sweep: the model against the
transistors' magnitude levels in 1 dB steps from 100 uV to 100 mV at typical, with 32 IF cycles a level
(`signoff/sweeps/fine.toml`). Neither runs in CI. The figures below are from one `make sweep` in the
work tree at commit 0ff3b9c, with the channel extracted from its layout and the model's parameters from
the schematic blocks.

## Model at the three corners

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model slope, mV/decade | 170.93 | 169.31 | 173.60 |
| transistors' slope, 18-cycle levels, mV/decade | 172.03 | 169.44 | 175.81 |
| slope error, % (at most 3) | 0.63 | 0.07 | 1.26 |
| largest level difference after the offset, dB | 0.32 | 0.15 | 0.50 |
| model range with the noise floor, dB | 79 | 78 | 78 |
| noise at the taps, input-referred, uV rms | 13.5 | 12.0 | 15.6 |

The model's parameters at the three corners:

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| stage gains 1 to 8 in the chain, dB | 10.01, 9.78, 9.97, 9.89, 9.97, 9.89, 9.97, 9.89 | 10.17, 9.86, 10.05, 9.97, 10.05, 9.97, 10.04, 9.94 | 9.82, 9.64, 9.85, 9.76, 9.85, 9.76, 9.85, 9.78 |
| input and interstage couplings, dB | -1.39, -0.27, -0.23, -0.23 | -1.27, -0.19, -0.17, -0.17 | -1.53, -0.38, -0.31, -0.31 |
| clip, stage 1, 2 and 3 to 8, mV | 299, 298, 299 | 269, 268, 267 | 340, 340, 342 |
| rectifier zero-input, tail and full-scale current, uA | 1.70, 8.10, 7.67 | 1.49, 7.29, 6.87 | 1.99, 9.20, 8.73 |
| rectifier slope voltage, mV (fit error, % of swing) | 42.1 (0.14) | 36.7 (0.17) | 49.4 (0.16) |
| R_out and filter resistance, kOhm | 14.34, 119.8 | 15.92, 132.5 | 12.69, 106.4 |

## Fine sweep at typical

The transistors' levels ran in 1 dB steps from 100 uV to 100 mV with B at 3 mV, 61 levels of 32 IF
cycles each (about 25 minutes of one ngspice run), and each was refused unless its last two quarters
agreed within 0.05 dB.

| figure | value |
|---|---|
| transistors' slope, mV/decade | 172.17 |
| model slope, mV/decade | 170.93 |
| slope error, % (at most 3) | 0.72 |
| transistors' log conformance over the 60 dB, dB | 0.28 |
| largest level difference after the offset, dB (at most 1) | 0.33 |

The model reads slightly low at the top of the range (-0.33 dB at 100 mV, -0.28 dB at 79 mV) and
slightly high near 250 uV (+0.23 dB), so its slope is 0.7 % under the transistors'. The cause of
the difference at the top was not looked into. The 1 dB steps show the transistors' log ripple at 0.28 dB,
against 0.25 dB read from the 6 dB steps of the model bench's own run, so the 6 dB levels of the
ratio_range row do not hide a larger ripple between them.

## Offset trim over temperature

`make trim-drift` runs the offset bench's own trim search on five mismatch samples at typical
(`signoff/sweeps/trim_drift.toml`, `measure/trim_drift.py`): each sample is read untrimmed and trimmed at
27 C, and then, in the same ngspice run and with the same code, read again at -20 C and at 85 C with the
untrimmed bench's three levels. The rows allow +/-0.15 dB at each end. The figures below are from
`make trim-drift` in the work tree at commit 80ff266 with the offset bench's trim pins given 20 pF (the
state of the next commit), extracted channel with the other blocks as schematics, all five samples read (about 9 CPU-minutes a sample).

| sample | untrimmed at 27 C, dB | code | trimmed at 27 C, dB | at -20 C, dB | at 85 C, dB |
|---|---|---|---|---|---|
| 1 | -0.142 | +3 | +0.013 | -0.015 | +0.055 |
| 2 | -0.343 | +7 | +0.021 | -0.021 | +0.080 |
| 3 | -0.043 | +1 | +0.006 | -0.026 | +0.051 |
| 4 | -0.106 | +2 | +0.000 | -0.037 | +0.053 |
| 5 | +0.042 | -1 | -0.009 | -0.018 | +0.011 |

Both rows are met. Against its 27 C reading the trimmed offset moves by -0.01 to -0.04 dB at -20 C and
by +0.02 to +0.06 dB at 85 C, with the same sign in every sample, codes -1 to +7.


## Sign thresholds at the skews

The sign block's thresholds at the sf and fs skews, run once outside CI on the threshold deck
(`signoff sim signoff/sweeps/sign_skews.toml sign_threshold`, every block extracted, the symmetric
comparators and without the 100 fF on the stage 8 lines), beside the same deck at tt with its five mismatch
samples. The rows allow +/-3 degrees; the plan aims at +/-1.5 with mismatch.

| run | zero_deg, degrees | half_deg, degrees |
|---|---|---|
| sf, 1.7 V, -20 C, res and cap high | +0.246 | -0.253 |
| fs, 1.9 V, 85 C, res and cap low | +0.215 | -0.618 |
| tt | +0.230 | -0.269 |
| tt, five mismatch samples | -0.10 to +0.90 | -2.27 to -0.27 |
| tt, five mismatch samples, retuned channel (clean-clone run of 4b58e6a) | -0.10 to +1.23 | -2.60 to -0.27 |

Before the comparators were made symmetric, sign_half_deg read -2.92 degrees at sf and -1.92 at ss_cold.

With mismatch the 180 degree threshold misses the +/-1.5 degree aim (-2.27 degrees in sample 3): the small output mirrors of the comparators match to about 19 % sigma. Longer mirrors (PMOS 2/1.5, NMOS 0.5/2) read -0.93 to +0.73 degrees in a trial that is not in this commit, and
comparators sized by Pelgrom's rule (pair 8/0.6, mirrors 2/1.5 and 1/1.5) -0.935 to +0.065 degrees in
another (`signoff sim signoff/whilog.toml sign_threshold --corner tt --samples 5`), not in this commit either.

## Phase reading at the sf skew

The phase bench at sf, 1.7 V, -20 C, res and cap high, run once outside CI
(`signoff sim signoff/sweeps/sign_skews.toml phase --corner sf`, every block extracted, 100 fF on each
stage 8 line), on the channel with the retuned feedforward capacitors and stage 2's pair at 204 um, beside
the three corners of the same bench (`signoff sim signoff/whilog.toml phase --corner C`) on the same tree.

| corner | phase_unequal, degrees | phase_linearity, degrees | phase_ripple, degrees | phase_scale, mV/degree |
|---|---|---|---|---|
| tt | -0.408 | 0.0689 | 0.428 | 4.9956 |
| ss_cold | -1.725 | 0.0855 | 0.252 | 4.9628 |
| ff_hot | -1.305 | 0.0558 | 0.741 | 5.0462 |
| sf, 1.7 V, -20 C, res and cap high | +1.715 | 0.0865 | 0.241 | 4.9111 |

Before the retune, phase_unequal read 2.98 degrees at sf and 2.94 at ss_cold against the row's 3.
