* vi
.include ota.spice
.include lvlshift.spice

.subckt vi VDD VDDL VSS ib in trim0 trim1 trim2 trim3 trim4 trim5 iout tap fb2 att fb1

* bias from the 10 uA reference
xb0 ib ib VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 0.3 V overdrive at 10 uA
xb1 nb ib VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ unit of xb0
xb2 nb nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 0.25 V overdrive at 10 uA
xb3 hc1 ib VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ unit of xb0
xb9_0 hc1 rb9_0 VSS sky130_fd_pr__res_high_po w=1.41 l=53.05 $ 61 kohm in five units, hc1 sits 0.6 V above nc
xb9_1 rb9_0 rb9_1 VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xb9_2 rb9_1 rb9_2 VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xb9_3 rb9_2 rb9_3 VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xb9_4 rb9_3 nc VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xb4 nc nc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=7 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long diode, keeps the folding sinks saturated
xb5 pc nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit of xb2
xb6 pc pc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ a quarter of xb0, one overdrive below ib
xb7 nd ib VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ unit of xb0
xb8 nd nd db8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ diode of the degenerated OTA sinks
xrb8a db8 rb8 VSS sky130_fd_pr__res_high_po w=1.41 l=53.05 $ as the sink resistors
xrb8b rb8 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=53.05

* attenuator
* The stacked cascodes of OTA1 take their gate from hc1, not from pc. pc follows VDD down,
* and at 4.5 V it put the folding cascodes in triode, which set a pole pair near the
* crossover through fold1.
xota1 VDD VSS ib nb nd pc nc hc1 fb1 in g1 fold1 ota_rr
xm1 att g1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ 38 uA at full scale with 1.2 V to spare
xbleed att nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 5 uA, keeps xm1 conducting at low codes
xcc1 fold1 att sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5 $ 1.2 pF into the folding node, margin at mid codes and 4.5 V after extraction
xcg1a VDD g1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 2 pF in two, dominant pole at low codes, slows g1 so that a large step cannot start a limit cycle under mismatch
xcg1b VDD g1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ the generator draws at most 30 um a side
xr1a att r1a VSS sky130_fd_pr__res_high_po w=1.41 l=53.05 $ 12.2 kohm unit with both heads
xr1b r1a r1b VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xr1c r1b r1c VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xr1d r1c h VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xr2a h r2a VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xr2b r2a r2b VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xr2c r2b r2c VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xr2d r2c VSS VSS sky130_fd_pr__res_high_po w=1.41 l=53.05

* sense loop amplifier
xota2 VDD VSS ib nd pc nc pc fb2 h pg fold ota_p
xcc2a fold comp sky130_fd_pr__cap_mim_m3_1 w=19.17 l=19.17 $ 1.5 pF in two, Miller capacitor on the replica, so the string carries none of its current, the full-scale crossover of the old 2 pF with four units
xcc2b fold comp sky130_fd_pr__cap_mim_m3_1 w=19.17 l=19.17
xcl2 comp tap sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, leads the pole of the string into OTA2's input pair, and supplies that pair's charge on a phase start
* pg has no capacitor of its own. The gates of the 4 um mirror units set its pole at
* code 16, and a larger pg capacitance would slow the step to full scale.

