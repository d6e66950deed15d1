# Funistim datasheet

Funistim is a biphasic current driver for a spinal-cord regeneration implant, delivered as a hard macro on SKY130. It drives 0 to 200 uA in 1024 steps through a pair of scaffold electrodes of up to 15 kohm, in either direction, and its full scale is set in production by a 6-bit trim and the procedure described below. The analog blocks run from 4.5 to 5.5 V on g5v0d10v5 devices over -20 to 85 C, and a 1.8 V SPI receiver loads code, direction and enable only from a complete frame.

```
 SCLK CS_N MOSI CLK RST_N        TRIM[5:0]
        |                            |
  +-----v------+  CODE, DAC_RST  +---v-------------------------------+
  | ctrl (1.8V)|---[LS]--> DAC --> buffer --> vi: OTA1, M1, R1 = R2   |
  +-----+------+        ^VREF    |           OTA2, M2/M4, sense taps |
        | EN, DIR, ARMED, SHORT  |           M3/M5 (x16) ---+        |
        +----------------------->| hbridge: LS, BBM, 4 TG, dump |--> ELA, ELB
                                 +-----------------------------------+
  bias: beta multiplier with start-up, feeds buffer and OTAs, gives bias_ok and vddl_ok
```

A 10-bit split charge-scaling DAC on cap_mim_m3_1 turns the code into a voltage between 0 V and VREF. It is reset and reloaded at every frame, so it holds no charge from one phase to the next. A rail-to-rail buffer with complementary input pairs isolates the array. The V-I converter forces half of the buffer output across a res_high_po sense string (feed-forward voltage attenuation), and the trim code selects the tap of that string that closes the loop. A wide-swing cascode mirror copies 16 times the sense current to a transmission-gate H-bridge, which steers it out of ELA (positive) or ELB (negative). Between phases the high switches are open and the mirror current flows into a dump switch. Once a phase has ended and its guard interval has run, both low switches close and short the electrode to VSS until the next phase starts.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 4.5 to 5.5 V | analog and driver supply |
| VDDL | supply | 1.62 to 1.98 V | logic supply |
| VSS | ground | 0 V | ground and substrate |
| VREF | input | 3.3 V | DAC reference, at most 100 ohm source resistance |
| CLK | input | VDDL | 20 MHz clock |
| RST_N | input | VDDL | asynchronous logic reset, active low |
| SCLK, CS_N, MOSI | input | VDDL | SPI mode 0, SCLK at most 5 MHz |
| TRIM[5:0] | input | VDDL | static full-scale trim code, 32 is the middle, a larger code gives a larger full scale |
| ELA, ELB | output | VDD | electrode terminals, positive current flows out of ELA |

## Frame and load sequence

A frame is 16 bits, sent MSB first and sampled on the rising edges of SCLK while CS_N is low. All SPI pins are synchronised to CLK inside the logic.

| Bits | Field | Meaning |
|---|---|---|
| 15 | EN | 1 drives the electrode, 0 opens the bridge |
| 14 | DIR | 1 is positive (out of ELA), 0 is negative |
| 13 to 10 | | ignored |
| 9 to 0 | CODE | output current, CODE x full scale / 1023, none at code 0 |

A frame is loaded when CS_N rises after exactly 16 SCLK rising edges. A frame with fewer or more edges is discarded and the phase in progress continues unchanged.

| Event | Timing |
|---|---|
| SCLK frequency | at most 5 MHz (CLK / 4) |
| DAC reset after each load | 6 CLK cycles (300 ns), during which no current is delivered |
| Output current within 1% of its final value | at most 2 us after the CS_N edge of the load (settle row) |
| Guard interval after any bridge opening and after every reset | 160 CLK cycles (8 us) |
| ARMED after reset | rises when the guard interval has run, a frame sent earlier waits for it |
| Phase timeout | a phase ends 19,990 CLK cycles after it started, so no phase lasts longer than 999.5 us even if its next frame is lost |
| Idle short | both low switches close once the guard interval after a phase has run, while no phase is active, and open one CLK cycle after EN rises for the next phase |

