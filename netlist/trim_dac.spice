* whilog offset trim DAC: sign and magnitude current into or out of X from NBR unit cells

.subckt trim_dac X TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NBR VCAS VDD VSS

* sign: TRIM5 high sources into X through the PMOS mirror, low sinks from X
XMSIGNP SIGNB TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSIGNN SIGNB TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cascode gates: NBR to the side in use, VSS to the other
XMGSINKON GSINK SIGNB NBR VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMGSINKOFF GSINK TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMGSRCON GSOURCE TRIM5 NBR VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMGSRCOFF GSOURCE SIGNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* shared cascodes from the cell bus
XMCSINK X GSINK BUS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=1 ad=29 as=29 pd=200.6 ps=200.6
XMCSOURCE MIRROR_IN GSOURCE BUS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=1 ad=29 as=29 pd=200.6 ps=200.6

* reversing mirror, cascode gate I*R below the main gates
XMPIN PIN PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=150 l=5 nf=1 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMQIN PGATE MIRROR_IN PIN VDD sky130_fd_pr__pfet_01v8_lvt w=150 l=2 nf=1 ad=43.5 as=43.5 pd=300.6 ps=300.6
XRMIRROR PGATE MIRROR_IN VSS sky130_fd_pr__res_high_po w=0.35 l=128
XMPOUT POUT PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=150 l=5 nf=1 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMQOUT X MIRROR_IN POUT VDD sky130_fd_pr__pfet_01v8_lvt w=150 l=2 nf=1 ad=43.5 as=43.5 pd=300.6 ps=300.6

