* buffer
.subckt buffer VDD VSS ib inp inn out

* reference diode
xref1 ib ib VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 5 uA unit, 0.35 V overdrive
xref2 ib ib VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 5 uA unit

* nmos bias
xbp1 vbn ib VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 5 uA unit
xbp2 vbn ib VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 5 uA unit
xbn1 vbn vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 5 uA unit, 0.32 V overdrive
xbn2 vbn vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 5 uA unit

* degenerated sink bias
xdp vbd ib VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 5 uA unit
xdn vbd vbd sd VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ one sink unit
xrd1 sd rd1 VSS sky130_fd_pr__res_high_po w=1.41 l=53.05 $ 24 kohm in two, four times the resistor of a sink group
xrd2 rd1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=53.05

* cascode bias
* Keep these diodes long. They leave 0.4 to 0.55 V across the sinks and the top mirror,
* and a shorter diode starved the cascodes at slow_cold or fast_hot.
xcnp vcn ib VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 5 uA unit
xcn vcn vcn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ sets the sink drains near 0.45 V, 0.3 V above the sink resistors
xcpn vcp vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 5 uA unit
xcp vcp vcp scp VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=5.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sets 0.54 V across the top mirror below its resistors
xrcp1 VDD rcp1 VSS sky130_fd_pr__res_high_po w=1.41 l=53.05 $ 49 kohm in four, follows the mirror resistors
xrcp2 rcp1 rcp2 VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xrcp3 rcp2 rcp3 VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xrcp4 rcp3 scp VSS sky130_fd_pr__res_high_po w=1.41 l=53.05

* class-ab bias stacks
xrpn vabp vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 5 uA unit
xrp1 pab pab VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1/8 of xop
xrp2 vabp vabp pab pab sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of xabp
xrnp vabn ib VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 5 uA unit
xrn2 vabn vabn nab VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ copy of xabn
xrn1 nab nab VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1/8 of xon

* nmos input pair
xin1 foldp1 inn tn VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1.5 as=0.44 ad=0.44 ps=3.58 pd=3.58 $ small gate keeps the input below 9 fF
xin2 foldp2 inp tn VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1.5 as=0.44 ad=0.44 ps=3.58 pd=3.58 $ as xin1
xtn1 tn vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 5 uA unit
xtn2 tn vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 5 uA unit
xtn3 tn vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 5 uA unit

* pmos input pair
xip1 foldn1 inn tp tp sky130_fd_pr__pfet_g5v0d10v5 w=60 l=5 as=17.4 ad=17.4 ps=120.58 pd=120.58 $ well on the source, large for the offset at low codes and wide for gm over the sinks and top mirror
xip2 foldn2 inp tp tp sky130_fd_pr__pfet_g5v0d10v5 w=60 l=5 as=17.4 ad=17.4 ps=120.58 pd=120.58 $ as xip1
xtp1 tp ib VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 5 uA unit
xtp2 tp ib VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 5 uA unit
xtp3 tp ib VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 5 uA unit

* degenerated top mirror
xp1 foldp1 mir dp1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 20 uA, long for matching
xp2 foldp2 mir dp2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ as xp1
xrp1a VDD rp1 VSS sky130_fd_pr__res_high_po w=1.41 l=53.05 $ 12 kohm in four, halves the mirror gm
xrp1b rp1 dp1 VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xrp1c VDD rp1 VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xrp1d rp1 dp1 VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xrp2a VDD rp2 VSS sky130_fd_pr__res_high_po w=1.41 l=53.05 $ as xrp1a
xrp2b rp2 dp2 VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xrp2c VDD rp2 VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xrp2d rp2 dp2 VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xpc1 mir vcp foldp1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ long, for output resistance
xpc2 gp vcp foldp2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ as xpc1

* floating source
xfp na vabp mir mir sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of xabp
xfn mir vabn na VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ copy of xabn

* degenerated bottom sinks
xnc1 na vcn foldn1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ wide, saturated under the class-AB node at fast_hot
xnc2 gn vcn foldn2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ as xnc1
xsa1 foldn1 vbd sa VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 5 uA unit, large for matching
xsa2 foldn1 vbd sa VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 5 uA unit, large for matching
xsa3 foldn1 vbd sa VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 5 uA unit, large for matching
xsa4 foldn1 vbd sa VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 5 uA unit, large for matching
xsb1 foldn2 vbd sb VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 5 uA unit, large for matching
xsb2 foldn2 vbd sb VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 5 uA unit, large for matching
xsb3 foldn2 vbd sb VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 5 uA unit, large for matching
xsb4 foldn2 vbd sb VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 5 uA unit, large for matching
xrsa1 sa VSS VSS sky130_fd_pr__res_high_po w=1.41 l=53.05 $ 6 kohm in two, 0.12 V halves the sink gm and leaves room for the cascode at fast_hot
xrsa2 sa VSS VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xrsb1 sb VSS VSS sky130_fd_pr__res_high_po w=1.41 l=53.05 $ as xrsa1
xrsb2 sb VSS VSS sky130_fd_pr__res_high_po w=1.41 l=53.05

* class-ab control
xabp gn vabp gp gp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ half the branch current, 0.25 V overdrive
xabn gp vabn gn VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half the branch current, 0.2 V overdrive

* output stage
* L = 1 puts the gate of xop near the top mirror node, which removes most of the systematic offset.
xop out gp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 40 uA quiescent
xon out gn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 40 uA quiescent

* cascoded miller compensation
xccp out foldp2 sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7 $ 0.7 pF, holds the crossover of the 60 um PMOS pair
xccn out foldn2 sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7 $ as xccp
xcmp out gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF straight to the output gate, keeps the output stage compensated while a fast edge cuts off the cascodes under xccp and xccn

* Keep gn free of such a capacitor. One there slowed the NMOS gate near 0 V and
* doubled the DAC's superposition error.

cw_gp gp VSS 5f $ wire estimate
cw_gn gn VSS 5f $ wire estimate
cw_out out VSS 10f $ wire estimate
cw_inp inp VSS 1f $ wire estimate
.ends buffer
