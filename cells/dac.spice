* dac
.include lvlshift.spice

.subckt dac_inv VDD VSS in out
xn out in VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, drives a few gates
xp out in VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ about 2x for the weaker PFET
.ends dac_inv

.subckt dac_nor2 VDD VSS a b out
xna out a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
xnb out b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
xpa mid a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ series pair, 2x the inverter PFET
xpb out b mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xpa
.ends dac_nor2

.subckt dac_nand2 VDD VSS a b out
xna out a mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ series pair, 2x minimum
xnb mid b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as xna
xpa out a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the inverter PFET
xpb out b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xpa
.ends dac_nand2

* switch one bottom plate
.subckt dac_bit VDD VSS VREF codeb rst plate wn=0.42 wp=0.5

* gate the code with the reset
xon VDD VSS codeb rst on dac_nor2
xoff VDD VSS on off dac_inv

* Break before make. Each NOR waits for the other side's NFET gate, delayed
* by two more inverters, so the gate has gone well below threshold.
xhigh VDD VSS off low_d high dac_nor2
xlow VDD VSS on high_d low dac_nor2
xhighd1 VDD VSS high_n high_x dac_inv
xhighd2 VDD VSS high_x high_d dac_inv
xlowd1 VDD VSS low_n low_x dac_inv
xlowd2 VDD VSS low_x low_d dac_inv

* drive the VREF gate
xhighp VDD VSS high high_p dac_inv
xhighn VDD VSS high_p high_n dac_inv

* drive the VSS gate
xlowb VDD VSS low low_b dac_inv
xlown VDD VSS low_b low_n dac_inv

* Supply the VSS gate's PFET driver from VREF. With VDD absent every gate
* sits at 0 V, and both PFETs would then conduct from VREF to VSS.
xlowp VREF VSS low low_p dac_inv

* switch to VREF, PFET in an n-well at VREF
xsrn plate high_n VREF VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)} $ scaled with the plate
xsrp plate high_p VREF VREF sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)} $ carries the plate near VREF

* switch to VSS
xsgn plate low_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)} $ as xsrn
xsgp plate low_p VSS VREF sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)} $ as xsrp
.ends dac_bit

.subckt dac VDD VDDL VSS VREF code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 dac_rst arm_ok out

* shift the inputs to VDD
xls0 VDD VDDL VSS code0 c0 cb0 dac_ls
xls1 VDD VDDL VSS code1 c1 cb1 dac_ls
xls2 VDD VDDL VSS code2 c2 cb2 dac_ls
xls3 VDD VDDL VSS code3 c3 cb3 dac_ls
xls4 VDD VDDL VSS code4 c4 cb4 dac_ls
xls5 VDD VDDL VSS code5 c5 cb5 dac_ls
xls6 VDD VDDL VSS code6 c6 cb6 dac_ls
xls7 VDD VDDL VSS code7 c7 cb7 dac_ls
xls8 VDD VDDL VSS code8 c8 cb8 dac_ls
xls9 VDD VDDL VSS code9 c9 cb9 dac_ls
xlsr VDD VDDL VSS dac_rst rst_ls rstb_ls dac_ls

* force reset while arm_ok is low
xarm VDD VSS rstb_ls arm_ok rst dac_nand2

* Delay the closing of the top-plate reset by a few ns, so that the bit
* plates are back at VSS first and the slow long-channel reset switches
* only clear what the last phase left. The opening is not delayed.
xslown rst_slow rst VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weak, a few ns on the MIM load
xslowp rst_slow rst VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ quick recovery
xcslow rst_slow VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ one unit, delay load
xdlyr VDD VSS rst_slow rst_dly dac_inv
xrstb VDD VSS rst rst_dly rst_b dac_nand2
xrstg VDD VSS rst_b rst_g dac_inv

* Reset both top plates. Long channels keep the hold leakage at 85 C low.
xrsto out rst_g VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=2 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ 2x the dummy's channel, wide enough to clear out in the 100 ns reset
xrstl top_lsb rst_g VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ narrow, for the least parasitic at top_lsb

