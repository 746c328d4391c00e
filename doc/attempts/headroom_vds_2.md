# headroom_vds, attempt 2: move the rectifier sources down by 0.12 V

The stage outputs, VCM and vcm_ref were set 0.12 V lower (each stage's common-mode resistor dropping 0.67 V
instead of 0.55 V), and the VCAS replica's drop raised from 0.2 to 0.32 V, so that the sum node stays where
it is while the rectifier sources move down.

Result, stage bench over the 16 crossings (`signoff sim signoff/sweeps/crossings.toml stage`, schematic): at
ss, 1.7 V, 85 C with res low VCM fell to 0.70 V, the stage tails to 0.10 V of V_DS, the gain rose to 10.32 dB
and the clip to 375 mV. The stage common mode's I x R drop grows with temperature faster than V_GS falls at
ss and 85 C. Dropped.
