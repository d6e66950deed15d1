* vi amplifiers

* rail-to-rail input folded cascode
.subckt ota_rr VDD VSS pb nb pc nc hc inp inn out fold

* PMOS input pair
xpt tp pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 10 uA, unit of the bias mirror
xp1 f1 inp tp tp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 0.3 V overdrive keeps the gm low
xp2 fold inn tp tp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xp1

* NMOS input pair
xnt tn nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 10 uA
xn1 g1 inp tn VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ carries the top of the 0 to 3.3 V range
xn2 g2 inn tn VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xn1

* folding sinks and cascodes
xs1 f1 nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 10 uA, long for output resistance
xs2 fold nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xs1
xc1 s1 nc f1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ short, keeps the fold pole above 100 MHz
xc2 s2 nc fold VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xc1
xh1 m1 hc s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ stacked on xc1, halves its drain-source voltage against impact ionization at code 0
xh2 out hc s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xh1

* wide-swing PMOS load
xl1 g1 m1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ low saturation voltage, out reaches VDD - 0.6 V
xl2 g2 m1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ as xl1
xk1 m1 pc g1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 0.2 V overdrive at 5 to 10 uA
xk2 out pc g2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ as xk1
.ends ota_rr

* PMOS input folded cascode
.subckt ota_p VDD VSS pb nb pc nc hc inp inn out fold

* PMOS input pair
xpt tp pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 10 uA, sets the slew current
xp1 f1 inp tp tp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 0.7 V overdrive, 12 uS for the sense loop bandwidth
xp2 fold inn tp tp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xp1

* folding sinks and cascodes
xs1 f1 nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 10 uA, long for output resistance
xs2 fold nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xs1
xc1 s1 nc f1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ long, less impact ionization
xc2 s2 nc fold VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xc1
xh1 m1 hc s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ stacked on xc1, halves its drain-source voltage against impact ionization at code 0
xh2 out hc s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xh1

* wide-swing PMOS load
xl1 g1 m1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ low saturation voltage, out reaches VDD - 0.6 V
xl2 g2 m1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ as xl1
xk1 m1 pc g1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 0.2 V overdrive at 5 uA
xk2 out pc g2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ as xk1
.ends ota_p
