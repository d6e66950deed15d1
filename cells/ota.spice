* vi amplifiers

* rail-to-rail input folded cascode
.subckt ota_rr VDD VSS pb nb nd pc nc hc inp inn out fold

* PMOS input pair
xpt tp pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 10 uA, unit of the bias mirror
xp1 f1 inp tp tp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ large for matching, the gm of w=4 l=2
xp2 fold inn tp tp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ as xp1

* NMOS input pair
xnt tn nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 5 uA, so the loads stay out of triode at the top of the range at 4.5 V
xn1 g1 inp tn VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ carries the top of the 0 to 3.3 V range, large for matching
xn2 g2 inn tn VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ as xn1

* degenerated folding sinks and cascodes
xs1 f1 nd ds1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 10 uA, large for matching
xs2 fold nd ds2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ as xs1
xrs1a ds1 rs1 VSS sky130_fd_pr__res_high_po w=1.41 l=53.05 $ 24 kohm with xrs1b, as in ota_p
xrs1b rs1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xrs2a ds2 rs2 VSS sky130_fd_pr__res_high_po w=1.41 l=53.05 $ as xrs1a
xrs2b rs2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xc1 s1 nc f1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ short, keeps the fold pole above 100 MHz
xc2 s2 nc fold VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xc1
xh1 m1 hc s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ stacked on xc1, halves its drain-source voltage against impact ionization at code 0
xh2 out hc s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xh1

* degenerated wide-swing PMOS load
xrl1a VDD rl1 VSS sky130_fd_pr__res_high_po w=1.41 l=53.05 $ 24 kohm with xrl1b, as in ota_p
xrl1b rl1 dl1 VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xrl2a VDD rl2 VSS sky130_fd_pr__res_high_po w=1.41 l=53.05 $ as xrl1a
xrl2b rl2 dl2 VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xl1 g1 m1 dl1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ short, keeps the mirror pole of the attenuator loop high, wide for matching
xl2 g2 m1 dl2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ as xl1
xk1 m1 pc g1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 0.2 V overdrive at 5 to 10 uA
xk2 out pc g2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ as xk1
.ends ota_rr

* PMOS input folded cascode
* The sinks expect a gate from a diode with the same source resistor, so nb must come
* from such a diode.
.subckt ota_p VDD VSS pb nb pc nc hc inp inn out fold

* PMOS input pair
xpt1 tp pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 30 uA in three units of the bias mirror
xpt2 tp pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpt3 tp pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xp1a f1 inp tp tp sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ 40 by 10 um a side in two units, about 60 uS at 15 uA, large for matching
xp1b f1 inp tp tp sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 as=5.8 ad=5.8 ps=40.58 pd=40.58
xp2a fold inn tp tp sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ as xp1a
xp2b fold inn tp tp sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 as=5.8 ad=5.8 ps=40.58 pd=40.58

* degenerated folding sinks and cascodes
* Each side sinks 20 uA, so the loads carry only 5 uA and the sinks set a slew current of
* 20 uA into the compensation.
xs1a f1 nb ds1a VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 10 uA unit, large for matching
xs1b f1 nb ds1b VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2a fold nb ds2a VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ as xs1a
xs2b fold nb ds2b VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
xrs1a0 ds1a rs1a VSS sky130_fd_pr__res_high_po w=1.41 l=53.05 $ 24 kohm a unit with the next, 0.24 V cuts the sink gm 2.5 times
xrs1a1 rs1a VSS VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xrs1b0 ds1b rs1b VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xrs1b1 rs1b VSS VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xrs2a0 ds2a rs2a VSS sky130_fd_pr__res_high_po w=1.41 l=53.05 $ as xrs1a0
xrs2a1 rs2a VSS VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xrs2b0 ds2b rs2b VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xrs2b1 rs2b VSS VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xc1 s1 nc f1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ long, less impact ionization
xc2 s2 nc fold VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xc1
xh1 m1 hc s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ stacked on xc1, halves its drain-source voltage against impact ionization at code 0
xh2 out hc s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xh1

* degenerated wide-swing PMOS load
xrl1a VDD rl1 VSS sky130_fd_pr__res_high_po w=1.41 l=53.05 $ 24 kohm with xrl1b
xrl1b rl1 dl1 VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xrl2a VDD rl2 VSS sky130_fd_pr__res_high_po w=1.41 l=53.05 $ as xrl1a
xrl2b rl2 dl2 VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xl1 g1 m1 dl1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ long for matching at 5 uA
xl2 g2 m1 dl2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ as xl1
xk1 m1 pc g1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 0.2 V overdrive at 5 uA
xk2 out pc g2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ as xk1
.ends ota_p
