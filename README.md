# Funistim

Funistim is a hard macro for a spinal-cord regeneration implant on SKY130. It is a biphasic current driver that delivers 0 to 200 uA in 1024 steps into scaffold electrodes of up to 15 kohm, with a 6-bit production trim of its full scale and the Python procedure that sets that trim. Every analog block runs on g5v0d10v5 devices from a 4.5 to 5.5 V supply, and a 1.8 V SPI receiver loads code, direction and enable only from a complete frame.

```
 SCLK CS_N MOSI CLK RST_N        TRIM[5:0]
        |                            |
  +-----v------+  CODE, DAC_RST  +---v-------------------------------+
  | ctrl (1.8V)|---[LS]--> DAC --> buffer --> vi: OTA1, M1, R1 = R2   |
  +-----+------+        ^VREF    |           OTA2, M2/M4, sense taps |
        | EN, DIR, ARMED         |           M3/M5 (x16) ---+        |
        +----------------------->| hbridge: LS, BBM, 4 TG, dump |--> ELA, ELB
                                 +-----------------------------------+
  bias: beta multiplier with start-up, feeds buffer and OTAs, gives bias_ok and vddl_ok
```

The DAC is a 10-bit split array on cap_mim_m3_1, reset and reloaded at every frame. A rail-to-rail buffer isolates the array. The V-I converter forces half of the buffer output across a trimmed res_high_po sense string (feed-forward voltage attenuation), and a 1:16 wide-swing cascode mirror copies the sense current to a transmission-gate H-bridge. The cells are hand-written SPICE in `cells/`, one block a file.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 4.5 to 5.5 V | analog and driver supply |
| VDDL | supply | 1.62 to 1.98 V | logic supply |
| VSS | ground | 0 V | ground and substrate |
| VREF | input | 3.3 V | DAC reference |
| CLK | input | VDDL | 20 MHz clock |
| RST_N | input | VDDL | asynchronous logic reset, active low |
| SCLK, CS_N, MOSI | input | VDDL | SPI mode 0, SCLK at most 5 MHz |
| TRIM[5:0] | input | VDDL | static full-scale trim, 32 is the middle, a larger code gives a larger full scale |
| ELA, ELB | output | VDD | electrode terminals, positive current flows out of ELA |

A frame is 16 bits, MSB first: EN (bit 15), DIR (bit 14, 1 is positive), four ignored bits and CODE (bits 9 to 0). It loads when CS_N rises after exactly 16 SCLK rising edges. Each load holds the DAC in reset for 6 CLK cycles (300 ns) before the new code is applied. A phase that reverses DIR, and any phase that closes the pair opposite to the last one, waits for a 160-cycle (8 us) interval after the bridge opened. The same interval runs after every reset, and ARMED rises only when it has run, so a frame sent earlier waits for ARMED. EN falls by itself 19,990 cycles after a load, so a phase whose next frame is lost ends within 1 ms of the CS_N edge that loaded it, with 200 ns left for the path to the bridge.

## Results

The figures below come from the CI run of commit 4e0bb83 (`signoff run` on `signoff/funistim.toml` and `signoff/core.toml`, as `.ci/run` calls it, 1247 s on 8 cores). In every whole-driver bench and in vi_ac, vi_step, offset and gate, the V-I converter and the H-bridge are simulated from their Magic extraction (capacitance only), and bias, DAC and buffer from their schematics with junction areas and estimated wire loads. The Netlist column says which. signoff's own tables call all of these runs "schematic", which is listed in `signoff/pending`. Nothing here comes from the model, which is not built yet. Missed rows are on the pending list with their reasons and attempts.

