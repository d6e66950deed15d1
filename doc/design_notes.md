# Design notes

Each note is a failure that was met while the driver was designed, with its cause and the fix. Figures are from schematic runs at the corner named.

## Whole driver and benches

- **An analog clock pin made the whole-driver runs too slow.** Driving CLK as a 20 MHz PWL pin through 50 ohm and 2 pF cost about 75 solver steps per cycle, so a 13 us power run took 108 s and the 75 us function run over 10 minutes. The clock now runs as an event-driven oscillator (d_osc) inside the controller co-simulation, which cut the same power run to 21 s with unchanged currents. SCLK, CS_N, MOSI and RST_N are still analog pins with 2 ns edges through 50 ohm and 2 pF.
- **Icarus cannot follow a rejected analog step.** The shim reports "time reversal" when ngspice retries a step that ended after a delivered event by more than one Verilog tick, which voids the run. The controller outputs were delayed by 0.35 ns, the co-simulation uses 10 ns ticks, and the whole-driver decks limit the analog step to 9 ns, so a retry can never reach back a whole tick. A function run at slow_cold with 50 ns steps had failed this way.
- **A clock made inside the Verilog wrapper broke the co-simulation.** With `always #25` in the wrapper, Icarus ran ahead of ngspice, and a rejected analog step gave "time reversal in Icarus Shim VPI", which voids a run. The clock moved to the XSPICE oscillator above, so Icarus only sees input events.
- **A floating terminal went to -0.4 V when the bridge opened.** With all four switches opened at the end of a phase, the charge of the 20 um switch gates pulled the terminal that had been at VSS to -0.39 V at tt, beyond the -0.3 V limit. The low switch of the last pair now stays closed between phases, and a high switch closes only after its own low switch has closed.
- **The logic woke with a valid frame after VDD returned.** The first VDDL-domain copy of vddl_ok was an inverter from VDD, which reads high while VDD is absent, so the logic kept a running phase through a VDD loss. The copy is now pulled up from VDDL and pulled down only by a powered vddl_ok, so it is low whenever VDD or VDDL is missing.
- **Text after `*` on a device line is not a comment in ngspice.** It was read as extra nodes. Inline reasons use `$`.
- **Parameter expressions inside `.control` do not evaluate.** Measures that need `{vdd}` are written as netlist `.meas` lines.
- **Devices longer than 20 um have no model bin.** The start-up pull-up of the bias uses three 20 um PFETs in series.

- **The bridge gate opened briefly at low VDD.** In the startup bench at tt, while VDD ramped up through about 1.6 V, bias_ok and vddl_ok read high and the ARMED level shifter was undefined, so arm_ok rose for a few nanoseconds and a low switch pulled both floating terminals from 0.47 V to VSS (116 uA for about 20 ns). This is open. bias_ok needs a VDD power-on condition.
- **Stale level shifters after a VDDL loss.** The level shifters hold their last state while VDDL is absent, so as VDDL returns a stale ARMED, EN and CODE could open the gate for a moment before the reset logic's outputs reach them. The startup bench did not show such a pulse at tt, but nothing prevented it. The gate is now blocked from any VDDL loss until ARMED has been seen low again (an SR latch in the hbridge cell).
- **A short common-mode spike as the gate re-arms.** After the 10 us VDDL dropout at tt both floating terminals sit near 1.0 V. When the re-armed logic closes the low switch of DIR = 0, that common-mode charge of the terminal capacitances flows through the probe as a spike of 1.19 mA lasting about a nanosecond (waveforms of the startup bench). No mirror current flows and EN stays low. The startup bench prints this peak, so read it as a charge of the order of a picocoulomb, not as a phase.
- **A VREF current pulse while VDD ramps.** With VREF present, each bit's VREF-side PFET cannot turn off until VDD nears VREF while the VSS-side NFET already conducts, so VREF draws up to 0.6 to 0.9 mA while VDD passes 1 to 2.5 V (DAC block runs). No junction is forward biased. This is open; the startup bench prints the peak.

## Bias

- **The bias current spreads from 0.63 to 1.72 times its typical value.** The beta multiplier on res_high_po gives 10.0 uA at tt, 6.3 uA at slow_cold and 17.2 uA at fast_hot, as 1/(mu R^2) predicts. Every consumer was checked at that spread rather than the narrower one first assumed.

## DAC