* compensation replica
* Twelve M2 units into 16.3 kohm give 1.24 to 1.86 times the tap voltage at a twelfth of the
* string impedance. The Miller loop around them splits the poles without a path from fold into
* the string, and the output mirror never copies the capacitor's charging current. Because
* `comp` stays above the tap at every trim, xcl2 leads the pole of the string into OTA2's
* input pair at trim 0 as well.
xm10_0 comp pg s10 s10 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ the W/L of xm2 at a quarter of its gate, so pg carries less, no cascode, its current reaches no output
xm10_1 comp pg s10 s10 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58
xm10_2 comp pg s10 s10 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58
xm10_3 comp pg s10 s10 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58
xm10_4 comp pg s10 s10 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58
xm10_5 comp pg s10 s10 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58
xm10_6 comp pg s10 s10 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58
xm10_7 comp pg s10 s10 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58
xm10_8 comp pg s10 s10 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58
xm10_9 comp pg s10 s10 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58
xm10_10 comp pg s10 s10 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58
xm10_11 comp pg s10 s10 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58
xrs10_0 VDD s10 VSS sky130_fd_pr__res_high_po w=1.41 l=212.2 $ unit of xrs2
xrs10_1 VDD s10 VSS sky130_fd_pr__res_high_po w=1.41 l=212.2
xrs10_2 VDD s10 VSS sky130_fd_pr__res_high_po w=1.41 l=212.2
xrs10_3 VDD s10 VSS sky130_fd_pr__res_high_po w=1.41 l=212.2
xrs10_4 VDD s10 VSS sky130_fd_pr__res_high_po w=1.41 l=212.2
xrs10_5 VDD s10 VSS sky130_fd_pr__res_high_po w=1.41 l=212.2
xrs10_6 VDD s10 VSS sky130_fd_pr__res_high_po w=1.41 l=212.2
xrs10_7 VDD s10 VSS sky130_fd_pr__res_high_po w=1.41 l=212.2
xrs10_8 VDD s10 VSS sky130_fd_pr__res_high_po w=1.41 l=212.2
xrs10_9 VDD s10 VSS sky130_fd_pr__res_high_po w=1.41 l=212.2
xrs10_10 VDD s10 VSS sky130_fd_pr__res_high_po w=1.41 l=212.2
xrs10_11 VDD s10 VSS sky130_fd_pr__res_high_po w=1.41 l=212.2
xrc0 comp rc0 VSS sky130_fd_pr__res_high_po w=1.41 l=53.05 $ 12.2 kohm unit, in series with three in parallel
xrc1 rc0 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xrc2 rc0 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=53.05
xrc3 rc0 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=53.05

* sense and output mirror
* Each unit has a 49 kohm source resistor, and the xm3 units share one source node.
* The threshold mismatch of xm2 against xm3 then moves the output by a nearly constant
* current, not by a ratio that grows as the overdrive falls with the code, so the offset
* and the full-scale trim take most of it.
xm2 d2 pg s2 s2 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ 0.3 V overdrive at 12.5 uA, long for matching, own well to keep the body effect out of the gate swing at a phase start
xrs2 VDD s2 VSS sky130_fd_pr__res_high_po w=1.41 l=212.2 $ 0.6 V at full scale, the headroom that compliance leaves
xm4 t63 vc d2 d2 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ 2 um long, the unit below sets the current, own well
xm3_0 d3 pg s3 s3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ unit of xm2, well at the shared source
xm3_1 d3 pg s3 s3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xm3_2 d3 pg s3 s3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xm3_3 d3 pg s3 s3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xm3_4 d3 pg s3 s3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xm3_5 d3 pg s3 s3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xm3_6 d3 pg s3 s3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xm3_7 d3 pg s3 s3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xm3_8 d3 pg s3 s3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xm3_9 d3 pg s3 s3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xm3_10 d3 pg s3 s3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xm3_11 d3 pg s3 s3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xm3_12 d3 pg s3 s3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xm3_13 d3 pg s3 s3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xm3_14 d3 pg s3 s3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xm3_15 d3 pg s3 s3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xrs3_0 VDD s3 VSS sky130_fd_pr__res_high_po w=1.41 l=212.2 $ unit of xrs2
xrs3_1 VDD s3 VSS sky130_fd_pr__res_high_po w=1.41 l=212.2
xrs3_2 VDD s3 VSS sky130_fd_pr__res_high_po w=1.41 l=212.2
xrs3_3 VDD s3 VSS sky130_fd_pr__res_high_po w=1.41 l=212.2
xrs3_4 VDD s3 VSS sky130_fd_pr__res_high_po w=1.41 l=212.2
xrs3_5 VDD s3 VSS sky130_fd_pr__res_high_po w=1.41 l=212.2
xrs3_6 VDD s3 VSS sky130_fd_pr__res_high_po w=1.41 l=212.2
xrs3_7 VDD s3 VSS sky130_fd_pr__res_high_po w=1.41 l=212.2
xrs3_8 VDD s3 VSS sky130_fd_pr__res_high_po w=1.41 l=212.2
xrs3_9 VDD s3 VSS sky130_fd_pr__res_high_po w=1.41 l=212.2
xrs3_10 VDD s3 VSS sky130_fd_pr__res_high_po w=1.41 l=212.2
xrs3_11 VDD s3 VSS sky130_fd_pr__res_high_po w=1.41 l=212.2
xrs3_12 VDD s3 VSS sky130_fd_pr__res_high_po w=1.41 l=212.2
xrs3_13 VDD s3 VSS sky130_fd_pr__res_high_po w=1.41 l=212.2
xrs3_14 VDD s3 VSS sky130_fd_pr__res_high_po w=1.41 l=212.2
xrs3_15 VDD s3 VSS sky130_fd_pr__res_high_po w=1.41 l=212.2
xm5_0 iout vc d3 d3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ unit of xm4
xm5_1 iout vc d3 d3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
xm5_2 iout vc d3 d3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
xm5_3 iout vc d3 d3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
xm5_4 iout vc d3 d3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
xm5_5 iout vc d3 d3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
xm5_6 iout vc d3 d3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
xm5_7 iout vc d3 d3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
xm5_8 iout vc d3 d3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
xm5_9 iout vc d3 d3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
xm5_10 iout vc d3 d3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
xm5_11 iout vc d3 d3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
xm5_12 iout vc d3 d3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
xm5_13 iout vc d3 d3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
xm5_14 iout vc d3 d3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
xm5_15 iout vc d3 d3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58

