* whilog offset trim DAC: sign and magnitude current at X from 31 NBR unit cells

.subckt trim_dac X TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NBR VCAS VDD VSS

* VCAS is not used. On the sum cascodes' gate (1.36 to 1.48 V) these cascodes would hold the bus
* at 0.94 V (tt) and leave saturation for X below about 1 V, so they take NBR on lvt devices.

* sign inverter
XMSIGNP SIGNB TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSIGNN SIGNB TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cascode gates: NBR to the side that TRIM5 selects, VSS to the other
XMGSINKON GSINK SIGNB NBR VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMGSINKOFF GSINK TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMGSRCON GSOURCE TRIM5 NBR VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMGSRCOFF GSOURCE SIGNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bus cascodes, to X (sink) or to the mirror (source)
* lvt at about 10 nA/um at full scale, so that with NBR on the gate the bus sits at 0.21 to
* 0.39 V: the cells keep 0.2 V of V_DS and the cascode 0.25 V or more with X at 0.65 V
XMCSINK X GSINK BUS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=1 ad=29 as=29 pd=200.6 ps=200.6
XMCSOURCE MIRROR_IN GSOURCE BUS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=1 ad=29 as=29 pd=200.6 ps=200.6

* reversing mirror, cascoded, cascode gates I*R (0.12 V at full scale) below the main gates
* pfet_01v8 rather than lvt: an lvt output with its gate at VDD let 11 nA into X at ff_hot
* with TRIM at 000000. W/L 30 keeps the mains near weak inversion, V_SD 0.14 to 0.16 V at full
* scale, so X reaches 1.35 V at 1.7 V. 47 um^2 a main: the gates start at VDD (mirror off) and
* slew down at the cells' own current, 1.6 pF in about 10 us at one LSB (750 um^2 took over
* 100 us at three). Mirror gain sigma about 3 % by the kit's 5.86 mV um in weak inversion,
* 0.1 LSB at a typical code of 3, 1 LSB only at full scale.
XMPIN PIN PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=37.5 l=1.25 nf=1 ad=10.875 as=10.875 pd=75.58 ps=75.58
XMQIN PGATE MIRROR_IN PIN VDD sky130_fd_pr__pfet_01v8 w=37.5 l=0.5 nf=1 ad=10.875 as=10.875 pd=75.58 ps=75.58
XRMIRROR PGATE MIRROR_IN VSS sky130_fd_pr__res_high_po w=0.35 l=128
XMPOUT POUT PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=37.5 l=1.25 nf=1 ad=10.875 as=10.875 pd=75.58 ps=75.58
XMQOUT X MIRROR_IN POUT VDD sky130_fd_pr__pfet_01v8 w=37.5 l=0.5 nf=1 ad=10.875 as=10.875 pd=75.58 ps=75.58
* mirror held off while sinking
XMPOFF PGATE TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit switches, bit k's cells to the bus
* about 5 kOhm on, 2 to 3.3 mV at 16 cells; L = 1 um for little leakage at magnitude 0
XMS4 BUS TRIM4 B4 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 BUS TRIM3 B3 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 BUS TRIM2 B2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1 BUS TRIM1 B1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS0 BUS TRIM0 B0 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit cells, gates on NBR at the NBR unit's density, one 128th of its current (31 nA at tt)
* Each cell is a stack of four 2.19/20 devices, each its own instance for its own mismatch draw.
* The kit's nfet_01v8 bins end at L = 20 um. Against the 18/6 unit a single 0.47/20 device moved
* by 23 % between ss_cold and ff_hot and this stack moves by 5 %. Eight 3.34/16 devices moved by
* 1.3 %, but the function bench took 1.8 times its CPU time without the DAC (this stack: 1.3).
* The 1 to 3 um wide bin carries about 15 % less current a square than the unit, hence W/L 2.19/80
* (3.5/128) rather than 3/128.
* bit 4, 16 cells
XU4_0_0 B4 NBR C4_0_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_0_1 C4_0_1 NBR C4_0_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_0_2 C4_0_2 NBR C4_0_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_0_3 C4_0_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_1_0 B4 NBR C4_1_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_1_1 C4_1_1 NBR C4_1_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_1_2 C4_1_2 NBR C4_1_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_1_3 C4_1_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_2_0 B4 NBR C4_2_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_2_1 C4_2_1 NBR C4_2_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_2_2 C4_2_2 NBR C4_2_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_2_3 C4_2_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_3_0 B4 NBR C4_3_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_3_1 C4_3_1 NBR C4_3_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_3_2 C4_3_2 NBR C4_3_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_3_3 C4_3_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_4_0 B4 NBR C4_4_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_4_1 C4_4_1 NBR C4_4_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_4_2 C4_4_2 NBR C4_4_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_4_3 C4_4_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_5_0 B4 NBR C4_5_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_5_1 C4_5_1 NBR C4_5_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_5_2 C4_5_2 NBR C4_5_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_5_3 C4_5_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_6_0 B4 NBR C4_6_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_6_1 C4_6_1 NBR C4_6_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_6_2 C4_6_2 NBR C4_6_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_6_3 C4_6_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_7_0 B4 NBR C4_7_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_7_1 C4_7_1 NBR C4_7_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_7_2 C4_7_2 NBR C4_7_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_7_3 C4_7_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_8_0 B4 NBR C4_8_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_8_1 C4_8_1 NBR C4_8_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_8_2 C4_8_2 NBR C4_8_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_8_3 C4_8_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_9_0 B4 NBR C4_9_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_9_1 C4_9_1 NBR C4_9_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_9_2 C4_9_2 NBR C4_9_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_9_3 C4_9_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_10_0 B4 NBR C4_10_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_10_1 C4_10_1 NBR C4_10_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_10_2 C4_10_2 NBR C4_10_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_10_3 C4_10_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_11_0 B4 NBR C4_11_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_11_1 C4_11_1 NBR C4_11_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_11_2 C4_11_2 NBR C4_11_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_11_3 C4_11_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_12_0 B4 NBR C4_12_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_12_1 C4_12_1 NBR C4_12_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_12_2 C4_12_2 NBR C4_12_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_12_3 C4_12_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_13_0 B4 NBR C4_13_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_13_1 C4_13_1 NBR C4_13_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_13_2 C4_13_2 NBR C4_13_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_13_3 C4_13_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_14_0 B4 NBR C4_14_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_14_1 C4_14_1 NBR C4_14_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_14_2 C4_14_2 NBR C4_14_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_14_3 C4_14_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_15_0 B4 NBR C4_15_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_15_1 C4_15_1 NBR C4_15_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_15_2 C4_15_2 NBR C4_15_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU4_15_3 C4_15_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
* bit 3, 8 cells
XU3_0_0 B3 NBR C3_0_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_0_1 C3_0_1 NBR C3_0_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_0_2 C3_0_2 NBR C3_0_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_0_3 C3_0_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_1_0 B3 NBR C3_1_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_1_1 C3_1_1 NBR C3_1_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_1_2 C3_1_2 NBR C3_1_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_1_3 C3_1_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_2_0 B3 NBR C3_2_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_2_1 C3_2_1 NBR C3_2_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_2_2 C3_2_2 NBR C3_2_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_2_3 C3_2_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_3_0 B3 NBR C3_3_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_3_1 C3_3_1 NBR C3_3_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_3_2 C3_3_2 NBR C3_3_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_3_3 C3_3_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_4_0 B3 NBR C3_4_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_4_1 C3_4_1 NBR C3_4_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_4_2 C3_4_2 NBR C3_4_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_4_3 C3_4_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_5_0 B3 NBR C3_5_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_5_1 C3_5_1 NBR C3_5_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_5_2 C3_5_2 NBR C3_5_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_5_3 C3_5_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_6_0 B3 NBR C3_6_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_6_1 C3_6_1 NBR C3_6_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_6_2 C3_6_2 NBR C3_6_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_6_3 C3_6_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_7_0 B3 NBR C3_7_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_7_1 C3_7_1 NBR C3_7_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_7_2 C3_7_2 NBR C3_7_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU3_7_3 C3_7_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
* bit 2, 4 cells
XU2_0_0 B2 NBR C2_0_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU2_0_1 C2_0_1 NBR C2_0_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU2_0_2 C2_0_2 NBR C2_0_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU2_0_3 C2_0_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU2_1_0 B2 NBR C2_1_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU2_1_1 C2_1_1 NBR C2_1_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU2_1_2 C2_1_2 NBR C2_1_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU2_1_3 C2_1_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU2_2_0 B2 NBR C2_2_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU2_2_1 C2_2_1 NBR C2_2_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU2_2_2 C2_2_2 NBR C2_2_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU2_2_3 C2_2_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU2_3_0 B2 NBR C2_3_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU2_3_1 C2_3_1 NBR C2_3_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU2_3_2 C2_3_2 NBR C2_3_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU2_3_3 C2_3_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
* bit 1, 2 cells
XU1_0_0 B1 NBR C1_0_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU1_0_1 C1_0_1 NBR C1_0_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU1_0_2 C1_0_2 NBR C1_0_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU1_0_3 C1_0_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU1_1_0 B1 NBR C1_1_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU1_1_1 C1_1_1 NBR C1_1_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU1_1_2 C1_1_2 NBR C1_1_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU1_1_3 C1_1_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
* bit 0, 1 cell
XU0_0_0 B0 NBR C0_0_1 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU0_0_1 C0_0_1 NBR C0_0_2 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU0_0_2 C0_0_2 NBR C0_0_3 VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96
XU0_0_3 C0_0_3 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.19 l=20 nf=1 ad=0.6351 as=0.6351 pd=4.96 ps=4.96

.ends trim_dac