A phase that reverses DIR, and any phase that closes the pair opposite to the last one, opens the bridge first and waits for the guard interval before the new pair closes. The electrode of 15 kohm parallel 100 pF discharges in that time. A frame with EN = 0 opens the bridge at once. A reset, VDDL below its detector's trip and a VDD loss also open it, and the bridge stays blocked until VDD has passed its level detector (above 2 V at every corner) and ARMED has been seen low and high again. A VDD fall of 1 us in a +FS phase takes the far terminal below -0.3 V.

A frame with EN = 1 and CODE = 0 starts or continues a phase in its direction, with the same guard and timeout as any other code, but the logic holds its EN output low until a frame brings a nonzero code. The high switches stay open and the dump takes the mirror current, so the electrode carries no current at code 0 whatever the V-I converter's offset. The offset bench prints the dumped current as offset.mirror_zero_ua. Codes 1 and above are not gated and carry the converter's offset (offset row), so the lowest codes depend on each part's offset. Without mismatch they give the following (offset bench, extracted core, signoff sim on a0047f0), against 0.195, 0.39 and 0.59 uA of an ideal transfer at 200 uA full scale.

| Code | tt | slow_cold | fast_hot |
|---|---|---|---|
| 1 | 0.003 uA | 0.002 uA | 0.59 uA |
| 2 | 0.45 uA | 0.05 uA | 0.76 uA |
| 3 | 0.59 uA | 0.59 uA | 0.94 uA |

Code 1 lies in the converter's dead zone at tt and slow_cold, while at fast_hot the bottom-rail errors that code 0 would carry (0.49 uA of dumped mirror current) reach codes 1 to 3. In the offset bench's 30 mismatch samples at tt (`make low-codes` on ab08285, extracted core), code 1 gives 0.003 to 0.84 uA, code 2 0.002 to 1.03 uA and code 3 0.008 to 1.22 uA, so each of the three codes may give nothing or up to about 6 LSB in a given part. Under mismatch the offset spreads by several LSB (offset row), and a part whose offset is negative gives no current until its code passes the offset.

## Operating conditions

| Parameter | Range |
|---|---|
| VDD | 4.5 to 5.5 V |
| VDDL | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| VREF | 3.3 V through at most 100 ohm, no bypass capacitor needed |
| CLK | 20 MHz |
| Electrode | up to 15 kohm parallel 100 pF, or a polarisable electrode within the condition below |
| Phase length | at most 1 ms |

The VDDL detector opens the bridge and holds the logic in reset below about 1.39 V and releases them above about 1.44 V (tt, rows vddl_rise and vddl_fall give every corner). Between 1.62 V and the falling trip the logic still drives the bridge, below the supply at which it is timed.

## Electrical characteristics

The table holds every row of the specification and the project's own rows, with the value at each signed-off corner (tt is typical at 5.0 V and 27 C, slow_cold is slow devices and high passives at 4.5 V and -20 C, fast_hot is fast devices and low passives at 5.5 V and 85 C). "extracted core" means that the V-I converter and the H-bridge were simulated from their Magic extraction (capacitance only) and bias, DAC and buffer from their schematics with junction areas and estimated wire loads. "model against extracted core" compares the Verilog-A model with the same transistors. A row marked pending is not met and is listed with its attempts in the project's pending list. The INL is given twice: inl_mismatch is the transistors' INL at codes 128, 256, 511, 512 and 768 against the line through codes 32 and 1023 in 30 mismatch samples (extracted core), and inl_model is the model's INL over all 1024 codes without mismatch (model). The output resistance of the V-I converter is 33 to 67 Mohm at every corner, except at fast_hot and 4.5 V before trim, where the 224 uA of the middle trim code into 15 kohm leave the output cascode about 0.11 V and it falls to 0.078 Mohm (vi_ac, extracted core). Trim the part before you drive a 15 kohm electrode at the low supply.

