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

All figures come from schematic simulations with junction areas and estimated wire loads, made by `signoff run signoff/funistim.toml` as `.ci/run` calls it. Nothing here comes from the model, and only the startup and gate rows come from an extracted layout (vi and hbridge extracted, the other blocks schematic). The drawn core has its own figures under Layout. The run column names the bench and the corners of that run.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Full scale before trim, middle code (function_tt) | 190 to 210 uA at tt | 198.0 uA at tt; 178.9 uA at slow_cold and 222.8 uA at fast_hot (not held) | function, three corners |
| Frame errors of the function sequence (function) | 0 | 0 at tt and slow_cold; 1 at fast_hot (code 0 leaves 1.13 uA), pending | function, three corners |
| Current at code 0 after a frame | 1 LSB (0.2 uA) | 0.068 uA (tt), 0.119 uA (slow_cold), 1.13 uA (fast_hot) | function, three corners |
| Lowest terminal voltage | -0.3 V | -0.197 V (tt), -0.190 V (slow_cold), -0.204 V (fast_hot) | function, three corners |
| Full-scale error after trim, worst of 4.5, 5.0, 5.5 V (trim) | 1% | 0.28% (tt, code 34), 0.25% (slow_cold, code 51), 0.30% (fast_hot, code 10) | trim, three corners |
| Drift of the trimmed full scale over -20 to 85 C (trim_drift) | reported | 2.10% (tt), 2.09% (slow_cold), 2.07% (fast_hot) | trim, three corners |
| Trim step around the chosen code |  | 0.63 to 0.64% (tt), 0.71 to 0.72% (slow_cold), 0.55 to 0.56% (fast_hot) | trim, three corners |
| Settling to 1%, 0 to full scale, worse direction (settle) | 2 us (stretch 1 us) | 0.65 us (tt), 0.85 us (slow_cold), 0.58 us (fast_hot) | settle, three corners |
| Positive against negative full scale (balance) | 0.5% | 0.015% at each corner | balance, three corners |
| Net charge of a +FS, reversal, -FS pulse | reported | 11.7 pC, 0.62% of one phase (tt); 0.61% (slow_cold); 0.43% (fast_hot) | balance, three corners |
| 15 kohm against 1 kohm at 4.5 V after trim (compliance) | 1% | 0.14% (tt), 0.36% (slow_cold), 0.11% (fast_hot) | compliance, three corners |
| DNL of the 511 to 512 step, 30 fixed-seed samples (dnl) | 0.75 LSB | -0.29 to +0.19 LSB | dnl, tt, 30 samples |
| Buffer phase margin, worst input level (buffer_pm) | 55 deg | 78.9 (tt), 81.6 (slow_cold), 77.3 (fast_hot) | buffer_ac, three corners |
| V-I sense loop phase margin, worst code and trim (vi_pm) | 55 deg | 62.6 (tt), 63.4 (slow_cold), 58.4 (fast_hot) | vi_ac, three corners |
| V-I attenuator loop phase margin (vi_att_pm) | 55 deg | 79.5 (tt), 79.9 (slow_cold), 84.4 (fast_hot) | vi_ac, three corners |
| Mirror output resistance at full scale | 5 Mohm (plan) | 10.0 (tt), 5.6 (slow_cold), 11.4 Mohm (fast_hot) | vi_ac, three corners |
| Supply at 4 V to every bias current within 5% (startup) | 20 us | 0 us at tt and slow_cold (already within 5% at 4 V), 0.75 us at fast_hot | startup, three corners, extracted |
| Lowest terminal voltage over every startup case (startup_vmin) | -0.3 V | -0.040 V (tt), -0.034 V (slow_cold), -0.050 V (fast_hot) | startup, three corners, extracted |
| Electrode current over any 1 us while VDD rises (startup_vdd_rise) | 0.2 uA | 0.076 (tt), 0.039 (slow_cold), 0.076 uA (fast_hot) | startup, three corners, extracted |
| Raw peak electrode current while VDD rises | reported | 115 (tt), 110 (slow_cold), 122 uA (fast_hot), in spikes of about 1 ns that carry about 50 fC each and almost no net charge | startup, three corners, extracted |
| Lowest VDD at which the bridge gate opens, over a first ramp, two returns from 0 V and dips to 0 V and 1 V (gate_vdd_open) | 2.0 V | 2.73 V (tt), 3.06 V (slow_cold), 2.64 V (fast_hot) | gate, three corners, extracted |
| Peak electrode current with VDDL held off, VDD first | no phase | 5.1 (tt), 7.4 (slow_cold), 3.8 uA (fast_hot) for about 2 ns as VDD passes 1.2 to 1.5 V | startup, three corners, extracted |
| Peak electrode current after VDD returns with no frame | no current | below 0.001 uA at each corner | startup, three corners, extracted |
| Peak electrode current after a 10 us VDDL dropout in a pulse | no phase | 119 (tt), 110 (slow_cold), 135 uA (fast_hot) for about 1 ns as the gate re-arms after the guard (see the design notes); no phase starts | startup, three corners, extracted |
| Peak VREF current while VDD ramps from 0 | reported | 0.76 mA (tt), 0.62 mA (slow_cold), 0.89 mA (fast_hot); 0.25 (tt), 0.17 (slow_cold) and 4.6 nA (fast_hot) while VDD is 0 | startup, three corners, extracted |
| Supply power at full scale less the output (power) | 3 mW | 1.82 mW | power, tt |
| DAC droop over 1 ms at 85 C (droop) | reported | -0.18 (tt), -0.09 (slow_cold), -0.39 LSB (fast_hot) | droop, three corners at 85 C |
| Sequencer checks (sequencer, own row) | 0 failures | 0 of 22 checks failed | sequencer, Icarus |

