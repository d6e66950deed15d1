* controller co-simulation
.subckt ctrl VDDL VSS RST_N VOK SCLK CS_N MOSI code0 code1 code2 code3 code4 code5 code6
+ code7 code8 code9 dac_rst en dir armed short

* sample the pins
abridge_in [RST_N VOK SCLK CS_N MOSI] [rst_d vok_d sclk_d csn_d mosi_d] ctrl_in
.model ctrl_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* Run the 20 MHz clock as an event-driven oscillator, because a clock edge on
* an analog pin costs the whole driver about 75 solver steps per cycle.
vclk_rate clk_rate VSS 0
aclk clk_rate clk_d ctrl_clock
.model ctrl_clock d_osc cntl_array=[-1 1] freq_array=[20e6 20e6] duty_cycle=0.5 init_phase=180
+ rise_delay=10p fall_delay=10p

actrl [clk_d rst_d vok_d sclk_d csn_d mosi_d]
+ [q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 qrst qen qdir qarm qshort] ctrl_model
* Run the routed netlist of the stock flow (make gate) with functional cell models
.model ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/gate/ctrl_cosim.vvp"]

* Delay the outputs by a sky130_fd_sc_hd flop's clock-to-output time. An output
* that moved on the clock edge itself let a rejected analog step fall back
* behind the edge, which Icarus cannot follow.
adelay9 q9 d9 ctrl_delay
adelay8 q8 d8 ctrl_delay
adelay7 q7 d7 ctrl_delay
adelay6 q6 d6 ctrl_delay
adelay5 q5 d5 ctrl_delay
adelay4 q4 d4 ctrl_delay
adelay3 q3 d3 ctrl_delay
adelay2 q2 d2 ctrl_delay
adelay1 q1 d1 ctrl_delay
adelay0 q0 d0 ctrl_delay
adelayrst qrst drst ctrl_delay
adelayen qen den ctrl_delay
adelaydir qdir ddir ctrl_delay
adelayarm qarm darm ctrl_delay
adelayshort qshort dshort ctrl_delay
.model ctrl_delay d_buffer rise_delay=0.35n fall_delay=0.35n

abridge_out [d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drst den ddir darm dshort]
+ [a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 arst aen adir aarm ashort] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high=1.8 t_rise=0.1n t_fall=0.1n

* output stage on VDDL, so outputs collapse with the logic supply
xo9 VDDL VSS a9 code9 ctrl_buf
xo8 VDDL VSS a8 code8 ctrl_buf
xo7 VDDL VSS a7 code7 ctrl_buf
xo6 VDDL VSS a6 code6 ctrl_buf
xo5 VDDL VSS a5 code5 ctrl_buf
xo4 VDDL VSS a4 code4 ctrl_buf
xo3 VDDL VSS a3 code3 ctrl_buf
xo2 VDDL VSS a2 code2 ctrl_buf
xo1 VDDL VSS a1 code1 ctrl_buf
xo0 VDDL VSS a0 code0 ctrl_buf
xorst VDDL VSS arst dac_rst ctrl_buf
xoen VDDL VSS aen en ctrl_buf
xodir VDDL VSS adir dir ctrl_buf
xoarm VDDL VSS aarm armed ctrl_buf
xoshort VDDL VSS ashort short ctrl_buf
.ends ctrl

* buffer like a sky130_fd_sc_hd buf_2
.subckt ctrl_buf VDDL VSS a y
xn1 m a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xp1 m a VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.19 ad=0.19 ps=1.9 pd=1.9
xn2 y m VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xp2 y m VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
.ends ctrl_buf
