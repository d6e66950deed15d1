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

A frame is 16 bits, MSB first: EN (bit 15), DIR (bit 14, 1 is positive), four ignored bits and CODE (bits 9 to 0). It loads when CS_N rises after exactly 16 SCLK rising edges. A phase that reverses DIR, and any phase that closes the pair opposite to the last one, waits for a 160-cycle (8 us) interval after the bridge opened, and EN falls by itself 21,000 cycles after a load.

## Results

All figures come from schematic simulations with junction areas and estimated wire loads. No block is drawn yet, and nothing here comes from the model or an extracted layout. The run column names the `signoff` bench and corner that made the figure.

| Figure | Limit | Result | Run |
|---|---|---|---|
RESULTS_TABLE

The power figure does not yet include the logic's own switching, because the logic runs as a d_cosim model in the whole-circuit benches. The rows of `signoff/pending` are still open, each with its reason.

## Using the project

You need `signoff` (the project's sign-off command), ngspice 45 with XSPICE and the Icarus d_cosim shim, Icarus Verilog, Python 3.11 with pytest, and the SKY130 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure stands on the pending list.

Run the whole driver at typical (the function bench, which prints the full scale and the frame errors):

```
make typical
```

Run the tests of the Python measurements and the trim procedure:

```
make test
```

`.ci/run` installs the Python test tools, builds the controller for co-simulation, checks that the generated decks match their generator, runs the tests and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Benches

Whole-driver decks in `benches/` are written by `funistim/decks.py` (`make decks`), and their figures are computed after each run by `funistim/post.py`. The controller runs in them as a d_cosim model on Icarus. SCLK, CS_N, MOSI and RST_N are PWL sources with 2 ns edges through 50 ohm and 2 pF. The 20 MHz clock is an event-driven oscillator inside the co-simulation, because an analog clock pin made each run about ten times longer, and the controller's outputs reach the level shifters through a 0.35 ns delay and a 1.8 V buffer stage. VREF is fed through 100 ohm with no bypass capacitor, and the electrode is 15 kohm parallel 100 pF unless a bench says otherwise.

| Bench | What it runs |
|---|---|
| function | +FS, reversal to -FS, half scale, 15-bit and 17-bit frames, EN = 0, code 0, lowest terminal voltage |
| settle | a 0 to full-scale step from idle in each direction, 1% band from the CS_N edge |
| balance | a +FS phase, a reversal and a -FS phase of the same length, with the net charge |
| power | supply power at full scale, less the delivered current |
| startup | VDD first with VDDL held off 100 us, VDDL dropped 10 us in a pulse, VDDL first, bias start-up time and peak electrode currents |
| dnl | codes 0, 32, 511, 512 and 1023 at the logic outputs into 1 kohm parallel 100 pF, under mismatch |
| buffer_ac, vi_ac | loop gain of the buffer and of both V-I loops, with the V-I output resistance |
| droop | held DAC output over 1 ms at 85 C with gmin at 1e-15 S |
| trim, compliance | the trim procedure (`funistim/trim.py`), then full scale against 200 uA, or 15 kohm against 1 kohm at 4.5 V |
| sequencer | the RTL sequencer in Icarus: guard interval after any bridge opening, reset while VDDL is absent |

The design review is in `doc/design_review.rst` and the failures met during design, with their causes and fixes, in `doc/design_notes.md`.