<!-- results table: begin -->
<!-- generated by funistim/tables.py from signoff run signoff/funistim.toml on a clean clone of bbec0b1; edit the generator, not the table -->

| Row | Limit | tt | slow_cold | fast_hot | Netlist | Verdict |
|---|---|---|---|---|---|---|
| function_tt | 190 to 210 uA | 196.5 |  |  | extracted core | met |
| function | at most 0 | 0 | 0 | 0 | extracted core | met |
| trim | at most 1 % | 0.154 | 0.363 | 0.206 | extracted core | met |
| trim_drift | reported (stretch) | 2.41 | 2.4 | 2.35 | extracted core | measured |
| settle | at most 2 us | 1.72 | 1.74 | 1.39 | extracted core | met |
| settle_stretch | at most 1 us (stretch) | 1.72 | 1.74 | 1.39 | extracted core | missed |
| balance | at most 0.5 % | 0.015 | 0.015 | 0.015 | extracted core | met |
| compliance | at most 1 % | 0.031 | 0.106 | 0.0405 | extracted core | met |
| dnl | -0.75 to 0.75 LSB | -0.208 to 0.158 (30 samples) |  |  | extracted core | met |
| inl_model | at most 0.5 LSB (stretch) | 0.21 | 0.202 | 0.319 | model against extracted core | met |
| buffer_pm | at least 55 deg | 61.30 | 65.84 | 57.08 | schematic | met |
| vi_pm | at least 55 deg | 61.09 | 63.01 | 60.59 | extracted core | met |
| vi_att_pm | at least 55 deg | 62.90 | 66.49 | 58.12 | extracted core | met |
| startup | at most 20 us | 0 | 0 | 0.734 | extracted core | met |
| power | at most 3 mW | 2.71 |  |  | extracted core | met |
| droop | reported (stretch) | -0.189 | -0.0874 | -0.411 | schematic | measured |
| model_fs | at most 0.5 % | 0.0774 | 0.0742 | 0.0907 | model against extracted core | met |
| spi_bench | at most 0 | 0 |  |  | RTL | met |
| spi_reset | at most 0 | 0 |  |  | RTL | met |
| spi_setup | at least 0 ns | 22.34 |  |  | routed netlist | met |
| spi_hold | at least 0 ns | 0.217 |  |  | routed netlist | met |
| spi_route | at most 0 | 0 |  |  | routed netlist | met |
| buffer_pm_mismatch | at least 55 deg | 60.33 to 62.19 (30 samples) |  |  | schematic | met |
| sequencer | at most 0 | 0 |  |  | RTL | met |
| electrode_vmin | at least -0.3 V | -0.155 | -0.133 | -0.183 | extracted core | met |
| startup_vmin | at least -0.3 V | -0.0183 | -0.036 | -0.0129 | extracted core | met |
| startup_dropout_vmin | at least -0.3 V | -0.0426 | -0.0355 | -0.0503 | extracted core | met |
| startup_reset_vmin | at least -0.3 V | -0.0276 | -0.0254 | -0.0329 | extracted core | met |
| startup_short_dropout_vmin | at least -0.3 V | -0.0426 | -0.0355 | -0.0503 | extracted core | met |
| startup_vdd_rise | at most 0.2 uA | 0.0262 | 0.0189 | 0.03 | extracted core | met |
| overshoot | at most 1.1 (stretch) | 1.2 | 1.12 | 1.27 | extracted core | missed |
| offset | -5 to 5 LSB | -3.17 to 2.35 (30 samples) |  |  | extracted core | met |
| inl_mismatch | -2 to 2 LSB | -1.27 to 1.27 (30 samples) |  |  | extracted core | met |
| zero_code_mismatch | at most 0.195 uA | 2.7e-05 to 2.7e-05 (30 samples) |  |  | extracted core | met |
| buffer_swing | at most 1 mV | 0.0029 to 0.0067 (30 samples) |  |  | extracted core | met |
| current_swing | at most 0.195 uA | 0.0002 to 0.0005 (30 samples) |  |  | extracted core | met |
| zero_code | at most 0.195 uA | 2.7e-05 | 1.1e-05 | 0.00012 | extracted core | met |
| vi_att_pm_4v5 | at least 55 deg | 63.07 | 66.49 | 57.55 | extracted core | met |
| vi_pm_crossings | at least 55 deg | 60.10 (worst of 4) | 62.60 (worst of 4) | 58.53 (worst of 4) | extracted core | met |
| vi_att_pm_crossings | at least 55 deg | 59.45 (worst of 4) | 64.66 (worst of 4) | 57.55 (worst of 4) | extracted core | met |
| att_cycle | at most 1 mV | 3.8e-06 | 1.6e-05 | 3.8e-07 | extracted core | met |
| att_cycle_mismatch | at most 1 mV | 2.4e-06 to 5.7e-06 (30 samples) |  |  | extracted core | met |
| att_settle | at most 1 % | 6.1e-05 | 6.1e-05 | 0 | extracted core | met |
| ramp_phase | at least 150 uA | 196.5 | 177.0 | 221.6 | extracted core | met |
| ramp_vmin | at least -0.3 V | -0.0104 | -0.0096 | -0.0122 | extracted core | met |
| gate_vdd_open | at least 2 V | 2.73 | 3.06 | 2.27 | extracted core | met |
| dac_step | -0.75 to 0.75 LSB | 0.0647 | 0.205 | 0.0298 | schematic | met |
| train_layer | -3 to 3 mV | -1.27 | -1.3 | -1.47 | extracted core | met |
| vddl_rise | at most 1.6 V | 1.44 | 1.46 | 1.49 | schematic | met |
| vddl_fall | at least 1.35 V | 1.39 | 1.42 | 1.43 | schematic | met |
| vddl_rise_mismatch | at most 1.6 V | 1.42 to 1.49 (30 samples) |  |  | schematic | met |
| vddl_fall_mismatch | at least 1.35 V | 1.37 to 1.43 (30 samples) |  |  | schematic | met |
| startup_sag_vmin | at least -0.3 V | -0.0426 | -0.0356 | -0.0503 | extracted core | met |
| startup_sag_open | at most 0.2 uA | 0 | 0 | 0 | extracted core | met |
| startup_sag_phase | at least 150 uA | 196.5 | 177.0 | 221.5 | extracted core | met |

