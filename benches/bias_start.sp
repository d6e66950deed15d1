* bias start-up from a VDD ramp

* VDD passes 4 V at 9 us at every corner
vdd VDD 0 pwl(0 0 1u 0 9u 4 11u {vdd})
vl VDDL 0 {vddl}

* bias with its two consumers' input diodes, probed
xbias VDD VDDL 0 ib_buf_p ib_vi_p bias_ok vddl_ok bias
vib_buf ib_buf ib_buf_p 0
vib_vi ib_vi ib_vi_p 0
xload_buf ib_buf ib_buf VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xload_vi ib_vi ib_vi VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

.options method=gear
.tran 20n 60u 0 100n
.save i(vib_buf) i(vib_vi) v(bias_ok) v(vddl_ok) v(VDD)

* Every bias current must stay within 5% of its final value from 20 us after
* VDD passed 4 V, so the band is checked from 29 us to the end.
.meas tran buf_final avg i(vib_buf) from=55u to=60u
.meas tran buf_max max i(vib_buf) from=29u to=60u
.meas tran buf_min min i(vib_buf) from=29u to=60u
.meas tran vi_final avg i(vib_vi) from=55u to=60u
.meas tran vi_max max i(vib_vi) from=29u to=60u
.meas tran vi_min min i(vib_vi) from=29u to=60u
.meas tran bias_ua param='vi_final*1e6'
.meas tran err_pct param='100*max(max(abs(buf_max-buf_final),abs(buf_min-buf_final))/abs(buf_final),max(abs(vi_max-vi_final),abs(vi_min-vi_final))/abs(vi_final))'
.meas tran ok_v find v(bias_ok) at=60u
.end