* cascode bias from a replica of the sense current
xm6 r6 pg s6 s6 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ unit of xm2
xrs6 VDD s6 VSS sky130_fd_pr__res_high_po w=1.41 l=212.2 $ unit of xrs2
xm7 r6 r6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ mirror of the sense copy
xm8 vc r6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xm7
xm9 vc vc s9 VDD sky130_fd_pr__pfet_g5v0d10v5 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ widened for the floor current
xrs9 VDD s9 VSS sky130_fd_pr__res_high_po w=1.41 l=106.1 $ half of xrs2 at the sense current and the floor, so vc follows the mirror sources down
xvf vc nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 10 uA floor, keeps the cascodes conducting at code 0

* trim decode
xls0 VDD VDDL VSS trim0 sel0 selb0 lvlshift
xls1 VDD VDDL VSS trim1 sel1 selb1 lvlshift
xls2 VDD VDDL VSS trim2 sel2 selb2 lvlshift
xls3 VDD VDDL VSS trim3 sel3 selb3 lvlshift
xls4 VDD VDDL VSS trim4 sel4 selb4 lvlshift
xls5 VDD VDDL VSS trim5 sel5 selb5 lvlshift

* sense string
xbase0 VSS b1 VSS vi_unit16 $ 128 units below tap 0
xbase1 b1 b2 VSS vi_unit16
xbase2 b2 b3 VSS vi_unit16
xbase3 b3 b4 VSS vi_unit16
xbase4 b4 b5 VSS vi_unit16
xbase5 b5 b6 VSS vi_unit16
xbase6 b6 b7 VSS vi_unit16
xbase7 b7 t0 VSS vi_unit16