| Row | Figure | Condition |
|---|---|---|
| function_tt | function.fs_ua | full-scale output current before trim, at the middle trim code |
| function | function.errors | frames of the function sequence whose output current is not the one that they program |
| trim | trim.fs_error_after_pct | full-scale error after the trim procedure, worst of 4.5, 5.0 and 5.5 V at 27 C |
| trim_drift | trim.drift_pct | full-scale drift at the 27 C trim code, worst over -20 to 85 C (reported) |
| settle | settle.time_us | 0 to full-scale step into 15 kohm parallel 100 pF, to 1% of final, worse direction |
| settle_stretch | settle.time_us | the same step to 1% in 1 us |
| balance | balance.mismatch_pct | difference of positive and negative full-scale currents |
| compliance | compliance.error_pct | full scale into 15 kohm against full scale into 1 kohm, at 4.5 V |
| dnl | dnl.dnl_512_lsb | DNL of the 511 to 512 step of the output current, fixed-seed mismatch |
| inl_model | model.inl_lsb | INL over all 1024 codes, on the model |
| buffer_pm | buffer_ac.pm_deg | buffer loop phase margin, worst input level, electrode load |
| vi_pm | vi_ac.pm_deg | V-I sense loop phase margin, worst code and trim, electrode load |
| vi_att_pm | vi_ac.att_pm_deg | V-I attenuator loop phase margin, worst code, electrode load |
| startup | startup.time_us | supply at 4 V to every bias current within 5% of its final value |
| power | power.supply_mw | supply power at full-scale code, less the delivered output current |
| droop | droop.droop_lsb | DAC output droop over one 1 ms phase at 85 C (reported) |
| model_fs | model.fs_error_pct | model against transistors on trimmed full-scale current |
| spi_bench | spi_tb.failures | failed checks of the self-checking SPI receiver bench |
| spi_reset | spi_tb.unknown_outputs | outputs not 0 or 1 after reset in Icarus |
| spi_setup | spi_flow.setup_slack_ns | worst setup slack, slow and fast libraries, 5% derate |
| spi_hold | spi_flow.hold_slack_ns | worst hold slack, slow and fast libraries, 5% derate |
| spi_route | spi_flow.violations | routing and DRC violations of the routed SPI receiver |
| buffer_pm_mismatch | buffer_ac.pm_deg | buffer loop phase margin in each of 30 fixed-seed mismatch samples, worst of six input levels from 0.05 V to 3.3 V including 3.272 V (the DAC output at code 1023), electrode load |
| sequencer | sequencer.failures | failed checks of the sequencer testbench: guard after any bridge opening, reset while VDDL is absent |
| electrode_vmin | electrode.vmin_inside_v | lowest terminal voltage through a +FS, reversal, -FS pulse pair of 3.5 us phases into 1 kohm in series with 3.3 nF (parallel 100 pF), which leaves about 0.2 V on the double layer and so meets the datasheet's condition I*T/Cdl <= 0.3 V. A -FS, reversal, +FS pair with 7 us phases, outside the condition, is printed as electrode.vmin_outside_v. |
| startup_vmin | startup.vmin_v | lowest electrode terminal voltage while VDD rises with VDDL held off and through a VDD cycle (10 us fall) that cuts a +FS phase short, VDDL present |
| startup_dropout_vmin | startup_dropout.vmin_v | lowest electrode terminal voltage when a 10 us VDDL dropout cuts a +FS phase short, through the re-arm that follows |
| startup_reset_vmin | startup_reset.vmin_v | lowest electrode terminal voltage when a 1 us RST_N pulse cuts a +FS phase short, through the re-arm that follows |
| startup_short_dropout_vmin | startup_short_dropout.vmin_v | lowest electrode terminal voltage when a 1 us VDDL dropout cuts a +FS phase short, through the re-arm that follows |
| startup_vdd_rise | startup.vdd_rise_ua | largest mean of the electrode current over any 1 us window while VDD rises from 0 (VDDL absent, then VDDL present), within 1 LSB because no frame can be valid then. The mean removes the sub-nanosecond spikes, up to about 120 uA and 50 fC each, that charge the far terminal's junction and route capacitance as switch events move the common mode, while the 2 pC of a bridge gate opening reads 2 uA. The raw peak is printed as startup.peak_vdd_rise_ua, for the record. |
| overshoot | settle.peak_ratio | peak terminal current over its final value at a phase start from idle, worse direction |
| offset | dnl.offset_lsb | code-0 intercept of the line through codes 32 and 1023 of the output current, whole driver from the logic outputs, fixed-seed mismatch |
| inl_mismatch | dnl.inl_lsb | largest deviation of codes 128, 256, 511, 512 and 768 from the line through codes 32 and 1023 of the output current, whole driver from the logic outputs, fixed-seed mismatch |
| zero_code_mismatch | dnl.zero_ua | output current at code 0 in each of 30 fixed-seed mismatch samples, with EN low at code 0 as the logic drives it, one LSB of the 200 uA full scale |
| buffer_swing | dnl.buf_pp_mv | peak-to-peak swing of the buffer output over the last microsecond of every held code of the dnl bench, in each of 30 fixed-seed mismatch samples |
| current_swing | dnl.i_pp_ua | peak-to-peak swing of the electrode current over the last microsecond of every held code of the dnl bench, in each of 30 fixed-seed mismatch samples, one LSB |
| zero_code | offset.zero_ua | output current at code 0, before and after a full-scale code, one LSB of the 200 uA full scale |
| vi_att_pm_4v5 | vi_ac.att_pm_deg | phase margin of the V-I attenuator loop, worst code, at a 4.5 V supply |
| vi_pm_crossings | vi_ac.pm_deg | phase margin of the V-I sense loop at 4.5 and 5.5 V and at -20 and 85 C with the devices and passives of each corner, worst of codes 16 to 1023 and trims 0, 32 and 63, electrode load |
| vi_att_pm_crossings | vi_ac.att_pm_deg | phase margin of the V-I attenuator loop at 4.5 and 5.5 V and at -20 and 85 C with the devices and passives of each corner, worst of codes 16 to 1023 and trims 0, 32 and 63, electrode load |
| att_cycle | vi_step.att_cycle_mv | swing of the attenuator node over the last microsecond of a half-scale hold, after steps from full scale and from code 64 |
| att_cycle_mismatch | vi_step.att_cycle_mv | the swing of att_cycle in each of 30 fixed-seed mismatch samples. One sample of the dnl bench fell into the limit cycle after the step from a DAC reset to half scale while the nominal corners settled. |
| att_settle | vi_step.att_settle_err_pct | largest deviation of the attenuator node from its final value, from 2 us after each of those steps |
| ramp_phase | ramp.fs_ua | settled current of a +FS phase loaded after VDD has risen from 1.4 to 3.4 V over 40 us, with VDDL and RST_N already up, so that the logic's guard ends before the VDD detector trips. It reads 0 if the bridge gate stays blocked. |
| ramp_vmin | ramp.vmin_v | lowest electrode terminal voltage through the slow VDD ramp and the phase after it |
| gate_vdd_open | gate.vdd_open_v | lowest VDD at which the bridge gate opens (arm_ok above half VDDL), with ARMED, bias_ok and vddl_ok high, over a first 10 us ramp, returns after a 1 us and a 10 us fall with 1 us to 30 us rises, and 3 us dips to 0 V and 1 V. The bound lies above the 1.6 V where the gate once opened with the ARMED level shifter undefined (design review, D2) and below the lowest trip of the detector, 2.3 V at fast_hot. |
| dac_step | dac_weights.dnl_511_lsb | DNL of the 511 to 512 step of the DAC into the buffer, each code after a reset as the logic makes it, without mismatch, held to the specification's 0.75 LSB for that step |
| train_layer | train.layer_pair5_mv | double-layer voltage as the last of five pulse pairs is loaded: +FS/2 for 5 us, reversal, -FS/2 for 4.95 us, EN = 0, into 1 kohm in series with 3.3 nF (parallel 100 pF), with 4 us of short after each pair's guard. The bound is one and a half times the -2 mV that one pair leaves at tt: the short keeps about 37% of the layer voltage after 4 us (time constant about 4 us), so the layer settles near -1.2 mV at tt, while without the short the four earlier pairs add up to -7.2, -9.0 and -9.6 mV at tt, slow_cold and fast_hot (the same runs with SHORT held low). |
| vddl_rise | vddl_trip.rise_v | VDDL at which vddl_ok rises on a 5 mV/us ramp, below the 1.62 V from which the logic is timed, with 20 mV left for mismatch |
| vddl_fall | vddl_trip.fall_v | VDDL at which vddl_ok falls on a 5 mV/us ramp, 50 mV above the 1.3 V sag of the startup_sag bench, which must open the bridge |
| vddl_rise_mismatch | vddl_trip.rise_v | vddl_rise in each of 30 fixed-seed mismatch samples |
| vddl_fall_mismatch | vddl_trip.fall_v | vddl_fall in each of 30 fixed-seed mismatch samples |
| startup_sag_vmin | startup_sag.vmin_v | lowest electrode terminal voltage when VDDL sags to 1.3 V for 20 us in a +FS phase, through the re-arm and the +FS phase that follow |
| startup_sag_open | startup_sag.sag_ua | mean electrode current over the last 5 us of the VDDL sag, within 1 LSB, because the bridge must be open while the logic is untimed |
| startup_sag_phase | startup_sag.i_after_ua | settled current of the +FS phase loaded after the sag, once the logic has armed again. It reads 0 if the bridge gate stays blocked. |
<!-- results table: end -->

