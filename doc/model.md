# Verilog-A model

`model/funistim.va` models the driver from its logic outputs to the electrode. The current that leaves ELA and returns into ELB is

    I = EN x sign(DIR) x G(TRIM) x (sum of the weights of the set CODE bits + offset) x L(V)

through one settling pole, which acts on the bracketed DAC-level signal (EN and DIR included). G(TRIM) is the measured transconductance scaled by the sense string below the selected tap. The tap of trim code k has 128 + 63 - k equal unit resistors below it, so G(k) = gain x 159 / (191 - k). This law comes from the string's resistances, and only the gain at trim 32 is measured. L(V) is a logistic of the driven terminal's voltage (V(ELA) - V(ELB) for a positive phase), which has fallen by 1% at the compliance voltage and moves with VDD. Logic inputs are thresholded at half of VDDL with a tanh 20 mV wide. OpenVAF compiles the model, and it holds only continuous-time operators.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VDDL, VSS | supply | VDD moves the compliance, VDDL sets the logic threshold |
| code0 to code9 | input | CODE at logic levels |
| en, dir | input | EN and DIR at logic levels, DIR high is positive |
| trim0 to trim5 | input | TRIM at logic levels |
| ELA, ELB | output | electrode terminals, each with 1 nS to VSS |

## Parameters

Each parameter is measured by the model bench at the corner's process, 27 C and 5.0 V, the conditions of the trim search.

| Parameter | Unit | Measured from |
|---|---|---|
| w0 to w9 | V | DAC into the buffer, the output step of each bit alone over code 0, each code after a 300 ns reset as the logic makes it, VREF through 100 ohm |
| gain | A/V | buffer, V-I converter and bridge at trim 32 from a DAC-level source (1 kohm and 3.2 pF) into 15 kohm parallel 100 pF, at the DAC's full code and at code 64, with the compliance factor of the run taken out |
| offset | V | the same line's intercept plus the DAC's output at code 0 |
| compliance, compliance_width | V | the same blocks at the full code with the terminal voltage ramped from 1.0 to 4.8 V in 8 us: the voltage where the current is 1% below its value at 1.5 V, and the logistic width from the 10% point |
| compliance_vdd | V | the supply of that run |
| pole | s | the full-code step of the V-I run, as the 1% settling time over ln 100 |

## Using the model

Compile it and load it before the netlist is read, for example with `pre_osdi` in the deck's control block:

```
openvaf model/funistim.va -o build/funistim.osdi
```

```
ndut VDD VDDL 0 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 en dir
+ trim0 trim1 trim2 trim3 trim4 trim5 ELA ELB fit
.model fit funistim_model gain=60.04u ...
.control
pre_osdi build/funistim.osdi
run
.endc
```

Note that the model has no output resistance, no DAC reset sequence and no phase-start overshoot, and that its code-0 current is the transfer's intercept, which can have either sign.

## Model bench

`signoff sim signoff/funistim.toml model --corner tt` compiles the model into the run folder, makes the block runs, searches the trim code on the model with the trim procedure's search, runs the model over all 1024 codes at that code and runs the transistors (whole driver, extracted core) at the same code, 27 C and 5.0 V. Every run also reads a res_high_po monitor, and the bench fails unless all of them drew the same current, so every run was at one temperature. The run folder gets `model_parameters.json` and the model's transfer in `transfer.csv`.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| model.fs_error_pct, model against transistors (row model_fs, at most 0.5%) | 0.071% | 0.098% | 0.108% |
| model.fs_model_ua | 200.08 | 199.49 | 200.09 |
| model.fs_transistor_ua | 200.22 | 199.68 | 200.31 |
| model.trim_code | 35 | 52 | 11 |
| model.gain (uA/V at trim 32) | 60.04 | 53.31 | 69.40 |
| model.offset_lsb | 0.15 | 0.32 | 0.17 |
| model.compliance_v | 4.443 | 4.424 | 4.398 |
| model.compliance_width_v | 0.110 | 0.124 | 0.121 |
| model.pole_ns | 198 | 213 | 146 |
| model.inl_lsb (row inl_model, stretch, 0.5 LSB) | 0.18 (code 127) | 0.17 (code 255) | 0.30 (code 127) |
| bench time | 153 s | 141 s | 161 s |

These come from `signoff sim` runs of the model bench, one corner each, with the DAC, buffer and bias from their schematics and vi and hbridge from their extraction, while one other ngspice ran beside them. The model's INL follows the weights, whose sum falls short of the DAC's full code by the superposition error (see the design notes, Model).

The dac_weights bench runs the DAC's block run at the corner's own supply and temperature and prints the 511 to 512 step from those two codes (row dac_step, within 0.75 LSB), the MSB's weight error and the superposition error. It reads 0.059 (tt), 0.114 (slow_cold) and 0.029 LSB (fast_hot) (`signoff sim`, schematic DAC). The planted fault msb_unit_missing drops one of the MSB's 16 unit capacitors, which gives -32.96 LSB in the dac_step row and 16.3 LSB at code 511 in the model's INL (tt, on a patched copy).