- **A node named `gnd` was ground.** ngspice treats `gnd` as node 0, which shorted a node inside the bit slice. The nodes were renamed.
- **Hold leakage.** The minimum-length reset NFET leaked about 45 pA at 85 C, a droop of -4.4 LSB in 1 ms. Long channels (L = 2 um on the output, 1 um on the LSB side) cut it to about 2 pA.
- **Reset memory.** A slower reset closed before the bit plates fell, which left a 511 to 512 step of -0.07 to -0.12 LSB. Only the closing of the reset is delayed now.
- **Reset offset.** The charge of the opening reset switch gave -0.16 LSB. A half-size dummy on the output cancels it to about +0.02 LSB.
- **Trapezoidal ringing.** With 1 us steps, trapezoidal integration rang the buffer output by about 1.5 mV. The droop deck uses gear.
- **Gain loss at the output node.** The 20 fF of buffer input and about 5 fF of wiring and reset switch put code 1023 about 9 LSB below VREF x 1023/1023 at tt. This is a gain error, which the full-scale trim removes. After gain correction the codes lie within 0.045 LSB.

## Buffer

- **Systematic offset of 0.5 to 1.2 mV.** The top mirror's drains sat 0.4 V apart and the cascodes were short. Longer cascodes and an L = 1 um output stage cut it to 0.02 to 0.2 mV.
- **Gain and offset collapsed at fast_hot.** Long cascode bias diodes pushed the cascodes into triode at 17 uA of bias. The diodes were shortened and checked at every corner.
- **Sinks in triode at slow_cold.** The first shortening went too far. The NMOS diode is now L = 6 um and the PMOS L = 5.5 um.
- **Input capacitance swing of 9 fF at slow_cold.** The PMOS tail stops following near 3 V, so its gate is no longer bootstrapped. Smaller input gates halved the swing.
- **Open: 1.85 mV of offset at 0.01 V and fast_hot.** Near 0 V the output NMOS is in triode and only the PMOS pair works. Longer cascodes and a wider output NMOS did not help.

## V-I converter

- **A node-name clash.** The mirror node `s2` was also a trim select line. The select lines are now `sel*` and `selb*`.
- **The attenuator loop oscillated at code 0.** With M1 off, a gate-to-drain Miller capacitor kicked the attenuator node below 0 V. The capacitor now goes into OTA1's folding node, and a 5 uA bleed keeps M1 on.
- **The sense loop was too fast at full scale.** Its gain includes gm2 x Rb, about 16 at full scale and 0.7 at code 16. Cascode compensation into OTA2's folding node and a low-gm OTA2 pair fixed it.
- **Phase margin at code 16.** At low codes the compensation capacitor loads the whole string. The capacitor sits at the middle of the string and OTA2's gm was lowered with it.
- **Low OTA gain and offset.** Loads and folding sinks were near triode. Longer sinks, wider loads and a higher cascode bias fixed them.
- **6 degrees of attenuator phase margin at fast_hot.** Long cascodes in OTA1 slowed its folding node. They went back to L = 2 um.
- **Output resistance of 2.9 Mohm.** M3 at L = 1 um was too short. M2 to M6 are now W = 24 um, L = 2 um, which gives 6.4 to 9.7 Mohm.
- **Open: current at code 0 at fast_hot** (1.18 uA in the V-I block runs, 1.13 uA in the whole driver after the fix below). At code 0 the mirror is in weak inversion, so the sense and attenuator loops have no gain and every systematic OTA offset appears at the tap. Impact ionization in the OTAs' output NMOS cascodes sets most of it: at tt the cascode on the `pg` side carries 13.1 nA of substrate current against 3.6 nA on the other side, which is 0.95 mV over the 11.6 uS input gm and matches the tap error. At fast_hot the PMOS loads of OTA2 are near triode as well, and the tap sits 8.7 mV above ground (2.6 mV through the attenuator from OTA1, 6.1 mV from OTA2). A second NMOS cascode is now stacked in both OTAs. In block runs it cut OTA2's substrate current on the `pg` side from 13.1 to 0.55 nA and the code-0 current to 0.029 uA (tt), 0.090 uA (slow_cold) and 0.96 uA (fast_hot). At fast_hot both OTA outputs also stop near VDD - 0.73 V (the PMOS load cascode in triode), so OTA2 cannot turn the mirror fully off, and the 5 uA bleed cannot pull the attenuator node to 0 V, which leaves it 4 to 5 mV high.
- **Zero-code and overshoot fixes pull against each other.** The harder the mirror is turned off at code 0, the longer OTA2 slews `pg` before the mirror conducts (150 to 200 ns at tt), and the further `pg` overshoots. A zero-code fix needs a clamp or pre-charge of `pg` with it.
- **Benches that hold ARMED high from the start saw no current after the re-arm latch went in.** The trim, compliance and DNL benches drive the logic outputs directly, and with ARMED high at the operating point the latch settled blocked and never saw ARMED low, so every full scale read zero. These benches now raise ARMED 200 ns into the run, as the logic does after its reset.
- **Overshoot at a phase start.** A 100 ns ramp of 0 to 3.3 V at the V-I input peaked the output at 2.8 (tt), 1.9 (slow_cold) and 3.3 (fast_hot) times full scale. The dead time came mostly from the cascode gate `vc`, which rose to about VDD - 0.9 V at code 0 and was pulled back only by the replica current through 1.7 pF of cascode gates. A 10 uA floor sink on `vc`, with its diode widened so that `vc` at full scale moves by about 10 mV, cut the peak to 1.29, 1.17 and 1.75 times full scale and the 1% settling of the V-I part to 401, 598 and 315 ns (V-I block runs). Fast_hot peak and slow_cold settling are still above the block targets of 1.3 times and 500 ns. In the whole driver the terminal current peaks at 1.28 (tt), 1.17 (slow_cold) and 1.74 (fast_hot) times full scale for 80 to 140 ns above 110% (settle bench), and settles to 1% in 0.65, 0.85 and 0.58 us.
- **Stacked cascode pins swapped.** The first netlist of the stacked cascode passed its gate and the existing cascode gate to OTA2 in swapped order, so the stack sat in triode and did nothing. The port order was fixed.
- **Smaller OTA1 sinks made the attenuator loop unstable.** At 7.5 uA the attenuator phase margin went negative. The sinks stay at 10 uA.