## Trim procedure

The full scale varies by about -13% to +13% across the corners before trim. The trim code selects one of 64 taps of the sense string, and each step changes the full scale by about 0.64%, so the trimmed error is within half a step. The procedure is the product that production runs:

1. Load code 1023 with EN = 1 and DIR = 1 into the 15 kohm test load at 27 C and 5.0 V.
2. Binary-search the 6 trim bits from the top, keeping each bit while the full scale stays at or below 200 uA (6 measurements).
3. Measure the code above the final bracket and keep whichever of the two codes is closer to 200 uA.
4. Check that the full scale rises from the lower code to the upper one, which a wrongly wired trim would not.

Each measurement averages the electrode current over the last 0.5 us of a 6.5 us phase. `make trim CORNER=tt` runs the procedure on the extracted driver at one corner and prints the error before and after trim. The measurements are in `funistim/trim_measure.py`, the search in `funistim/trim_search.py` and the bench driver in `funistim/trim_bench.py`.

<!-- trim table: begin -->
<!-- generated by funistim/tables.py from signoff run signoff/funistim.toml on a clean clone of bbec0b1; edit the generator, not the table -->

| Corner | Error before trim (code 32, 5.0 V) | Trim code | Error after trim, worst of 4.5, 5.0 and 5.5 V | Drift of the trimmed code, -20 to 85 C |
|---|---|---|---|---|
| tt | -1.74% | 35 | 0.15% | 2.41% |
| slow_cold | -12.77% | 52 | 0.36% | 2.40% |
| fast_hot | +13.43% | 11 | 0.21% | 2.35% |
<!-- trim table: end -->