| Figure | Limit | tt | slow_cold | fast_hot | Netlist | Run |
|---|---|---|---|---|---|---|
| Full scale before trim, middle code (function_tt) | 190 to 210 uA at tt | 197.0 uA | 177.7 uA | 222.3 uA | extracted core | function |
| Frame errors of the function sequence (function) | 0 | 0 | 0 | 1, code 0 leaves 0.78 uA (pending) | extracted core | function |
| Lowest terminal voltage, function sequence | -0.3 V | -0.017 V | -0.014 V | -0.020 V | extracted core | function |
| Full-scale error after trim, worst of 4.5, 5.0, 5.5 V (trim) | 1% | 0.42% (code 34) | 0.11% (code 52) | 0.28% (code 10) | extracted core | trim |
| Drift of the trimmed full scale, -20 to 85 C (trim_drift) | reported | 2.40% | 2.42% | 2.31% | extracted core | trim |
| Settling to 1%, 0 to full scale, worse direction (settle) | 2 us (stretch 1 us) | 1.31 us | 1.82 us | 1.07 us | extracted core | settle |
| Peak over final current at a phase start (overshoot, stretch) | 1.1 | 1.77 | 1.50 | 2.47 | extracted core | settle |
| Positive against negative full scale (balance) | 0.5% | 0.015% | 0.015% | 0.015% | extracted core | balance |
| Net charge of a +FS, reversal, -FS pulse | reported | 32.6 pC, 1.75% of a phase | 63.6 pC, 3.82% | 13.9 pC, 0.65% | extracted core | balance |
| 15 kohm against 1 kohm at 4.5 V after trim (compliance) | 1% | 0.14% | 0.36% | 0.11% | extracted core | compliance |
| DNL of the 511 to 512 step, 30 samples (dnl) | 0.75 LSB | -0.24 to +1.94 LSB, sample 12 outside (pending) | | | extracted core | dnl, tt |
| Code-0 intercept of the transfer, 30 samples (offset) | 5 LSB | -5.05 to +6.68 LSB, 5 outside (pending) | | | extracted core | offset, tt |
| Current at code 0 (zero_code) | 0.195 uA | 0.074 uA | 0.126 uA | 0.78 uA (pending) | extracted core | offset |
| Buffer phase margin, worst input level (buffer_pm) | 55 deg | 65.7 | 69.3 | 61.4 | schematic | buffer_ac |
| V-I sense loop phase margin, worst code and trim (vi_pm) | 55 deg | 55.9 | 55.0 | 51.6 (pending) | extracted core | vi_ac |
| V-I attenuator loop phase margin (vi_att_pm) | 55 deg | 74.9 | 69.4 | 80.8 | extracted core | vi_ac |
| The same at 4.5 V (vi_att_pm_4v5) | 55 deg | 73.7 | 69.4 | 76.6 | extracted core | vi_ac |
| Attenuator swing after large steps (att_cycle) | 1 mV | 2e-6 mV | 9e-7 mV | 2e-6 mV | extracted core | vi_step |
| Supply at 4 V to every bias current within 5% (startup) | 20 us | 0 us | 0 us | 0.75 us | extracted core | startup, signoff sim |
| Lowest terminal voltage, VDD first and VDD cycle (startup_vmin) | -0.3 V | -0.022 V | -0.045 V | -0.016 V | extracted core | startup, signoff sim |
| The same, 10 us VDDL dropout in a +FS phase (startup_dropout_vmin) | -0.3 V | -0.039 V | -0.032 V | -0.046 V | extracted core | startup_dropout, signoff sim |
| The same, 1 us RST_N pulse in a +FS phase (startup_reset_vmin) | -0.3 V | -0.039 V | -0.032 V | -0.046 V | extracted core | startup_reset, signoff sim |
| The same, 1 us VDDL dropout in a +FS phase (startup_short_dropout_vmin) | -0.3 V | -0.039 V | -0.032 V | -0.046 V | extracted core | startup_short_dropout, signoff sim |
| Electrode current while VDD rises, 1 us mean (startup_vdd_rise) | 0.2 uA | 0.070 uA | 0.035 uA | 0.068 uA | extracted core | startup, signoff sim |
| Lowest VDD at which the bridge gate opens (gate_vdd_open) | 2.0 V | 2.73 V | 3.06 V | 2.64 V | extracted core | gate |
| Supply power at full scale less the output (power) | 3 mW | 1.87 mW | | | extracted core | power |
| DAC droop over 1 ms at 85 C (droop) | reported | -0.18 LSB | -0.09 LSB | -0.38 LSB | schematic | droop |
| Sequencer checks (sequencer) | 0 failures | 0 of 22 | | | RTL | sequencer, Icarus |

