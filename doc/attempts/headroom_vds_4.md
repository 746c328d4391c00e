# headroom_vds, attempt 4: VMID following VCM

The three earlier attempts held the rectifier sources where they were and moved the stage common mode.
This one moves the top of the stack instead. VMID was VDD/2 + 0.15 V, so X's floor (VMID - 0.29 V) rose by
only half of any rise of VDD, while the rectifier sources and the sum nodes ride on VCM = VDD - 0.7 V and
rise one for one. VMID is now VDD - 0.69 V (one NBR unit through 168 kOhm), so the whole stack below X
keeps the same room at every supply.

Result, headroom bench (`signoff sim`, extracted channel, schematic bias, subtractor, XOR, sign block and
trim DAC):

| corner | small devices before | after | every other stacked device before | after |
|---|---|---|---|---|
| ss_cold (1.7 V) | 0.059 V | 0.058 V | not run (VMID is unchanged at 1.7 V) | 0.167 V |
| ff_hot (1.9 V) | 0.107 V | 0.106 V | 0.113 V (channel B's sum cascode) | 0.172 V |
| ss, 1.9 V, -20 C, low | 0.063 V | 0.063 V | 0.108 V (channel B's sum cascode) | 0.168 V |
| fs, 1.9 V, 85 C, low | 0.111 V | 0.111 V | 0.140 V (channel B's sum cascode) | 0.169 V |

The sum cascodes gained 0.06 V at 1.9 V, which mends the stack row there, but the small devices did not
move: their V_DS is the sum node less the source, and VCAS sets the sum node from a replica of the source,
so both ride on VCM whatever X does. The worst corner for the small devices is the cold one at 1.7 V, not
the fast, hot, 1.9 V one: at ss_cold X's floor is 0.726 V and the sources rise to about 0.49 V with clipped
signal, which leaves 0.24 V for the small device and the sum cascode together, against the 0.30 V that two
devices at 0.15 V need. VCAS could only move V_DS from one to the other. The row stays unmet with its best
figure, 0.058 V at ss_cold, and every specification row holds there.