These come from the trim bench of the run named above the results table (extracted core). The full scale rises about 0.64% for each trim step.

![Trim search at each corner](trim.png)

## Model

`model/funistim.va` is a Verilog-A model of the driver for OpenVAF, from the logic outputs to the electrode terminals. The current that leaves ELA and returns into ELB is

    I = EN x sign(DIR) x G(TRIM) x (sum of the weights of the set CODE bits + offset) x L(V)

through one settling pole. G(TRIM) scales the measured gain at trim 32 by the sense string below the selected tap, 159 / (191 - TRIM), and L(V) is a logistic limit that has fallen by 1% at the compliance voltage. The model bench measures every parameter from block runs at the corner's process, 27 C and 5.0 V, trims the model with the trim procedure's search and compares its trimmed full scale with the transistors at the same trim code. The model's ports and parameters are described in [the model's guide](model.md).

<!-- model table: begin -->
<!-- generated by funistim/tables.py from signoff run signoff/funistim.toml on a clean clone of bbec0b1; edit the generator, not the table -->

| Parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| Trimmed full scale, model against transistors (%) | 0.077 | 0.074 | 0.091 |
| Trimmed full scale of the model (uA) | 200.14 | 199.35 | 200.22 |
| Trimmed full scale of the transistors (uA) | 200.30 | 199.50 | 200.40 |
| Trim code found on the model | 35 | 52 | 11 |
| Gain at trim 32 (uA/V) | 60.06 | 53.27 | 69.45 |
| Offset (LSB) | 0.13 | 0.37 | 0.14 |
| Compliance, 1% fall of the current (V) | 3.894 | 3.905 | 3.868 |
| Settling pole (ns) | 257 | 255 | 203 |
| INL over all 1024 codes (LSB) | 0.21 | 0.20 | 0.32 |
<!-- model table: end -->