The startup rows come from `signoff sim` runs of the four startup benches at each corner, after the startup sequence was split into them (see the design notes). The planted faults are caught: buffer_miller_slip (buffer_pm), att_cap_slip (att_cycle), vdd_detector_stale (gate_vdd_open) and, on the drawn core, mirror_cascode_swap (LVS). The power figure does not include the logic's own switching, because the logic runs as a d_cosim model. Two points have no row and are open. The net charge of a reversing pulse pair rose from about 0.6% of a phase to 0.65 to 3.82% with the offset repairs, and the DAC top plate dips to about -0.45 V while VDD ramps with VREF present (see the design notes).

Since that run the sense loop was compensated on a replica of the sense current, OTA2 and the buffer got larger input pairs, the attenuator's `g1` capacitor doubled, and the logic's reset waits for the VDD detector. Runs made during that work, all on the extracted core with `signoff sim` at the corner named: vi_pm 79.0 (tt), 90.5 (slow_cold) and 89.3 deg (fast_hot) in the core run; the offset bench's 30 samples within -3.88 to +2.76 LSB before the buffer change; dnl -0.27 to +0.17 LSB over its 30 samples with the 2 pF on `g1`; overshoot 1.36, 1.33 and 1.48 and settle 1.41, 1.60 and 1.07 us (settle); code 0 at fast_hot 0.68 uA (offset and function, still pending); net charge 0.59% of a phase (balance, tt); ramp_phase 197.0 uA (tt) and 222.3 uA (fast_hot). The table above is replaced by the next whole CI run.

## Layout

![The drawn core, vi on the left and hbridge on the right](doc/core_layout.png)

`make layout` draws the core from the cell netlists into `build/gds/vi.gds` and `build/gds/hbridge.gds`. The script `layout/core.py` flattens each cell, has Magic generate every device size once (under `build/magic`, where `terminals.txt` lists the pins of each generated device) and places the devices in rows by groups of instance names. Sizes and nets always come from the netlist, so a changed size or an added gate needs no edit of the script. Each pin leaves on a vertical metal2 stub into the channel above or below its row, each net has one metal3 track in a channel, and nets in more than one channel are joined by a vertical metal4 spine. Every port is labelled on metal3 in the top cell. `make layout-picture` renders the picture above.

In vi, M3 (16 units) sits either side of M2 and M6 in one row, and M5 (16 units) either side of M4 in the row below, with a dummy at each end and one under M6. The dummies have every terminal at VDD. M4 and each M5 unit have their own n-well, tied to d2 and d3 as in the netlist. The sense string, its taps and the tap tree share one group that is ordered along its signal nets and then reordered device by device while that shortens its high-impedance nets. These nets (the taps, the tree nodes, `tap`, `fb2`, `h`, `pg` and `fold`, set in `QUIET` in `layout/core.py`) take the lanes next to their row and their spine slots first, leave each transistor from whichever end of its source or drain stripe faces their track, raise a short transistor to the top of its row when they leave upwards, and have no other track in the lanes beside them. The reordering adds about 5 s to `make layout`. hbridge has rows of switches, level shifters and drive logic.

`signoff run signoff/core.toml` checks both cells in Magic and KLayout DRC and netgen LVS, extracts their capacitance and runs two block benches on the extracted netlists: vi_ac, and bridge, the V-I converter at full scale with trim 32 through the closed bridge into 15 kohm parallel 100 pF in each direction. The figures below are from the CI run of commit 4e0bb83.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| vi_pm, sense loop phase margin | at least 55 deg | 55.9 | 55.0 | 51.6 (not met, pending) |
| vi_att_pm, attenuator loop phase margin | at least 55 deg | 74.9 | 69.4 | 80.8 |
| balance, positive against negative full scale | at most 0.5% | 0.015 | 0.011 | 0.015 |