The power figure does not yet include the logic's own switching, because the logic runs as a d_cosim model in the whole-circuit benches. The rows of `signoff/pending` are still open, each with its reason. Four points are open beyond the rows: a phase start overshoots at the terminal to 1.28 (tt), 1.17 (slow_cold) and 1.74 (fast_hot) times full scale for 80 to 140 ns (settle bench), VREF draws up to 0.9 mA while VDD ramps, and on a slow VDD rise ARMED can rise before the VDD level detector trips, which leaves the bridge gate blocked until the next reset. The startup bench takes 8 to 11 minutes a corner on the extracted core, against 2 minutes in the plan's budget. The design notes give the measurements.

## Layout

![The drawn core, vi on the left and hbridge on the right](doc/core_layout.png)

`make layout` draws the core from the cell netlists into `build/gds/vi.gds` and `build/gds/hbridge.gds`. The script `layout/core.py` flattens each cell, has Magic generate every device size once (under `build/magic`, where `terminals.txt` lists the pins of each generated device) and places the devices in rows by groups of instance names. Sizes and nets always come from the netlist, so a changed size or an added gate needs no edit of the script. Each pin leaves on a vertical metal2 stub into the channel above or below its row, each net has one metal3 track in a channel, and nets in more than one channel are joined by a vertical metal4 spine. Every port is labelled on metal3 in the top cell. `make layout-picture` renders the picture above.

In vi, M3 (16 units) sits either side of M2 and M6 in one row, and M5 (16 units) either side of M4 in the row below, with a dummy at each end and one under M6. The dummies have every terminal at VDD. M4 and each M5 unit have their own n-well, tied to d2 and d3 as in the netlist. The sense string, its taps and the tap tree share one group that is ordered along its signal nets and then reordered device by device while that shortens its high-impedance nets. These nets (the taps, the tree nodes, `tap`, `fb2`, `h`, `pg` and `fold`, set in `QUIET` in `layout/core.py`) take the lanes next to their row and their spine slots first, leave each transistor from whichever end of its source or drain stripe faces their track, raise a short transistor to the top of its row when they leave upwards, and have no other track in the lanes beside them. The reordering adds about 5 s to `make layout`. hbridge has rows of switches, level shifters and drive logic.

`signoff run signoff/core.toml` checks both cells in Magic and KLayout DRC and netgen LVS, extracts their capacitance and runs two block benches on the extracted netlists: vi_ac, and bridge, the V-I converter at full scale with trim 32 through the closed bridge into 15 kohm parallel 100 pF in each direction. The figures below are from that run.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| vi_pm, sense loop phase margin | at least 55 deg | 55.9 | 55.0 | 51.6 (not met) |
| vi_att_pm, attenuator loop phase margin | at least 55 deg | 73.5 | 73.8 | 73.2 |
| balance, positive against negative full scale | at most 0.5% | 0.015 | 0.011 | 0.015 |

Both cells are clean in DRC and match in LVS, and the layout fault (a mirror row that takes M6 in place of M4) is caught by LVS. Extraction puts 4837 fF of wiring in vi and 2151 fF in hbridge. The sense loop loses 5 to 9 degrees against the schematic (61.7, 59.7 and 60.7 deg) to the capacitance of the string taps (4.9 fF each on average) and the tree nodes (6.4 fF), see the design notes, Layout.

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
| startup | VDD first with VDDL held off for 10 us after VDD is up, VDDL dropped 10 us and 1 us and a 1 us RST_N pulse in +FS pulses, VDD cycled with VDDL present, bias start-up time, lowest terminal voltage and electrode currents |
| dnl | codes 0, 32, 511, 512 and 1023 at the logic outputs, each after a 300 ns DAC reset as the logic makes it, into 1 kohm parallel 100 pF, under mismatch |
| offset | buffer, V-I converter and bridge from a DAC-level source through 1 kohm, codes 32 and 1023 for the transfer's code-0 intercept and code 0 before and after full scale, under mismatch at tt |
| vi_step | V-I converter stepped from full scale and from code 64 to half scale, with the swing and settling of the attenuator node |
| buffer_ac, vi_ac | loop gain of the buffer and of both V-I loops, with the V-I output resistance |
| bridge | V-I converter and H-bridge at full scale, trim 32, 2.5 us in each direction, for the core's balance row |
| droop | held DAC output over 1 ms at 85 C with gmin at 1e-15 S |
| trim, compliance | the trim procedure (`funistim/trim.py`), then full scale against 200 uA, or 15 kohm against 1 kohm at 4.5 V |
| sequencer | the RTL sequencer in Icarus: guard interval after any bridge opening, reset while VDDL is absent |
| gate | bias and H-bridge with ARMED, bias_ok and vddl_ok high, through a first VDD ramp, returns after a fast and a slow fall, and dips to 0 V and 1 V, with the lowest VDD at which the gate opens |

The design review is in `doc/design_review.rst` and the failures met during design, with their causes and fixes, in `doc/design_notes.md`.