The model has no output resistance, no DAC reset sequence and no phase-start overshoot. Its INL follows the measured bit weights, whose sum falls short of the DAC's full code by up to 1.6 LSB because the capacitance on the DAC's top plate depends on its level.

![Trimmed transfer and INL](transfer.png)

## Polarisable electrodes

A scaffold electrode is usually not a resistor. Its double layer acts as a capacitance Cdl behind the series resistance Rs, and it keeps the charge of a phase. Within a pulse pair the electrode holds that charge through the guard interval, so after a phase of current I and length T the double layer holds

    Vdl = I x T / Cdl

When the next phase reverses, its low switch closes on the terminal that was driven before the new current has risen, so the other terminal starts at -Vdl, whatever Rs is. A terminal therefore stays above -0.3 V, the lowest terminal voltage that the driver's rows allow, when the double-layer voltage at the start of a reversed phase is at most 0.3 V:

    I x T / Cdl <= 0.3 V, that is T <= 0.3 V x Cdl / I

At full scale (200 uA) this allows 1.5 us of phase for each nF of double layer, so a 1 ms phase needs Cdl of at least 0.67 uF. A pair that is not exactly balanced leaves a residual charge. Once its guard interval has run, the idle short discharges it through Rs with the time constant Rs x Cdl, so pairs spaced by a few time constants do not add up. The train bench sends five pairs of +FS/2 for 5 us and -FS/2 for 4.95 us (1% shorter) into 1 kohm in series with 3.3 nF, with 4 us of short after each guard, and the row train_layer holds the double-layer voltage before the last pair. Without the short the same train reached -7.2 (tt), -9.0 (slow_cold) and -9.6 mV (fast_hot). On the driving side the terminal reaches I x (Rs + T / Cdl), which must stay within the compliance of 3.0 V that the 15 kohm specification load sets at full scale.

