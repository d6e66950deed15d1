* hbridge
.include lvlshift.spice

* inverter, VDD domain
.subckt hb_inv VDD VSS a y
xn y a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum length for speed
xp y a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2x for the weaker PFET
.ends hb_inv

* slow inverter for the dead time
.subckt hb_slow VDD VSS a y
xn y a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long channel sets the dead time
xp y a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=8 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ long channel sets the dead time
.ends hb_slow

* dead-time delay, inverted and true outputs
.subckt hb_delay VDD VSS a yb y
x1 VDD VSS a d1 hb_slow
x2 VDD VSS d1 d2 hb_slow
x3 VDD VSS d2 yb hb_slow
x4 VDD VSS yb y hb_inv
.ends hb_delay

* two-input NAND, VDD domain
.subckt hb_nand2 VDD VSS a b y
xna y a mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2x for the series stack
xnb mid b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2x for the series stack
xpa y a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as the inverter PFET
xpb y b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as the inverter PFET
.ends hb_nand2

* three-input NAND, VDD domain
.subckt hb_nand3 VDD VSS a b c y
xna y a m1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 3x for the series stack
xnb m1 b m2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 3x for the series stack
xnc m2 c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 3x for the series stack
xpa y a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as the inverter PFET
xpb y b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as the inverter PFET
xpc y c VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as the inverter PFET
.ends hb_nand3

* two-input NOR, VDD domain
.subckt hb_nor2 VDD VSS a b y
xna y a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the inverter NFET
xnb y b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the inverter NFET
xpa mid a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 2x for the series stack
xpb y b mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 2x for the series stack
.ends hb_nor2

* three-input NOR, VDD domain
.subckt hb_nor3 VDD VSS a b c y
xna y a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the inverter NFET
xnb y b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the inverter NFET
xnc y c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the inverter NFET
xpa m1 a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 3x for the series stack
xpb m2 b m1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 3x for the series stack
xpc y c m2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 3x for the series stack
.ends hb_nor3

* VDD level detector, high once VDD is well above the level where the shifters hold
.subckt hb_por VDD VSS ok okb low
xdiv1 d1 d1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ equal diodes with their own wells divide VDD by 3 at any current
xdiv2 tap tap d1 d1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xdiv1
xdiv3 VSS VSS tap tap sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xdiv1
xsense low tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ trips near one NFET threshold at the tap, VDD about 2.4 V
xpull1 low VSS u1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ three longest devices in series, under 1 uA
xpull2 u1 VSS u2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpull3 u2 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xhyst1 low ok h1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ doubles the pull-up until the trip, for hysteresis
xhyst2 h1 ok h2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xhyst3 h2 ok VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xboot VDD low VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ gate capacitor, keeps low at VDD on a fast ramp
xout_n ok low VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the inverter NFET
xout_p ok low VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ weak, so ok stays low while low lags the ramp
xhold VSS ok VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ gate capacitor, holds ok low on a fast ramp

* Reset from a stored charge once VDD has fallen a threshold below it. The
* pull-up alone is far too weak at 1 V to raise low, and the divider leaves
* about 0.55 V on tap after a fall, enough for the sense NFET to hold low down.
xcharge VDD VDD keep VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ keep follows VDD up, not down
xstore VSS keep VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ gate capacitor, several times low
xreset low VDD keep keep sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ own well on keep, so keep never leaks into a low VDD
xclear_up clear VDD keep keep sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xreset, weaker than the stack below from about 1 V under keep
xclear_dn1 clear VDD c1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ three longest devices in series, drain keep slowly at 1 V
xclear_dn2 c1 VDD c2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xclear_dn3 c2 VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xclear tap clear VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ empties tap in nanoseconds, off at any VDD from a cold start
xinv VDD VSS ok okb hb_inv
.ends hb_por

* transmission gate
.subckt hb_tg VDD VSS a b on onb
xn a on b VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ carries the low side and the dump
xp a onb b VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ carries the high side up to 3.4 V
.ends hb_tg

.subckt hbridge VDD VDDL VSS en dir armed short bias_ok vddl_ok iin ELA ELB arm_ok vddl_ok_l

* level shifters
xls_en VDD VDDL VSS en en_h en_hb lvlshift
xls_dir VDD VDDL VSS dir dir_h dir_hb lvlshift
xls_arm VDD VDDL VSS armed armed_h armed_hb lvlshift
xls_short VDD VDDL VSS short short_h short_hb lvlshift

* Block the gate from any VDDL or VDD loss until ARMED has been seen low again.
* The level shifters keep their last state while VDDL is absent, so a stale
* ARMED, EN and CODE would otherwise drive the bridge for a moment as VDDL returns.
xpor VDD VSS vdd_ok vdd_okn vdd_low hb_por
xvl_not VDD VSS vddl_ok vddl_okn hb_inv
xblk_r VDD VSS vddl_okn vdd_okn armed_h rearm hb_nor3
xblk_q VDD VSS rearm blocked_n blocked hb_nor2
xblk_qn VDD VSS vddl_okn vdd_okn blocked blocked_n hb_nor3