* Cancel the charge that xrsto leaves on out when it opens. The dummy turns
* on three gate delays after the reset gate falls, so that the channel it
* takes comes from out and not through a reset switch still closed.
xdly1 VDD VSS rst_g dly1 dac_inv
xdly2 VDD VSS dly1 dly2 dac_inv
xdly3 VDD VSS dly2 dummy_g dac_inv
xdum out dummy_g out VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ half the channel of xrsto

* switch the MSB plates
xbit9 VDD VSS VREF cb9 rst bot9 dac_bit wn=2 wp=4 $ 16 units
xbit8 VDD VSS VREF cb8 rst bot8 dac_bit wn=1 wp=2 $ 8 units
xbit7 VDD VSS VREF cb7 rst bot7 dac_bit wn=0.5 wp=1 $ 4 units
xbit6 VDD VSS VREF cb6 rst bot6 dac_bit wn=0.42 wp=0.5 $ 2 units, minimum
xbit5 VDD VSS VREF cb5 rst bot5 dac_bit wn=0.42 wp=0.5 $ 1 unit, minimum

* switch the LSB plates
xbit4 VDD VSS VREF cb4 rst bot4 dac_bit wn=2 wp=4 $ 16 units
xbit3 VDD VSS VREF cb3 rst bot3 dac_bit wn=1 wp=2 $ 8 units
xbit2 VDD VSS VREF cb2 rst bot2 dac_bit wn=0.5 wp=1 $ 4 units
xbit1 VDD VSS VREF cb1 rst bot1 dac_bit wn=0.42 wp=0.5 $ 2 units, minimum
xbit0 VDD VSS VREF cb0 rst bot0 dac_bit wn=0.42 wp=0.5 $ 1 unit, minimum

* build the MSB array on out
xc9_0 out bot9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit, 7 x 7 um for about 100 fF
xc9_1 out bot9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc9_2 out bot9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc9_3 out bot9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc9_4 out bot9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc9_5 out bot9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc9_6 out bot9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc9_7 out bot9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc9_8 out bot9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc9_9 out bot9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc9_10 out bot9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc9_11 out bot9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc9_12 out bot9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc9_13 out bot9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc9_14 out bot9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc9_15 out bot9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc8_0 out bot8 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc8_1 out bot8 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc8_2 out bot8 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc8_3 out bot8 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc8_4 out bot8 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc8_5 out bot8 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc8_6 out bot8 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc8_7 out bot8 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc7_0 out bot7 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc7_1 out bot7 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc7_2 out bot7 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc7_3 out bot7 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc6_0 out bot6 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc6_1 out bot6 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc5_0 out bot5 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit

* build the LSB array on top_lsb
xc4_0 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit, 7 x 7 um for about 100 fF
xc4_1 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc4_2 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc4_3 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc4_4 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc4_5 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc4_6 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc4_7 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc4_8 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc4_9 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc4_10 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc4_11 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc4_12 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc4_13 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc4_14 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc4_15 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc3_0 top_lsb bot3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc3_1 top_lsb bot3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc3_2 top_lsb bot3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc3_3 top_lsb bot3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc3_4 top_lsb bot3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc3_5 top_lsb bot3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc3_6 top_lsb bot3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc3_7 top_lsb bot3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc2_0 top_lsb bot2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc2_1 top_lsb bot2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc2_2 top_lsb bot2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc2_3 top_lsb bot2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc1_0 top_lsb bot1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc1_1 top_lsb bot1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit
xc0_0 top_lsb bot0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ unit

* Face the bridge's bottom plate toward out, where its parasitic only
* scales the gain, and keep it away from top_lsb.
xcb top_lsb out sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ exactly one unit, so code k gives VREF x k / 1023

* add the wire estimates
cw_out out VSS 5f $ wire estimate, top-plate route of 32 units
cw_lsb top_lsb VSS 1.5f $ wire estimate, top-plate route of 31 units
.ends dac

* level shifter with its wire loads in the schematic DAC
.subckt dac_ls VDD VDDL VSS in out outb
xls VDD VDDL VSS in out outb lvlshift
cw_out out VSS 2f $ wire estimate
cw_outb outb VSS 2f $ wire estimate
.ends dac_ls
