* vi loop stability and output resistance
.param code=1023 trim=32 av2=0 ai2=0 av1=0 ai1=0 ae=0
.param vin={3.3*code/1023}

* supplies and bias
vdd vdd 0 {vdd}
vl vddl 0 {vddl}
xbias vdd vddl 0 ib_buf ib_vi bias_ok vddl_ok bias
xbufload ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
vin in 0 {vin}

* trim code as logic levels
vt0 trim0 0 {vddl*(floor(trim/1)-2*floor(trim/2))}
vt1 trim1 0 {vddl*(floor(trim/2)-2*floor(trim/4))}
vt2 trim2 0 {vddl*(floor(trim/4)-2*floor(trim/8))}
vt3 trim3 0 {vddl*(floor(trim/8)-2*floor(trim/16))}
vt4 trim4 0 {vddl*(floor(trim/16)-2*floor(trim/32))}
vt5 trim5 0 {vddl*(floor(trim/32)-2*floor(trim/64))}

x1 vdd vddl 0 ib_vi in trim0 trim1 trim2 trim3 trim4 trim5 iout tap fb2 att fb1 vi

* Each loop is broken where a low-impedance node (the tap tree output, the top of R1)
* drives an amplifier gate, which the top level ties together. Both voltage and current
* are injected there and combined after Middlebrook, so the result holds at any impedance ratio.
vinj2 fb2 tap dc 0 ac {av2}
iinj2 0 tap dc 0 ac {ai2}
vinj1 fb1 att dc 0 ac {av1}
iinj1 0 att dc 0 ac {ai1}

* Bridge switches of the hbridge cell with the positive pair closed, and the electrode.
* The cell itself cannot be used here: its re-arm latch is bistable at the operating
* point, and every operating point of this deck needs gmin stepping, which leaves the
* latch blocked whatever .nodeset or earlier ARMED level is given.
.include ../cells/hbridge.spice
von on 0 {vdd}
xah vdd 0 iout ela on 0 hb_tg
xbl vdd 0 elb 0 on 0 hb_tg
xbh vdd 0 iout elb 0 on hb_tg
xal vdd 0 ela 0 0 on hb_tg
xdump vdd 0 iout 0 0 on hb_tg
vel ela elx dc 0 ac {ae}
rel elx elb 15k
cel elx elb 100p

.control
set worst2 = 999
set worst1 = 999
set ugf2 = -1
set ok = 1

* sense loop at the corner codes and trims
foreach c 16 512 1023
  foreach t 0 32 63
    alterparam code = $c
    alterparam trim = $t
    alterparam av2 = 1
    alterparam ai2 = 0
    reset
    ac dec 20 10 200meg
    let tv = -v(tap)/v(fb2)
    set pv = $curplot
    alterparam av2 = 0
    alterparam ai2 = 1
    reset
    ac dec 20 10 200meg
    let il = -i(vinj2)
    let ti = (1 - il)/il
    let tv = {$pv}.tv
    let tl = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(tl)
    let tph = 180/pi*cph(tl)
    let ugf = -1
    let ph = -999
    meas ac ugf when tdb=0 fall=1
    meas ac ph find tph at=ugf
    let pm = 180 + ph
    echo sense loop code $c trim $t: ugf $&ugf Hz, phase margin $&pm deg
    if ugf < 0
      set ok = 0
    end
    if ph < -900
      set ok = 0
    end
    if pm < $worst2
      set worst2 = "$&pm"
    end
    if $c = 1023
      if $t = 32
        let ugfm = ugf/1e6
        set ugf2 = "$&ugfm"
      end
    end
  end
end
alterparam av2 = 0
alterparam ai2 = 0

* attenuator loop
foreach c 16 512 1023
  alterparam code = $c
  alterparam trim = 32
  alterparam av1 = 1
  alterparam ai1 = 0
  reset
  ac dec 20 10 200meg
  let tv = -v(att)/v(fb1)
  set pv = $curplot
  alterparam av1 = 0
  alterparam ai1 = 1
  reset
  ac dec 20 10 200meg
  let il = -i(vinj1)
  let ti = (1 - il)/il
  let tv = {$pv}.tv
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let ugf = -1
  let ph = -999
  meas ac ugf when tdb=0 fall=1
  meas ac ph find tph at=ugf
  let pm = 180 + ph
  echo attenuator loop code $c: ugf $&ugf Hz, phase margin $&pm deg
  if ugf < 0
    set ok = 0
  end
  if ph < -900
    set ok = 0
  end
  if pm < $worst1
    set worst1 = "$&pm"
  end
end
alterparam av1 = 0
alterparam ai1 = 0

* output resistance at full scale from a 10 Hz test voltage in series with the load
alterparam code = 1023
alterparam trim = 32
alterparam ae = 1
reset
ac dec 20 10 100
let zs = 1/abs(i(vel))
let rout = (zs[0] - 15000)/1e6
echo output resistance $&rout Mohm
if rout < 0
  set ok = 0
end
set rout_mohm = "$&rout"

* check that the bridge is closed
op
let iel = v(elx, elb)/15k
echo electrode current at full scale $&iel A
if iel < 100e-6
  set ok = 0
end
if $ok = 1
  echo pm_deg = $worst2
  echo att_pm_deg = $worst1
  echo ugf_mhz = $ugf2
  echo rout_mohm = $rout_mohm
else
  echo a measurement failed, no figures printed
end
.endc
.end
