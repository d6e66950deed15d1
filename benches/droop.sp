* dac droop over one phase
vdd VDD 0 {vdd}
vl VDDL 0 {vddl}
vref vref_src 0 3.3
rref VREF vref_src 100
varm arm_ok 0 {vdd}

* Hold the reset for 20 us, so that the bias and the buffer have started
* before the codes are loaded. Release at 20 us, load codes 512 and 1023 at
* 20.05 us into two DACs, each with its own buffer. Code 1023 leaves the top
* plate at 3.3 V on the reset switch, where it leaks most.
vrst rst_src 0 pwl(0 {vddl} 20u {vddl} 20.002u 0)
rrst rst_src dac_rst 50
crst dac_rst 0 2p
vmsb msb_src 0 pwl(0 0 20.05u 0 20.052u {vddl})
rmsb msb_src code9 50
cmsb code9 0 2p
vlow low_src 0 0
rlow low_src code_low 50
clow code_low 0 2p
vfull full_src 0 pwl(0 0 20.05u 0 20.052u {vddl})
rfull full_src code_full 50
cfull code_full 0 2p

* dacs, bias and unity-gain buffers, ib_vi left without its load
xbias VDD VDDL 0 ib_buf ib_vi bias_ok vddl_ok bias
xdac VDD VDDL 0 VREF code_low code_low code_low code_low code_low code_low code_low code_low code_low code9 dac_rst arm_ok dacout dac
xbuf VDD 0 ib_buf dacout bufout bufout buffer
cvi bufout 0 0.5p
xdac_full VDD VDDL 0 VREF code_full code_full code_full code_full code_full code_full code_full code_full code_full
+ code_full dac_rst arm_ok dacout_full dac
xbuf_full VDD 0 ib_buf dacout_full bufout_full bufout_full buffer
cvi_full bufout_full 0 0.5p

* Lower gmin, since 1e-12 S alone would move the held node by about
* 0.3 LSB in 1 ms. Use gear, because trapezoidal steps of 1 us ring the
* buffer output by about a millivolt.
.options gmin=1e-15 method=gear
.tran 1u 1.0301m 0 1u
.save v(dacout) v(bufout) v(dacout_full) v(bufout_full)

* Each droop is the held DAC output 1 ms after the load less its value 10 us
* after it, so a falling output gives a negative figure. droop_lsb is the
* larger of the two in magnitude.
.meas tran v_early find v(dacout) at=30.05u
.meas tran v_late find v(dacout) at=1020.05u
.meas tran buf_early find v(bufout) at=30.05u
.meas tran v_full_early find v(dacout_full) at=30.05u
.meas tran v_full_late find v(dacout_full) at=1020.05u
.meas tran buf_full_early find v(bufout_full) at=30.05u
.meas tran droop_512_lsb param='(v_late-v_early)*1023/3.3'
.meas tran droop_1023_lsb param='(v_full_late-v_full_early)*1023/3.3'
.meas tran droop_lsb param='abs(droop_1023_lsb)>abs(droop_512_lsb) ? droop_1023_lsb : droop_512_lsb'
.meas tran buffer_offset_mv param='(buf_early-v_early)*1000'
.meas tran buffer_offset_1023_mv param='(buf_full_early-v_full_early)*1000'
.end