* bit switches
XMS4 BUS TRIM4 B4 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 BUS TRIM3 B3 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 BUS TRIM2 B2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1 BUS TRIM1 B1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS0 BUS TRIM0 B0 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit cells
XU4_0_0 B4 NBR C4_0_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_0_1 C4_0_1 NBR C4_0_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_0_2 C4_0_2 NBR C4_0_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_0_3 C4_0_3 NBR C4_0_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_0_4 C4_0_4 NBR C4_0_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_0_5 C4_0_5 NBR C4_0_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_0_6 C4_0_6 NBR C4_0_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_0_7 C4_0_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_1_0 B4 NBR C4_1_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_1_1 C4_1_1 NBR C4_1_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_1_2 C4_1_2 NBR C4_1_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_1_3 C4_1_3 NBR C4_1_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_1_4 C4_1_4 NBR C4_1_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_1_5 C4_1_5 NBR C4_1_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_1_6 C4_1_6 NBR C4_1_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_1_7 C4_1_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_2_0 B4 NBR C4_2_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_2_1 C4_2_1 NBR C4_2_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_2_2 C4_2_2 NBR C4_2_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_2_3 C4_2_3 NBR C4_2_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_2_4 C4_2_4 NBR C4_2_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_2_5 C4_2_5 NBR C4_2_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_2_6 C4_2_6 NBR C4_2_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_2_7 C4_2_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_3_0 B4 NBR C4_3_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_3_1 C4_3_1 NBR C4_3_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_3_2 C4_3_2 NBR C4_3_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_3_3 C4_3_3 NBR C4_3_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_3_4 C4_3_4 NBR C4_3_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_3_5 C4_3_5 NBR C4_3_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_3_6 C4_3_6 NBR C4_3_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_3_7 C4_3_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_4_0 B4 NBR C4_4_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_4_1 C4_4_1 NBR C4_4_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_4_2 C4_4_2 NBR C4_4_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_4_3 C4_4_3 NBR C4_4_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_4_4 C4_4_4 NBR C4_4_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_4_5 C4_4_5 NBR C4_4_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_4_6 C4_4_6 NBR C4_4_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_4_7 C4_4_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_5_0 B4 NBR C4_5_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_5_1 C4_5_1 NBR C4_5_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_5_2 C4_5_2 NBR C4_5_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_5_3 C4_5_3 NBR C4_5_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_5_4 C4_5_4 NBR C4_5_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_5_5 C4_5_5 NBR C4_5_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_5_6 C4_5_6 NBR C4_5_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_5_7 C4_5_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_6_0 B4 NBR C4_6_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_6_1 C4_6_1 NBR C4_6_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_6_2 C4_6_2 NBR C4_6_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_6_3 C4_6_3 NBR C4_6_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_6_4 C4_6_4 NBR C4_6_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_6_5 C4_6_5 NBR C4_6_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_6_6 C4_6_6 NBR C4_6_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_6_7 C4_6_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_7_0 B4 NBR C4_7_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_7_1 C4_7_1 NBR C4_7_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_7_2 C4_7_2 NBR C4_7_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_7_3 C4_7_3 NBR C4_7_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_7_4 C4_7_4 NBR C4_7_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_7_5 C4_7_5 NBR C4_7_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_7_6 C4_7_6 NBR C4_7_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_7_7 C4_7_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_8_0 B4 NBR C4_8_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_8_1 C4_8_1 NBR C4_8_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_8_2 C4_8_2 NBR C4_8_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_8_3 C4_8_3 NBR C4_8_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_8_4 C4_8_4 NBR C4_8_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_8_5 C4_8_5 NBR C4_8_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_8_6 C4_8_6 NBR C4_8_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_8_7 C4_8_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_9_0 B4 NBR C4_9_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_9_1 C4_9_1 NBR C4_9_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_9_2 C4_9_2 NBR C4_9_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_9_3 C4_9_3 NBR C4_9_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_9_4 C4_9_4 NBR C4_9_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_9_5 C4_9_5 NBR C4_9_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_9_6 C4_9_6 NBR C4_9_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_9_7 C4_9_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_10_0 B4 NBR C4_10_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_10_1 C4_10_1 NBR C4_10_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_10_2 C4_10_2 NBR C4_10_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_10_3 C4_10_3 NBR C4_10_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_10_4 C4_10_4 NBR C4_10_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_10_5 C4_10_5 NBR C4_10_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_10_6 C4_10_6 NBR C4_10_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_10_7 C4_10_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_11_0 B4 NBR C4_11_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_11_1 C4_11_1 NBR C4_11_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_11_2 C4_11_2 NBR C4_11_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_11_3 C4_11_3 NBR C4_11_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_11_4 C4_11_4 NBR C4_11_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_11_5 C4_11_5 NBR C4_11_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_11_6 C4_11_6 NBR C4_11_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_11_7 C4_11_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_12_0 B4 NBR C4_12_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_12_1 C4_12_1 NBR C4_12_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_12_2 C4_12_2 NBR C4_12_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_12_3 C4_12_3 NBR C4_12_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_12_4 C4_12_4 NBR C4_12_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_12_5 C4_12_5 NBR C4_12_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_12_6 C4_12_6 NBR C4_12_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_12_7 C4_12_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_13_0 B4 NBR C4_13_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_13_1 C4_13_1 NBR C4_13_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_13_2 C4_13_2 NBR C4_13_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_13_3 C4_13_3 NBR C4_13_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_13_4 C4_13_4 NBR C4_13_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_13_5 C4_13_5 NBR C4_13_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_13_6 C4_13_6 NBR C4_13_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_13_7 C4_13_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_14_0 B4 NBR C4_14_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_14_1 C4_14_1 NBR C4_14_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_14_2 C4_14_2 NBR C4_14_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_14_3 C4_14_3 NBR C4_14_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_14_4 C4_14_4 NBR C4_14_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_14_5 C4_14_5 NBR C4_14_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_14_6 C4_14_6 NBR C4_14_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_14_7 C4_14_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_15_0 B4 NBR C4_15_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_15_1 C4_15_1 NBR C4_15_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_15_2 C4_15_2 NBR C4_15_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_15_3 C4_15_3 NBR C4_15_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_15_4 C4_15_4 NBR C4_15_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_15_5 C4_15_5 NBR C4_15_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_15_6 C4_15_6 NBR C4_15_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU4_15_7 C4_15_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_0_0 B3 NBR C3_0_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_0_1 C3_0_1 NBR C3_0_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_0_2 C3_0_2 NBR C3_0_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_0_3 C3_0_3 NBR C3_0_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_0_4 C3_0_4 NBR C3_0_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_0_5 C3_0_5 NBR C3_0_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_0_6 C3_0_6 NBR C3_0_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_0_7 C3_0_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_1_0 B3 NBR C3_1_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_1_1 C3_1_1 NBR C3_1_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_1_2 C3_1_2 NBR C3_1_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_1_3 C3_1_3 NBR C3_1_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_1_4 C3_1_4 NBR C3_1_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_1_5 C3_1_5 NBR C3_1_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_1_6 C3_1_6 NBR C3_1_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_1_7 C3_1_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_2_0 B3 NBR C3_2_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_2_1 C3_2_1 NBR C3_2_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_2_2 C3_2_2 NBR C3_2_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_2_3 C3_2_3 NBR C3_2_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_2_4 C3_2_4 NBR C3_2_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_2_5 C3_2_5 NBR C3_2_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_2_6 C3_2_6 NBR C3_2_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_2_7 C3_2_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_3_0 B3 NBR C3_3_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_3_1 C3_3_1 NBR C3_3_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_3_2 C3_3_2 NBR C3_3_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_3_3 C3_3_3 NBR C3_3_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_3_4 C3_3_4 NBR C3_3_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_3_5 C3_3_5 NBR C3_3_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_3_6 C3_3_6 NBR C3_3_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_3_7 C3_3_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_4_0 B3 NBR C3_4_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_4_1 C3_4_1 NBR C3_4_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_4_2 C3_4_2 NBR C3_4_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_4_3 C3_4_3 NBR C3_4_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_4_4 C3_4_4 NBR C3_4_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_4_5 C3_4_5 NBR C3_4_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_4_6 C3_4_6 NBR C3_4_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_4_7 C3_4_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_5_0 B3 NBR C3_5_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_5_1 C3_5_1 NBR C3_5_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_5_2 C3_5_2 NBR C3_5_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_5_3 C3_5_3 NBR C3_5_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_5_4 C3_5_4 NBR C3_5_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_5_5 C3_5_5 NBR C3_5_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_5_6 C3_5_6 NBR C3_5_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_5_7 C3_5_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_6_0 B3 NBR C3_6_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_6_1 C3_6_1 NBR C3_6_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_6_2 C3_6_2 NBR C3_6_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_6_3 C3_6_3 NBR C3_6_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_6_4 C3_6_4 NBR C3_6_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_6_5 C3_6_5 NBR C3_6_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_6_6 C3_6_6 NBR C3_6_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_6_7 C3_6_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_7_0 B3 NBR C3_7_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_7_1 C3_7_1 NBR C3_7_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_7_2 C3_7_2 NBR C3_7_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_7_3 C3_7_3 NBR C3_7_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_7_4 C3_7_4 NBR C3_7_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_7_5 C3_7_5 NBR C3_7_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_7_6 C3_7_6 NBR C3_7_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU3_7_7 C3_7_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_0_0 B2 NBR C2_0_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_0_1 C2_0_1 NBR C2_0_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_0_2 C2_0_2 NBR C2_0_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_0_3 C2_0_3 NBR C2_0_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_0_4 C2_0_4 NBR C2_0_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_0_5 C2_0_5 NBR C2_0_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_0_6 C2_0_6 NBR C2_0_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_0_7 C2_0_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_1_0 B2 NBR C2_1_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_1_1 C2_1_1 NBR C2_1_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_1_2 C2_1_2 NBR C2_1_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_1_3 C2_1_3 NBR C2_1_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_1_4 C2_1_4 NBR C2_1_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_1_5 C2_1_5 NBR C2_1_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_1_6 C2_1_6 NBR C2_1_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_1_7 C2_1_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_2_0 B2 NBR C2_2_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_2_1 C2_2_1 NBR C2_2_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_2_2 C2_2_2 NBR C2_2_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_2_3 C2_2_3 NBR C2_2_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_2_4 C2_2_4 NBR C2_2_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_2_5 C2_2_5 NBR C2_2_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_2_6 C2_2_6 NBR C2_2_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_2_7 C2_2_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_3_0 B2 NBR C2_3_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_3_1 C2_3_1 NBR C2_3_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_3_2 C2_3_2 NBR C2_3_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_3_3 C2_3_3 NBR C2_3_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_3_4 C2_3_4 NBR C2_3_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_3_5 C2_3_5 NBR C2_3_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_3_6 C2_3_6 NBR C2_3_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU2_3_7 C2_3_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU1_0_0 B1 NBR C1_0_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU1_0_1 C1_0_1 NBR C1_0_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU1_0_2 C1_0_2 NBR C1_0_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU1_0_3 C1_0_3 NBR C1_0_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU1_0_4 C1_0_4 NBR C1_0_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU1_0_5 C1_0_5 NBR C1_0_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU1_0_6 C1_0_6 NBR C1_0_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU1_0_7 C1_0_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU1_1_0 B1 NBR C1_1_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU1_1_1 C1_1_1 NBR C1_1_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU1_1_2 C1_1_2 NBR C1_1_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU1_1_3 C1_1_3 NBR C1_1_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU1_1_4 C1_1_4 NBR C1_1_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU1_1_5 C1_1_5 NBR C1_1_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU1_1_6 C1_1_6 NBR C1_1_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU1_1_7 C1_1_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU0_0_0 B0 NBR C0_0_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU0_0_1 C0_0_1 NBR C0_0_2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU0_0_2 C0_0_2 NBR C0_0_3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU0_0_3 C0_0_3 NBR C0_0_4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU0_0_4 C0_0_4 NBR C0_0_5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU0_0_5 C0_0_5 NBR C0_0_6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU0_0_6 C0_0_6 NBR C0_0_7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XU0_0_7 C0_0_7 NBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=16 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18

.ends trim_dac
