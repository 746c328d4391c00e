# headroom_vds, attempt 3: the same move by 0.06 V

As attempt 2 with half the shift: common-mode resistors dropping 0.61 V, VCM 0.06 V lower and the VCAS
replica's drop 0.26 V.

Result, stage bench over the 16 crossings (schematic): the clip still reached 354.9 mV and the gain fell to
9.74 dB at ss, 1.7 V, 85 C with res low, outside 250 to 350 mV and 9.75 to 10.25 dB, while the small devices
would have gained at most 0.06 V, short of the 0.09 V missing. Dropped.

At 1.7 V the stack below node X is the tail's V_DS, the source's 0.15 V rise with clipped signal, the small
device's V_DS and the cascode's V_DS, 0.6 V at 0.15 V each, while X must stay above VMID - 0.29 V = 0.71 V.
The room left is under 0.1 V, so the row stays unmet with its best figure, 0.061 V at ss_cold.
