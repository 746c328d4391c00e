* whilog full-wave rectifier: two unbalanced pairs with crossed inputs, small drains summed

.subckt rectifier INP INN OUT NBR VDD VSS

* pair 1, big device on INP
* k is drawn as 7. The big drains sit at VDD, 1.1 V above OUT, so DIBL lifts their share
* by about 20 % and k is near 8.4 in use (zero-input OUT of 1.67 uA at typical).
* gm/ID 23 at L=2 (0.037 uA/um big, weak inversion); offset sigma 0.49 mV
XMBIGP VDD INP SOURCE1 VSS sky130_fd_pr__nfet_01v8 w=189 l=2 nf=7 ad=54.81 as=54.81 pd=220.4 ps=220.4
XMSMALLN OUT INN SOURCE1 VSS sky130_fd_pr__nfet_01v8 w=27 l=2 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58

* pair 2, big device on INN
XMBIGN VDD INN SOURCE2 VSS sky130_fd_pr__nfet_01v8 w=189 l=2 nf=7 ad=54.81 as=54.81 pd=220.4 ps=220.4
XMSMALLP OUT INP SOURCE2 VSS sky130_fd_pr__nfet_01v8 w=27 l=2 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58

* tails, two 4 uA units a pair, each unit 18/6 like the NBR reference
* A tap in limiting passes nearly its whole tail current to OUT, so the tails set most of the channel
* offset. L=6 holds a pair's tail to 0.36 % current sigma at gm/ID 16 (V_DS,sat 0.11 V at typical).
* The NBR reference must use the same 18/6 unit: an L=2 reference sets 41 % more current here.
XMTAIL1 SOURCE1 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=6 nf=2 ad=5.22 as=10.44 pd=37.16 ps=74.32
XMTAIL2 SOURCE2 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=6 nf=2 ad=5.22 as=10.44 pd=37.16 ps=74.32

.ends rectifier
