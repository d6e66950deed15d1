* bridge balance at full scale
.param pin=3.3

* supplies and bias
vdd vdd 0 {vdd}
vl vddl 0 {vddl}
xbias vdd vddl 0 ib_buf ib_vi bias_ok vddl_ok bias
xbufload ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* full-scale input through the buffer's output resistance
vin in_src 0 {pin}
rin in_src in 200
cin in 0 1p

* trim at the middle code
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
vt5 trim5 0 {vddl}

* V-I converter with both loops closed, and the bridge
x1 vdd vddl 0 ib_vi in trim0 trim1 trim2 trim3 trim4 trim5 iout tap tap att att vi
xhb vdd vddl 0 en dir armed short bias_ok vddl_ok iout ELA ELB arm_ok vddl_ok_l hbridge

* logic pins through 50 ohm and 2 pF, ARMED raised after the start as the logic does
varmed armed_src 0 pwl(0 0 200n 0 202n {vddl})
rarmed armed_src armed 50
carmed armed 0 2p
ven en_src 0 pwl(0 0 300n 0 302n {vddl} 2800n {vddl} 2802n 0 3000n 0 3002n {vddl})
ren en_src en 50
cen en 0 2p
vdir dir_src 0 pwl(0 {vddl} 2900n {vddl} 2902n 0)
rdir dir_src dir 50
cdir dir 0 2p
vshort short 0 0

* electrode, current probed at ELA
vprobe ELA ela_load 0
rload ela_load ELB 15k
cload ela_load ELB 100p
rfloat ELB 0 100meg

.options method=gear klu
.save vprobe#branch
.tran 10n 5.5u

* Both windows end 2.5 us after their phase starts, so the electrode has charged alike in each.
.control
run
meas tran ipos avg vprobe#branch from=2.0u to=2.8u
meas tran ineg avg vprobe#branch from=4.7u to=5.5u
if ipos > 0
  if ineg < 0
    let ipos_ua = ipos*1e6
    let ineg_ua = ineg*1e6
    let mismatch_pct = 100*abs(ipos + ineg)/((ipos - ineg)/2)
    print ipos_ua
    print ineg_ua
    print mismatch_pct
  else
    echo the negative phase gave no negative current, no figure printed
  end
else
  echo the positive phase gave no positive current, no figure printed
end
.endc
.end