* gate on VDD, bias, VDDL and the armed logic
xok_nand VDD VSS bias_ok vddl_ok armed_h ok_n hb_nand3
xok_nor VDD VSS ok_n blocked vdd_okn arm_ok hb_nor3
xok_low arm_ok vdd_low VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ the detector's low node stays driven below 1 V, where the NOR is not
xok_inv VDD VSS arm_ok arm_okn hb_inv
xen_nand VDD VSS en_h arm_ok en_okb hb_nand2
xen_inv VDD VSS en_okb en_ok hb_inv

* Hold the low side chosen by DIR while the gate is closed, because the logic
* resets DIR to 0 while the electrode may still hold the charge of a phase.
* DIR reaches the latch late, so the gate closes first when both fall together.
xdir_delay VDD VSS dir_h dir_db dir_d hb_delay
xsel_a VDD VSS dir_d arm_ok sel_setb hb_nand2
xsel_b VDD VSS dir_db arm_ok sel_clrb hb_nand2
xsel_q VDD VSS sel_setb sel_n sel hb_nand2
xsel_qn VDD VSS sel_clrb sel sel_n hb_nand2

* Short the electrode through both low switches when the logic asks for it and
* the gate is open. A stale SHORT must not close the second switch after a VDD or
* VDDL loss, because a terminal that still holds a phase's charge would be pushed
* below VSS.
xshort_nand VDD VSS short_h arm_ok short_okb hb_nand2

* low side makes before it breaks, so a terminal never floats
xsel_delay VDD VSS sel sel_db sel_d hb_delay
xlp_nand VDD VSS sel_n sel_db short_okb lp_g hb_nand3
xln_nand VDD VSS sel sel_d short_okb ln_g hb_nand3
xpos_inv VDD VSS ln_g pos_ready hb_inv
xneg_inv VDD VSS lp_g neg_ready hb_inv

* high side closes only once its own low side alone is closed
xhp_nand VDD VSS en_ok dir_h pos_ready hp_n hb_nand3
xhp_inv VDD VSS hp_n hp_g hb_inv
xhn_nand VDD VSS en_ok dir_hb neg_ready hn_n hb_nand3
xhn_inv VDD VSS hn_n hn_g hb_inv
xhp_delay VDD VSS hp_g hp_gdb hp_gd hb_delay
xhn_delay VDD VSS hn_g hn_gdb hn_gd hb_delay

* switch drivers
xlp_b1 VDD VSS lp_g lp_onb hb_inv
xlp_b2 VDD VSS lp_onb lp_on hb_inv
xln_b1 VDD VSS ln_g ln_onb hb_inv
xln_b2 VDD VSS ln_onb ln_on hb_inv
xhp_b1 VDD VSS hp_g hp_onb hb_inv
xhp_b2 VDD VSS hp_onb hp_on hb_inv
xhn_b1 VDD VSS hn_g hn_onb hb_inv
xhn_b2 VDD VSS hn_onb hn_on hb_inv

* dump opens only after a high switch is closed, and closes as soon as it opens
xhp_both VDD VSS hp_g hp_gd hp_bothb hb_nand2
xhn_both VDD VSS hn_g hn_gd hn_bothb hb_nand2
xdump_nand VDD VSS hp_bothb hn_bothb dump_onb hb_nand2
xdump_inv VDD VSS dump_onb dump_on hb_inv

* bridge and dump
xtg_ah VDD VSS iin ELA hp_on hp_onb hb_tg
xtg_bl VDD VSS ELB VSS lp_on lp_onb hb_tg
xtg_bh VDD VSS iin ELB hn_on hn_onb hb_tg
xtg_al VDD VSS ELA VSS ln_on ln_onb hb_tg
xtg_dump VDD VSS iin VSS dump_on dump_onb hb_tg

* Drain both terminals while the gate is closed. The far terminal of a charged
* electrode falls below VSS by its charge times the low switch's share of the
* path, so these stay weak.
xdrain_a ELA arm_okn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ several kohm against under 100 ohm of a low switch
xdrain_b ELB arm_okn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xdrain_a

* VDDL-domain copy of vddl_ok for the logic reset, low whenever VDD is absent.
* It also waits for the VDD detector, because ARMED rising before the detector
* trips would leave the gate blocked on a slow VDD ramp.
xvl_n vddl_okx vddl_ok vl_s VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ overpowers the pull-up by far
xvl_v vl_s vdd_ok VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xvl_n
xvl_pull vddl_okx VSS VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ sub-uA pull-up from VDDL
xvl_in vddl_ok_l vddl_okx VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ inverter on VDDL
xvl_ip vddl_ok_l vddl_okx VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ wide, only 1.62 V of gate drive
.ends hbridge