* trim span, one unit per step
xru0 t0 t1 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425 $ 822 ohm with both heads, a width the kit draws
xru1 t1 t2 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru2 t2 t3 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru3 t3 t4 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru4 t4 t5 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru5 t5 t6 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru6 t6 t7 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru7 t7 t8 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru8 t8 t9 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru9 t9 t10 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru10 t10 t11 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru11 t11 t12 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru12 t12 t13 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru13 t13 t14 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru14 t14 t15 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru15 t15 t16 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru16 t16 t17 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru17 t17 t18 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru18 t18 t19 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru19 t19 t20 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru20 t20 t21 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru21 t21 t22 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru22 t22 t23 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru23 t23 t24 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru24 t24 t25 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru25 t25 t26 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru26 t26 t27 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru27 t27 t28 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru28 t28 t29 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru29 t29 t30 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru30 t30 t31 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru31 t31 t32 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru32 t32 t33 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru33 t33 t34 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru34 t34 t35 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru35 t35 t36 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru36 t36 t37 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru37 t37 t38 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru38 t38 t39 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru39 t39 t40 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru40 t40 t41 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru41 t41 t42 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru42 t42 t43 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru43 t43 t44 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru44 t44 t45 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru45 t45 t46 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru46 t46 t47 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru47 t47 t48 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru48 t48 t49 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru49 t49 t50 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru50 t50 t51 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru51 t51 t52 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru52 t52 t53 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru53 t53 t54 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru54 t54 t55 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru55 t55 t56 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru56 t56 t57 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru57 t57 t58 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru58 t58 t59 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru59 t59 t60 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru60 t60 t61 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru61 t61 t62 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xru62 t62 t63 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425

* tap tree
xtree t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25
+ t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49
+ t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 tap sel0 selb0 sel1 selb1 sel2 selb2 sel3 selb3 sel4 selb4 sel5
+ selb5 VSS vi_tree64
.ends vi

.subckt vi_unit16 a b VSS
xr0 a n1 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xr1 n1 n2 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xr2 n2 n3 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xr3 n3 n4 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xr4 n4 n5 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xr5 n5 n6 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xr6 n6 n7 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xr7 n7 n8 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xr8 n8 n9 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xr9 n9 n10 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xr10 n10 n11 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xr11 n11 n12 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xr12 n12 n13 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xr13 n13 n14 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xr14 n14 n15 VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
xr15 n15 b VSS sky130_fd_pr__res_high_po w=1.41 l=2.425
.ends vi_unit16

.subckt vi_tree2 t0 t1 out s0 sb0 VSS
xlo out s0 t0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ carries no DC current
xhi out sb0 t1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xlo
.ends vi_tree2

.subckt vi_tree4 t0 t1 t2 t3 out s0 sb0 s1 sb1 VSS
xlo t0 t1 lo s0 sb0 VSS vi_tree2
xhi t2 t3 hi s0 sb0 VSS vi_tree2
xsel lo hi out s1 sb1 VSS vi_tree2
.ends vi_tree4

.subckt vi_tree8 t0 t1 t2 t3 t4 t5 t6 t7 out s0 sb0 s1 sb1 s2 sb2 VSS
xlo t0 t1 t2 t3 lo s0 sb0 s1 sb1 VSS vi_tree4
xhi t4 t5 t6 t7 hi s0 sb0 s1 sb1 VSS vi_tree4
xsel lo hi out s2 sb2 VSS vi_tree2
.ends vi_tree8

.subckt vi_tree16 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 out s0 sb0 s1 sb1 s2 sb2 s3
+ sb3 VSS
xlo t0 t1 t2 t3 t4 t5 t6 t7 lo s0 sb0 s1 sb1 s2 sb2 VSS vi_tree8
xhi t8 t9 t10 t11 t12 t13 t14 t15 hi s0 sb0 s1 sb1 s2 sb2 VSS vi_tree8
xsel lo hi out s3 sb3 VSS vi_tree2
.ends vi_tree16

.subckt vi_tree32 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 out s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4 VSS
xlo t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 lo s0 sb0 s1 sb1 s2 sb2 s3 sb3 VSS
+ vi_tree16
xhi t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 hi s0 sb0 s1 sb1 s2 sb2 s3 sb3
+ VSS vi_tree16
xsel lo hi out s4 sb4 VSS vi_tree2
.ends vi_tree32

.subckt vi_tree64 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46
+ t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 out s0 sb0 s1 sb1 s2 sb2 s3
+ sb3 s4 sb4 s5 sb5 VSS
xlo t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25
+ t26 t27 t28 t29 t30 t31 lo s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4 VSS vi_tree32
xhi t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55
+ t56 t57 t58 t59 t60 t61 t62 t63 hi s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4 VSS vi_tree32
xsel lo hi out s5 sb5 VSS vi_tree2
.ends vi_tree64

