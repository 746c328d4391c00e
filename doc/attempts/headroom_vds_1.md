# headroom_vds, attempt 1: count a switching device only while it conducts

The rectifier small devices reached -0.024 V of V_DS at ss_cold in the sign-off run at 6ea9dd3. In a
schematic run at ss_cold with their drain currents saved, the small devices of taps 5, 7 and 8 reach -0.006
to -0.007 V while they carry 0.06 to 0.07 nA, against 0.8 to 3 uA at 100 uV. The figure now counts a switching
device only while it carries at least 10 % of its bias, judged from its gate against its partner's with the
pair's gm/ID.

Result: 0.061 V at ss_cold on the small devices of taps 0 and 2 with A at 100 mV (`.ci/run` at 023eacc,
extracted channel), and 0.030 to 0.107 V over the 16 crossings (`signoff sim signoff/sweeps/crossings.toml
headroom`). Unmet.