## Layout

The core is drawn by `make layout`, which reads the cell netlists, has Magic generate each device size once and places the devices in rows. Every pin leaves on metal2 into the channel above or below its row, each net has one metal3 track per channel, and nets in more than one channel are joined by a metal4 spine. The figures below are from `signoff run` on a copy of vi with its res_high_po at w = 1.41 um and each l scaled by 1.41.

- **Metal1 area of the unused gate contacts.** Magic's generator draws a gate contact above and below each transistor. On the 01v8 devices the top one is 0.29 by 0.23 um, under the 0.083 um² minimum (m1.6 in KLayout, met1.6 in Magic). The transistors are now generated with `topc 0`, and the gate is taken from the bottom contact.
- **Metal3 next to a MIM bottom plate.** The metal3 pad under the top-plate via sat 0.7 um from the bottom plate, which needs 1.2 um in KLayout (capm.2b_a) and 1.34 um in Magic (capm.11). The pad now starts 1.45 um below the plate.
- **Thick-oxide marker spacing.** With 0.6 um between NMOS devices, the edges of their hvi shapes were 0.6 um apart against the 0.7 um of hvi.2a. Devices without an n-well now sit 0.75 um apart, and any pair with an n-well, a capacitor or two different gate oxides sits 2 um apart.
- **No drawn width for w = 1 um.** res_high_po exists only at 0.35, 0.69, 1.41, 2.85 and 5.73 um. The script stops on any other width and draws nothing for that cell, so the vi cell is drawn only once its resistors are 1.41 um wide.
- **The bias block was missing in the block benches.** The core configuration lists only vi and hbridge, so `xbias` was an unknown subcircuit. The configuration now includes the bias netlist for every simulation.
- **A `.meas` line gave no vector in `.control`.** The bridge deck's averages came out in the log but were not visible to the `.control` block that prints the mismatch. The averages are now taken with `meas` inside `.control`.
- **Open: the sense loop loses 12 to 19 degrees after extraction.** The extracted vi_ac bench gives 47.0 (tt), 53.0 (slow_cold) and 42.2 deg (fast_hot) against 65.0, 65.9 and 61.3 deg on the schematic, below the 55 deg of the specification. The string and the tap tree are high-impedance nodes inside the loop. With the capacitance of the 64 taps, the tree nodes, `tap` and `fb2` removed from the extracted netlist, tt recovers to 61.5 deg, and the taps and the tree share the loss about equally. The first layout had about 50 fF on each tap and gave 44.3 deg at tt. Ordering each group along its signal nets, mirroring devices so that a chain connects on one side, and closer spacing cut the taps to about 10 fF and the tree nodes to about 10 fF (32 fF at most), which gave the figures above. Closing the row needs several times less capacitance on these nodes or more phase margin in the schematic.
