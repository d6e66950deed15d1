* funistim analog top
.include bias.spice
.include dac.spice
.include buffer.spice
.include vi.spice
.include hbridge.spice

.subckt funistim VDD VDDL VSS VREF code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ dac_rst en dir armed short trim0 trim1 trim2 trim3 trim4 trim5 ELA ELB vddl_ok_l

xbias VDD VDDL VSS ib_buf ib_vi bias_ok vddl_ok bias

xdac VDD VDDL VSS VREF code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ dac_rst arm_ok vdac dac

xbuf VDD VSS ib_buf vdac vbuf vbuf buffer

* tie the loop break points that the vi_ac bench opens
xvi VDD VDDL VSS ib_vi vbuf trim0 trim1 trim2 trim3 trim4 trim5 imirror vi_tap vi_tap vi_att vi_att vi

xhb VDD VDDL VSS en dir armed short bias_ok vddl_ok imirror ELA ELB arm_ok vddl_ok_l hbridge

* routes between the drawn core and the pads
cw_imirror imirror VSS 50f $ wire estimate, mirror to bridge
cw_ela ELA VSS 100f $ wire estimate, bridge to pad
cw_elb ELB VSS 100f $ wire estimate, bridge to pad
.ends funistim