Both cells are clean in DRC and match in LVS, and the layout fault (a mirror row that takes M6 in place of M4) is caught by LVS. Extraction of the final netlists puts 5355 fF of wiring in vi and 2151 fF in hbridge. The sense loop, compensated on a replica of the sense current, has 79.0 (tt), 90.5 (slow_cold) and 89.3 degrees (fast_hot) on the drawn core (core sign-off on the branch's final netlists, not yet a CI run), see the design notes, V-I converter.

## Using the project

You need `signoff` (the project's sign-off command), ngspice 45 with XSPICE and the Icarus d_cosim shim, Icarus Verilog, Python 3.11 with pytest, and the SKY130 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure stands on the pending list.

Run the whole driver at typical (the function bench, which prints the full scale and the frame errors):

```
make typical
```

Draw the core (vi and hbridge) into `build/gds/`, and render its picture:

```
make layout
make layout-picture
```

Run each block's shortest bench at the crossings of the specification's ranges (outside CI, results in `doc/crossings.md`):

```
make crossings
```

Run the tests of the Python measurements and the trim procedure:

```
make test
```

`.ci/run` installs the Python test tools, builds the controller for co-simulation, draws the core, checks that the generated decks match their generator, runs the tests and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Benches

Whole-driver decks in `benches/` are written by `funistim/decks.py` (`make decks`), and their figures are computed after each run by `funistim/post.py`. The controller runs in them as a d_cosim model on Icarus. SCLK, CS_N, MOSI and RST_N are PWL sources with 2 ns edges through 50 ohm, with no pin capacitor because only the co-simulated logic reads them. The 20 MHz clock is an event-driven oscillator inside the co-simulation, because an analog clock pin made each run about ten times longer, and the controller's outputs reach the level shifters through a 0.35 ns delay and a 1.8 V buffer stage. VREF is fed through 100 ohm with no bypass capacitor, and the electrode is 15 kohm parallel 100 pF unless a bench says otherwise.

| Bench | What it runs |
|---|---|
| function | +FS, reversal to -FS, half scale, 15-bit and 17-bit frames, EN = 0, code 0, lowest terminal voltage |
| settle | a 0 to full-scale step from idle in each direction, 1% band from the CS_N edge |
| balance | a +FS phase, a reversal and a -FS phase of the same length, with the net charge |
| power | supply power at full scale, less the delivered current |
| startup | VDD first with VDDL held off for 10 us after VDD is up, then a +FS phase cut short by a VDD cycle with VDDL present, with the bias start-up time of both VDD rises, the lowest terminal voltage and the electrode currents |
| startup_dropout, startup_reset, startup_short_dropout | a +FS phase cut short by a 10 us VDDL dropout, a 1 us RST_N pulse or a 1 us VDDL dropout, through the re-arm, with the lowest terminal voltage and the electrode current after the return |
| dnl | codes 0, 32, 511, 512 and 1023 at the logic outputs, each after a 300 ns DAC reset as the logic makes it, into 1 kohm parallel 100 pF, under mismatch |
| offset | buffer, V-I converter and bridge from a DAC-level source through 1 kohm, codes 32 and 1023 for the transfer's code-0 intercept and code 0 before and after full scale, under mismatch at tt |
| vi_step | V-I converter stepped from full scale, from code 64 and from 0 V to half scale, with the swing and settling of the attenuator node, nominal and in 30 mismatch samples |
| buffer_ac, vi_ac | loop gain of the buffer and of both V-I loops, with the V-I output resistance |
| bridge | V-I converter and H-bridge at full scale, trim 32, 2.5 us in each direction, for the core's balance row |
| droop | held DAC output over 1 ms at 85 C with gmin at 1e-15 S |
| trim, compliance | the trim procedure (`funistim/trim.py`), then full scale against 200 uA, or 15 kohm against 1 kohm at 4.5 V |
| sequencer | the RTL sequencer in Icarus: guard interval after any bridge opening, reset while VDDL is absent |
| spi_flow | the stock OpenROAD flow of the logic on sky130_fd_sc_hd (`flow/run.sh`), with the worst setup and hold slack over the slow and fast libraries at a 5% derate, the routing, antenna and electrical violations, and the logic's power at typical |
| ramp | VDD rising slowly from 1.4 to 3.4 V with VDDL and RST_N up, then a +FS phase, with its current and the lowest terminal voltage |
| gate | bias and H-bridge with ARMED, bias_ok and vddl_ok high, through a first VDD ramp, returns after a fast and a slow fall, and dips to 0 V and 1 V, with the lowest VDD at which the gate opens |

The design review is in `doc/design_review.rst` and the failures met during design, with their causes and fixes, in `doc/design_notes.md`.
