* offset and code 0 of the V-I transfer

* supplies and bias
vdd VDD 0 {vdd}
vddl VDDL 0 {vddl}
xbias VDD VDDL 0 ib_buf ib_vi bias_ok vddl_ok bias

* The DAC output as a source: codes 0, 32, 1023, 0 again, then 1, 2 and 3, with the
* array's 3.2 pF behind 1 kohm. Code 0 is read both before and after full scale. Codes 32
* and 1 are held 7 us, because the sense loop takes up to 4 us to turn the mirror on from
* code 0.
vcode src 0 pwl(0 0 3u 0 3.02u {3.3*32/1023} 10u {3.3*32/1023} 10.02u 3.3 13u 3.3 13.02u 0
+ 16u 0 16.02u {3.3/1023} 23u {3.3/1023} 23.02u {3.3*2/1023} 28u {3.3*2/1023} 28.02u {3.3*3/1023})
rsrc src vdac 1k
cdac vdac 0 3.2p

xbuf VDD 0 ib_buf vdac vbuf vbuf buffer
xvi VDD VDDL 0 ib_vi vbuf trim0 trim1 trim2 trim3 trim4 trim5 imirror tap tap att att vi
vmirror imirror bridge_in 0
xhb VDD VDDL 0 en dir armed short bias_ok vddl_ok bridge_in ELA ELB arm_ok vddl_ok_l hbridge

* logic outputs: positive, middle trim, ARMED after the start
* ARMED rises in 10 ns. A 2 ns edge stopped one mismatch sample with a timestep too
* small in the bridge's switch drivers. EN is low at code 0, as the logic drives it,
* so the bridge dumps the mirror current there.
ven en_src 0 pwl(0 0 3u 0 3.02u {vddl} 13u {vddl} 13.02u 0 16u 0 16.02u {vddl})
ren en_src en 50
cen en 0 2p
vdir dir_src 0 {vddl}
rdir dir_src dir 50
cdir dir 0 2p
vshort short 0 0
varmed armed_src 0 pwl(0 0 200n 0 210n {vddl})
rarmed armed_src armed 50
carmed armed 0 2p
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 {vddl}

* electrode, 1 kohm so that each code settles within its hold
vprobe ELA ela_load 0
rload ela_load ELB 1k
cload ela_load ELB 100p
rfloat ELB 0 100meg

.options method=gear
.save i(vprobe) i(vmirror) v(vdac) v(vbuf) v(att) v(xvi.h) v(tap)
.tran 10n 33u 0 50n

* held currents
.meas tran i_zero_first avg i(vprobe) from=2.5u to=3u
.meas tran i_32 avg i(vprobe) from=9.5u to=10u
.meas tran i_1023 avg i(vprobe) from=12.5u to=13u
.meas tran i_zero_last avg i(vprobe) from=15.5u to=16u

* codes 1 to 3, where the mirror turns on again
.meas tran i_1 avg i(vprobe) from=22.5u to=23u
.meas tran i_2 avg i(vprobe) from=27.5u to=28u
.meas tran i_3 avg i(vprobe) from=32.5u to=33u

* mirror current that the bridge dumps at code 0
.meas tran m_zero_first avg i(vmirror) from=2.5u to=3u
.meas tran m_zero_last avg i(vmirror) from=15.5u to=16u

* block errors at code 32
.meas tran e_buf_32 avg par('v(vbuf)-v(vdac)') from=9.5u to=10u
.meas tran e_att_32 avg par('v(att)-v(vbuf)') from=9.5u to=10u
.meas tran e_tap_32 avg par('v(tap)-v(xvi.h)') from=9.5u to=10u
.end
