* VDDL detector trip levels

* supplies, VDDL swept up and down at 5 mV/us
vdd VDD 0 {vdd}
vddl VDDL 0 pwl(0 0.9 20u 0.9 220u 1.9 240u 1.9 440u 0.9 460u 0.9)

* bias with its consumers' input diodes, and the bridge that reads vddl_ok
xbias VDD VDDL 0 ib_buf ib_vi bias_ok vddl_ok bias
xload_buf ib_buf ib_buf VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xload_vi ib_vi ib_vi VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xhb VDD VDDL 0 0 0 0 0 bias_ok vddl_ok ib_vi ELA ELB arm_ok vddl_ok_l hbridge
rload ELA ELB 15k

.options method=gear
.tran 100n 460u
.save v(VDDL) v(vddl_ok)

* vddl_ok swings rail to rail in nanoseconds, so a fixed 2 V level finds its edge at every supply.
.control
run
meas tran rise_v find v(VDDL) when v(vddl_ok)=2 rise=1
meas tran fall_v find v(VDDL) when v(vddl_ok)=2 fall=1
let hysteresis_mv = 1000*(rise_v - fall_v)
print rise_v
print fall_v
print hysteresis_mv
.endc
.end
