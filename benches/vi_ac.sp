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

* Each loop is broken where the tap tree output or the top of R1 drives an amplifier
* gate, which the top level ties together. Voltage and current are injected there in
* separate runs, and funistim.loop combines them after Middlebrook, because neither
* node has a source impedance far below its load.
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
set wr_singlescale
set ok = 1

* loops at each code and trim, one run per injection
foreach c 16 64 128 256 512 1023
  foreach t 0 32 63
    alterparam code = $c
    alterparam trim = $t

    * sense loop, broken between tap and fb2
    alterparam av2 = 1
    reset
    ac dec 20 100 200meg
    wrdata sense_c{$c}_t{$t}_v.dat v(tap) v(fb2)
    alterparam av2 = 0
    alterparam ai2 = 1
    reset
    ac dec 20 100 200meg
    let il = -i(vinj2)
    wrdata sense_c{$c}_t{$t}_i.dat il
    alterparam ai2 = 0

    * attenuator loop, broken between att and fb1
    * The trim moved it by less than a degree at tt, so it runs at the middle trim
    * at every code and at every trim at half scale.
    set att = 0
    if $t = 32
      set att = 1
    end
    if $c = 512
      set att = 1
    end
    if $att = 1
      alterparam av1 = 1
      reset
      ac dec 20 100 200meg
      wrdata att_c{$c}_t{$t}_v.dat v(att) v(fb1)
      alterparam av1 = 0
      alterparam ai1 = 1
      reset
      ac dec 20 100 200meg
      let il = -i(vinj1)
      wrdata att_c{$c}_t{$t}_i.dat il
      alterparam ai1 = 0
    end
  end
end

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
let iel = v(elx, elb)/15k*1e6
echo iel_ua = $&iel
if $ok = 1
  echo rout_mohm = $rout_mohm
end
.endc
.end