The electrode bench shows both sides of this condition with 1 kohm in series with 3.3 nF (parallel 100 pF). A +FS, reversal, -FS pair of 3.5 us phases stays inside it, and a -FS, reversal, +FS pair of 7 us phases is outside it.

<!-- electrode table: begin -->
<!-- generated by funistim/tables.py from signoff run signoff/funistim.toml on a clean clone of bbec0b1; edit the generator, not the table -->

| Corner | Double layer, 3.5 us pair | Lowest terminal, 3.5 us pair | Double layer, 7 us pair | Lowest terminal, 7 us pair |
|---|---|---|---|---|
| tt | 0.149 V | -0.155 V | 0.351 V | -0.351 V |
| slow_cold | 0.127 V | -0.133 V | 0.314 V | -0.313 V |
| fast_hot | 0.178 V | -0.183 V | 0.410 V | -0.403 V |
<!-- electrode table: end -->

![Polarisable electrode bench](electrode.png)

## Curves

![+FS, reversal and -FS into 15 kohm parallel 100 pF](pulse.png)

![0 to full-scale step](settle.png)

## Power

<!-- power table: begin -->
<!-- generated by funistim/tables.py from signoff run signoff/funistim.toml on a clean clone of bbec0b1; edit the generator, not the table -->

| Supply power at full scale, tt, 5.0 V, 27 C | mW |
|---|---|
| Analog blocks, less the delivered output current (power bench, extracted core) | 2.714 |
| Logic at 20 MHz, frames back to back (spi_flow, routed netlist, typical library) | 0.149 |
| Total | 2.863 |
<!-- power table: end -->

## Layout

![The drawn core, vi on the left and hbridge on the right](core_layout.png)

The core (vi and hbridge) is drawn by a klayout.db script from the cell netlists with devices from Magic's generators. The output mirror's M2, M3 (16 units), M6 and their cascodes sit in a common-centroid row with dummies, with their 49 kohm source resistors in one row below them. Both cells are clean in Magic DRC, match the netlists in netgen LVS and are resimulated from their capacitance extraction in every whole-driver bench.

| Block | Size | Area |
|---|---|---|
| vi | 258.9 x 851.2 um | 0.220 mm2 |
| hbridge | 158.1 x 192.9 um | 0.030 mm2 |
| funistim_ctrl (stock OpenROAD flow, sky130_fd_sc_hd) | 98.6 x 98.6 um | 0.010 mm2 |

Bias, DAC and buffer are not drawn yet and are simulated from their schematics with estimated wire loads.
