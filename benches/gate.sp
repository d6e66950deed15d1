* bridge gate against VDD loss
.param vlow=1

* VDD cases, VDDL present throughout
* first ramp in 10 us; 1 us fall, 15 us off, 30 us rise; 10 us fall, 3 us off, 1 us rise;
* 3 us dip to 0 V; 3 us dip to vlow; 1 us fall to vlow, 3 us there, 10 us rise
vdd VDD 0 pwl(0 0 1u 0 11u {vdd} 14u {vdd} 15u 0 30u 0 60u {vdd} 63u {vdd} 73u 0 76u 0 77u {vdd}
+ 80u {vdd} 81u 0 84u 0 85u {vdd} 88u {vdd} 89u {vlow} 92u {vlow} 93u {vdd} 96u {vdd} 97u {vlow}
+ 100u {vlow} 110u {vdd} 113u {vdd})
vl VDDL 0 {vddl}

* bias with its consumers' input diodes
xbias VDD VDDL 0 ib_buf ib_vi bias_ok_b vddl_ok_b bias
xload_buf ib_buf ib_buf VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xload_vi ib_vi ib_vi VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* bridge current from a copy of the V-I bias
xsource iin ib_vi VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* bias_ok and vddl_ok held at VDD through 10 kohm, so only the VDD detector closes the gate
rbias_ok VDD bias_ok 10k
rvddl_ok VDD vddl_ok 10k

* Drop ARMED for 100 ns every 2 us, because the re-arm latch needs
* ARMED seen low after every VDD loss. EN stays low, since arm_ok does not
* depend on it and a phase at every ARMED pulse costs run time.
varmed armed_src 0 pulse({vddl} 0 300n 2n 2n 100n 2u)
rarmed armed_src armed 50
carmed armed 0 2p
ven en_src 0 0
ren en_src en 50
cen en 0 2p
vdir dir_src 0 {vddl}
rdir dir_src dir 50
cdir dir 0 2p
vshort short 0 0

* bridge into the electrode
xhb VDD VDDL 0 en dir armed short bias_ok vddl_ok iin ELA ELB arm_ok vddl_ok_l hbridge
rload ELA ELB 15k
cload ELA ELB 100p
rfloat ELB 0 100meg

.options method=gear reltol=1e-3
.tran 10n 113u
.save v(VDD) v(VDDL) v(arm_ok)

* In each window VDD only rises or stays, from the bottom of a case to the end
* of its hold, so the lowest VDD with arm_ok above half VDDL is where the gate
* opened, or the bottom itself if the gate stayed open through the loss.
.control
run
let shut = v(arm_ok) lt v(VDDL)/2
let seen = v(VDD) + 10*shut
meas tran first_ramp min seen from=1u to=14u
meas tran slow_rise min seen from=30u to=63u
meas tran fast_rise min seen from=76u to=80u
meas tran dip_zero min seen from=84u to=88u
meas tran dip_low min seen from=92u to=96u
meas tran low_return min seen from=100u to=113u
let cases = vector(6)
let cases[0] = first_ramp
let cases[1] = slow_rise
let cases[2] = fast_rise
let cases[3] = dip_zero
let cases[4] = dip_low
let cases[5] = low_return
if vecmax(cases) < 10
  let vdd_open_v = vecmin(cases)
  let vdd_open_max_v = vecmax(cases)
  print vdd_open_v
  print vdd_open_max_v
else
  echo the gate stayed closed through a case, no figure printed
end
.endc
.end
