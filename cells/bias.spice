* bias
.subckt bias VDD VDDL VSS ib_buf ib_vi bias_ok vddl_ok

* beta multiplier core
xcore_p1 pg pg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ long L for matching at 10 uA
xcore_p2 ng pg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1:1 with xcore_p1
xcore_n1 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit device, K = 4 below
xcore_n2a pg ng src VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ four units in parallel give K = 4
xcore_n2b pg ng src VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcore_n2c pg ng src VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcore_n2d pg ng src VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrs src VSS VSS sky130_fd_pr__res_high_po w=1 l=54 $ sets 10 uA at tt

* start-up
xsu_pull1 su1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ three longest devices in series for a 1 to 2 uA pull-up
xsu_pull2 su2 VSS su1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsu_pull3 sx VSS su2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsu_sense sx ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ clears sx once the core runs
xsu_kick pg sx VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pulls the PFET gates down from the zero state

* bias outputs
xout_buf ib_buf ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of xcore_n1
xout_vi ib_vi ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of xcore_n1

* bias_ok detector
xok_p okv pg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 10 uA copy
xok_r okv VSS VSS sky130_fd_pr__res_high_po w=1 l=800 $ 2.5 V at the full bias current
xok_n1 okb okv VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ trips near half the bias current
xok_p1 okb pg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2.5 uA load, bias-starved
xok_n2 bias_ok okb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ output inverter
xok_p2 bias_ok okb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ output inverter

* vddl_ok detector
* The sense NFET with its degeneration trips near 1.09 V at every corner, because
* the PTAT drop of the bias current on the resistor cancels the fall of the NFET
* threshold with temperature. VDDL reaches it through a 3/4 divider, so VDDL
* trips near 1.45 V rising and 50 mV lower falling.
xvl_top VDDL vg VSS sky130_fd_pr__res_high_po w=0.69 l=780 $ four equal units set the ratio, about 1.3 uA from VDDL
xvl_bot1 vg vb1 VSS sky130_fd_pr__res_high_po w=0.69 l=780
xvl_bot2 vb1 vb2 VSS sky130_fd_pr__res_high_po w=0.69 l=780
xvl_bot3 vb2 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=780
xvl_n vlb vg vs VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sinks the 2.5 uA load at the trip
xvl_r1 vs vh VSS sky130_fd_pr__res_high_po w=1.41 l=120 $ length sets the temperature balance
xvl_r2 vh VSS VSS sky130_fd_pr__res_high_po w=1.41 l=50 $ hysteresis, shorted while vddl_ok is high
xvl_h vh vddl_ok VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xvl_p vlb pg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2.5 uA load
xvl_n2 vddl_ok vlb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ output inverter
xvl_p2 vddl_ok vlb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ output inverter

cw_pg pg VSS 20f $ wire estimate, gates across the macro
cw_ng ng VSS 20f $ wire estimate, gates across the macro
.ends bias
