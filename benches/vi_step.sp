* vi attenuator steps

* supply and bias the block
vdd vdd 0 {vdd}
vl vddl 0 {vddl}
xbias vdd vddl 0 ib_buf ib_vi bias_ok vddl_ok bias
xbufload ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* step full scale to half scale, code 64 to half scale and 0 V to half scale, through the
* buffer's 1 kohm. The last step follows a DAC reset, where g1 starts from its ceiling.
vin ins 0 pwl(0 3.2833 2u 3.2833 2.1u 1.6387 6u 1.6387 6.1u 0.2 10u 0.2 10.1u 1.6387 14u 1.6387
+ 14.1u 0 16u 0 16.1u 1.6387 20u 1.6387)
rin ins in 1k

* hold trim at 32
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
vt5 trim5 0 {vddl}

* place the converter with both loops closed
x1 vdd vddl 0 ib_vi in trim0 trim1 trim2 trim3 trim4 trim5 iout tap tap att att vi

* close the positive pair into the electrode, as in vi_ac
.include ../cells/hbridge.spice
von on 0 {vdd}
xah vdd 0 iout ela on 0 hb_tg
xbl vdd 0 elb 0 on 0 hb_tg
xbh vdd 0 iout elb 0 on hb_tg
xal vdd 0 ela 0 0 on hb_tg
xdump vdd 0 iout 0 0 on hb_tg
rel ela elb 15k
cel ela elb 100p

.options method=gear
.save v(att) v(in)
.tran 5n 20u 0 5n
.control
run

* measure the swing of att over the last microsecond of each half-scale hold
meas tran pp1 pp v(att) from=5u to=6u
meas tran pp2 pp v(att) from=13u to=14u
meas tran pp3 pp v(att) from=19u to=20u

* measure the worst deviation from the final value from 2 us after each step on
meas tran fin1 avg v(att) from=5.5u to=6u
meas tran hi1 max v(att) from=4u to=6u
meas tran lo1 min v(att) from=4u to=6u
meas tran fin2 avg v(att) from=13.5u to=14u
meas tran hi2 max v(att) from=12u to=14u
meas tran lo2 min v(att) from=12u to=14u
meas tran fin3 avg v(att) from=19.5u to=20u
meas tran hi3 max v(att) from=18.1u to=20u
meas tran lo3 min v(att) from=18.1u to=20u

* take the larger of two values as (a + b + |a - b|)/2
let pp12 = (pp1 + pp2 + abs(pp1 - pp2))/2
let cyc = 500*(pp12 + pp3 + abs(pp12 - pp3))
let u1 = (hi1 - fin1)/fin1
let d1 = (fin1 - lo1)/fin1
let e1 = 50*(u1 + d1 + abs(u1 - d1))
let u2 = (hi2 - fin2)/fin2
let d2 = (fin2 - lo2)/fin2
let e2 = 50*(u2 + d2 + abs(u2 - d2))
let u3 = (hi3 - fin3)/fin3
let d3 = (fin3 - lo3)/fin3
let e3 = 50*(u3 + d3 + abs(u3 - d3))
let e12 = (e1 + e2 + abs(e1 - e2))/2
let err = (e12 + e3 + abs(e12 - e3))/2
echo att_cycle_mv = $&cyc
echo att_settle_err_pct = $&err
.endc
.end
