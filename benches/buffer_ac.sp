* buffer loop gain

* supplies and bias
vdd VDD 0 {vdd}
vl VDDL 0 {vddl}
xbias VDD VDDL 0 ib_buf ib_vi bias_ok vddl_ok bias

* input from the DAC node, output into the V-I input
vin in0 0 1.65
rin in0 inp 1k
cdac inp 0 3.2p
x1 VDD 0 ib_buf inp inn out buffer

* the V-I converter as the load, middle trim, its mirror into a 1 kohm electrode
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
vt5 trim5 0 {vddl}
xvi VDD VDDL 0 ib_vi out trim0 trim1 trim2 trim3 trim4 trim5 iout tap tap att att vi
rel iout 0 1k

* break the loop with a voltage injection
vinj inn out dc 0 ac 1

* Sweep the input level and keep the worst margin. 3.272 V is the DAC output at
* code 1023 (droop bench, tt), where the buffer once fell into a limit cycle under mismatch.
.control
save v(out) v(inn)
let pmmin = 1000
let ugfmax = 0
let gainmin = 1000
foreach level 0.05 0.8 1.65 2.5 3.272 3.3
  alter vin dc = $level
  op
  ac dec 20 1 1g
  let loop = -v(out)/v(inn)
  let loopdb = db(loop)
  let loopph = cph(loop)*180/pi
  meas ac ugf when loopdb=0
  meas ac phase find loopph when loopdb=0
  meas ac gain find loopdb at=1
  let pm = 180 + phase
  echo "input $level V: phase margin $&pm deg, unity gain $&ugf Hz, dc gain $&gain dB"
  if pm < pmmin
    let pmmin = pm
  end
  if ugf > ugfmax
    let ugfmax = ugf
  end
  if gain < gainmin
    let gainmin = gain
  end
end
let ugfmhz = ugfmax/1e6
echo "pm_deg = $&pmmin"
echo "ugf_mhz = $&ugfmhz"
echo "dc_gain_db = $&gainmin"
.endc
.end
