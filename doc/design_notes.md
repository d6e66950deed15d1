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
- **The phase timeout ran past 1 ms.** With 21,000 cycles a phase whose next frame was lost ran 1.05 ms. The timeout is now 19,990 cycles, and the sequencer testbench checks that EN falls between 999.0 and 999.8 us after the CS_N edge of the load, which leaves 200 ns for the level shifters and the bridge.
- **Every sequence starts 8 us later.** Once ARMED waited for the guard from reset, the settle bench read 4.75 us for the positive step, because its first frame came at 1 us and waited until ARMED rose at about 8.6 us. Every whole-driver deck now sends its first frame 8 us later.
- **A full save made the startup run take 1.8 GB.** Saving only the seven vectors that the measures and the waveform file read cut the run to 0.62 GB at tt. Its time did not fall as much, because what is saved does not change the time points.
- **Devices longer than 20 um have no model bin.** The start-up pull-up of the bias uses three 20 um PFETs in series.

- **The bridge gate opened briefly at low VDD.** In the startup bench at tt, while VDD ramped up through about 1.6 V, bias_ok and vddl_ok read high and the ARMED level shifter was undefined, so arm_ok rose for a few nanoseconds and a low switch pulled both floating terminals from 0.47 V to VSS (116 uA for about 20 ns, 2 pC). The gate now also needs a VDD level detector in the hbridge cell: three equal diode-connected PFETs, each in its own well, divide VDD by three at any current, and an NFET on the tap trips against a weak pull-up whose strength halves once it has tripped. In cell runs with a 10 us ramp it rises at 2.7 V (tt), 3.1 V (slow_cold) and 2.3 V (fast_hot), about 0.4 V higher with a 1 us ramp, and falls back 0.4 to 1 V lower. A gate capacitor holds its internal node at VDD on a fast ramp, because a first version with an NFET-stack load let the output follow VDD up to 1.5 V. The detector draws about 4 uA at 5 V.
- **Stale level shifters after a VDDL loss.** The level shifters hold their last state while VDDL is absent, so as VDDL returns a stale ARMED, EN and CODE could open the gate for a moment before the reset logic's outputs reach them. The startup bench did not show such a pulse at tt, but nothing prevented it. The gate is now blocked from any VDDL loss until ARMED has been seen low again (an SR latch in the hbridge cell).
- **A re-arm onto a charged electrode.** A 1 us RST_N pulse or VDDL dropout in a +FS phase into 15 kohm parallel 100 pF dropped ARMED, all four switches opened, and the logic came back with DIR = 0 and no guard, so 100 ns later the low switch of ELA closed while the electrode still held about 1.4 V. ELB fell to -0.85 V with a 5.3 mA spike at tt. Three changes remove it. The logic runs the 160-cycle guard from every reset and raises ARMED only after it, and a frame that arrives earlier waits for ARMED. The low switch chosen by DIR is held in a latch that is transparent only while the gate is open, so the last pair's low switch stays closed through a gate closure, and DIR reaches that latch through a dead-time delay, so the gate closes first when the reset clears both together. While the gate is closed a weak NFET (W/L = 1/2) drains each terminal. It carries about 250 uA, so the far terminal of a charged electrode only moves by that current times the on-resistance of the held low switch. With these the lowest terminal of every startup case is -0.039 V at tt (the 1 us VDDL dropout), schematic.
- **A floating pair of terminals during the low-side change.** The low switches changed over break-before-make, so both terminals floated for the dead time. They now make before they break, which is safe because the pair changes only after the guard interval.
- **Nanosecond spikes of the electrode probe.** Every switch event moves the common mode of both terminals by a few tens of millivolts, and the probe then reads the charge of the 100 fF route and junction capacitance of the far terminal, up to 180 uA on the schematic and 235 uA on the extracted core (fast_hot) for well under a nanosecond (peak figures of the startup bench). That is a charge of tens of femtocoulombs. The VDD-rise figure therefore averages the probe current over 1 us, which still reads 2 uA for the 2 pC of the low-VDD gate opening above.
- **The VDD-rise row no longer sees a fault of the VDD level detector.** With the detector's sense NFET taken from two thirds of VDD instead of the one-third tap, the detector rises at 1.72 V instead of 2.72 V (hbridge cell run, tt, 10 us ramp), but the startup bench on the extracted core read 0.0762 uA against 0.0761 uA without the fault (tt). Schematic runs of the bench at tt with arm_ok probed, with and without the fault, show why. In both runs arm_ok stays low through the first ramp, where VDDL is absent, and through the second until ARMED rises at 153.6 us with VDD at 4.8 V, because the logic is still in reset or running its guard. The row therefore guards the electrode rather than the detector, so it carries no planted fault of the detector, and a [[fault]] entry would also rerun the whole startup bench at three corners. The averaging is checked by the tests of the startup figures, where a 2 pC pulse in a VDD ramp reads 2 uA.
- **The startup run took 8 to 11 minutes a corner.** The single sequence of 166 us took 27,829 time points and 336 s at fast_hot on one core (signoff sim, extracted core), against 2 minutes in the plan's budget. Two thirds of the points sat at the 9 ns step limit between events. Most of the rest followed the 2 ns edges of the SPI pins (about 13 points an edge), the start of each phase (about 800 points in its first 0.5 us) and the supply edges. The co-simulated clock adds almost no time points, because a deck with the controller alone and RC loads took 2,272 points for 20 us, where the 9 ns limit alone gives 2,222. Two changes cut the run time.

  The cases now run in four benches, which CI runs side by side. The startup bench keeps the first 46 us of the single run (VDD first with VDDL held off, then the first +FS phase) and cuts that phase with the VDD cycle. The three cut benches start with both supplies up at time 0 and RST_N released at 0.5 us, as the function bench does, and send their frame at 9 us. Every cut comes 10 us after its frame starts, 6.6 us into the phase, and every dropout, pulse and measuring window keeps its length, so each case sees the events that it saw in the single run. The row startup_vmin now covers the startup bench, and each cut has a row of its own with the same -0.3 V limit.

  | Bench | Case | Simulated |
  |---|---|---|
  | startup | VDD first with VDDL held off for 10 us, then a +FS phase cut by a VDD cycle (10 us fall, 15 us off, 10 us rise) with VDDL present | 93 us |
  | startup_dropout | a +FS phase cut by a 10 us VDDL dropout | 39 us |
  | startup_reset | a +FS phase cut by a 1 us RST_N pulse | 29 us |
  | startup_short_dropout | a +FS phase cut by a 1 us VDDL dropout | 29 us |

  The step limit of the startup decks is 19 ns instead of 9 ns. ngspice cuts a step back to a logic output that came inside it and redoes it, and a redo that fails and falls a whole 10 ns tick behind Icarus voids the run with a time reversal. The 9 ns limit made that impossible. With 19 ns the redo must be cut back by more than half, which no run has done: none printed a time reversal, and none printed that the analog time fell behind the co-simulation, which any redo that ends before the output prints. Should a cell change ever make a startup run report a time reversal, set `STARTUP_STEP_LIMIT` in `funistim/decks.py` back to 9 ns, at about 1.5 times the time points.

  | Bench | tt | slow_cold | fast_hot |
  |---|---|---|---|
  | startup | 8464 points, 139 s | 8720 points, 137 s | 8239 points, 138 s |
  | startup_dropout | 4741 points, 64 s | 5172 points, 95 s | 4539 points, 77 s |
  | startup_reset | 4011 points, 73 s | 4418 points, 78 s | 3860 points, 73 s |
  | startup_short_dropout | 4187 points, 81 s | 4638 points, 76 s | 4044 points, 77 s |

  These are ngspice times of signoff sim runs on the extracted core, two at a time on a machine whose load average was 5 to 8. Run by hand beside the single run at fast_hot, the startup bench took 144 s against 424 s, a third of it, which puts it at about 115 s on the load at which the single run took 336 s. Alone at a load average of about 4, the startup bench took 119 s of ngspice and 131 s in all at fast_hot (signoff sim). The rows moved by less than 1.5% against the single run of the CI run of commit 4e0bb83: startup time 0, 0 and 0.751 us, lowest terminal voltage -0.039, -0.045 and -0.046 V over the four benches, and VDD-rise current 0.070, 0.035 and 0.068 uA (tt, slow_cold, fast_hot).

  Two other ways were tried and dropped. A 29 ns step limit cut the time points by another 20%, but the 1 us VDDL dropout at fast_hot then read -0.026 V instead of -0.046 V, so its dip was no longer resolved. A longer output latency of the logic (d_cosim delay of 10 or 20 ns with steps of 19 or 29 ns), with which ngspice never cuts a step back, moved every logic output against the supply and reset edges. With 20 ns the startup bench at fast_hot lost its +FS phase in each of four signoff sim runs, while the same deck and files run by hand in the same folder delivered it. With the long delay d_cosim posts most outputs from the call that accepts a step, which the 1 ns delay does only for an output that falls within 1 ns of the step's end. The cause of the lost phase was not found.
- **A VREF current pulse while VDD ramps.** With VREF present, each bit's VREF-side PFET cannot turn off until VDD nears VREF while the VSS-side NFET already conducts, so VREF draws up to 0.76 (tt), 0.62 (slow_cold) and 0.89 mA (fast_hot) while VDD passes about 1 to 2.5 V. The startup bench on the extracted core and DAC block runs (10 us ramp, code 0, VDDL absent) give the same peaks. In the block runs the plate switches carry 467, 387 and 549 uA of it (at most 112, 94 and 129 uA in a 16-unit bit), and the VREF-supplied inverters that drive the VSS-side PFETs carry 29, 24 and 35 uA each, for about 1 us. The bottom plates never go more than 0.5 mV below VSS or above VREF, so no switch junction is forward biased and no switch sees more than VREF from drain to source. When the plates fall back to VSS, from VDD = 1.24 to 1.29 V on, the DAC output (the top plate of the array) follows them to -0.45 (tt), -0.48 (slow_cold) and -0.40 V (fast_hot) and stays below -0.1 V for 0.82 us, until the reset switches clear it. That forward-biases the n+ drains of the reset switches by at most 0.48 V while no frame can be valid. Its junction current was not measured. No row covers the pulse, and the startup bench prints its peak.
- **The extracted whole driver ran for over 26 minutes a bench.** With vi and hbridge taken from their extraction, the function bench took 26 minutes at tt and passed the 30-minute limit at fast_hot. Step sizes showed 30 ps steps for as long as an SPI frame lasted, because each logic pin was driven through 50 ohm into 2 pF and the solver followed every edge of that 100 ps time constant. The logic pins now have no capacitor (only the co-simulated logic reads them), every simulation uses the KLU solver, and the co-simulated decks keep ngspice's default trtol of 7 and save only the vectors they measure. The function bench then took 16 minutes at tt with the limit cycle below still in the circuit and about 3 minutes a corner without it (function and settle runs at three corners, extracted core).
- **More net charge after the offset repairs.** The balance bench's net charge of a +FS phase, a reversal and a -FS phase of the same length rose from 0.62% (tt), 0.61% (slow_cold) and 0.43% (fast_hot) of one phase at the first landing to 1.75%, 3.82% and 0.65% (CI run of commit 4e0bb83, extracted core), while the two full-scale currents still agree within 0.015%. A rerun at tt (33.9 pC, extracted core, with the buffer, DAC and logic signals saved) splits it in two. The -FS phase ran 50 ns shorter, because it starts one clock cycle after the guard's 8 us (EN at 30.55 us) while the frame that ends it came 10 us after the reversal's frame, which accounted for 9.9 pC. That frame now comes 50 ns later, and the rerun reads 24.0 pC (1.28% of a phase). Its current also starts about 100 ns later after EN (about 650 against 550 ns) with the same buffer edge, and that accounts for the rest. Before it the mirror was cut off from full scale 8 us earlier, while before the +FS phase it had idled at code 0 since the start. The sense loop's state at code 0 was not traced further. The slow start of the sense loop from code 0 is therefore the circuit's part of the figure. With the sense loop compensated on a replica of the sense current it reads 0.58% (tt), 0.23% (slow_cold) and 0.06% (fast_hot) of a phase (balance bench, extracted core, `signoff run` on e50fd6b), within the first landing's figures again.
- **Some mismatch samples run ten times longer.** In `signoff run` on 726f946, offset samples 20, 22, 23 and 26 took 460 to 520 s against about 30 s for the others, and dnl sample 20 took 1176 s against about 130 s. Offset sample 20 needed 20,544 time points against 1,390 in sample 19, and its attenuator node sat 4.1 mV from its target at code 32 against 1.1 mV. The figures of these samples are within their rows. The cause, perhaps a small oscillation of a loop at low codes in these samples, was not traced, and it is the largest single part of the CI time on the pending list.
- **The offset samples ran twice over.** The offset bench ran its own 30 mismatch samples of the buffer, V-I converter and bridge for the offset row, while the dnl bench ran 30 samples of the whole driver that already held codes 32 and 1023. The offset row now takes its code-0 intercept from the dnl bench, which holds code 32 for 7 us (as the offset bench did, because the sense loop can take 4 us to turn the mirror on from code 0) and prints the buffer, attenuator and tap errors at code 32. The intercept now includes the DAC. The offset bench runs at the three corners without mismatch for the zero_code row. At tt without mismatch the dnl bench reads -0.017 LSB of offset, -0.043 LSB of DNL and 0.047 uA at code 0 with EN held high, in 133 s (`signoff sim` of dnl at tt, extracted core).
- **The dnl bench holds every mismatch figure of the whole chain.** It now holds codes 0, 32, 128, 256, 511, 512, 768 and 1023, drives EN low at code 0 as the logic does, and prints the INL against the line through codes 32 and 1023, the code-0 current, and the peak-to-peak swing of the buffer output and of the electrode current over the last microsecond of every code. With eight codes the nominal run took 200 s at tt against about 110 s with five. The time points showed why: a settled hold takes 20 points a microsecond at the 50 ns step limit, while each DAC reset and load took 500 to 700 points with a median step of 36 ps, so the codes cost time and the holds do not. With trtol=20 the run took 110 s, and the held currents moved by under 0.01 LSB, because reltol sets a settled value and the truncation error only the path to it. Over its 30 samples at tt (signoff sim on 6e57280, extracted core) the 511 to 512 step reads -0.25 to +0.19 LSB, the offset -3.10 to +1.86 LSB, the code-0 current 2.7e-5 uA, the buffer's swing 2.9 uV and the current's 0.2 nA in every sample, and the samples took 95 to 142 s each.
- **The co-simulated decks ran at 9 ns steps where 19 ns serve.** The function, settle, balance, power, electrode and ramp decks kept every step below the 10 ns tick of the logic, while the startup decks already ran at 19 ns. At 19 ns the function bench took 226 s against 373 s at fast_hot, the electrode bench 191 s against 297 s and the settle bench 126 s against 239 s, and their figures moved by under 1 mV, 0.01 uA and 0.05 us (signoff sim, extracted core, against the CI run of ef8d03b). The settle time at fast_hot moved from 1.14 to 1.09 us, because the current at 1.1 us lies 0.2 uA inside the 1% band. The trim and compliance runs took a 10 ns step limit from their print step, and at 50 ns and trtol=20 they took about 20 s a run against 50 s with the same full scale to 1 nA.
- **ngspice's default reltol lost a phase of the startup bench.** At reltol=1e-3 the electrode bench took a third less time with figures within 1 mV, but the startup bench at fast_hot read 0.0002 uA for its +FS phase against 221.5 uA, so every whole-driver deck kept reltol=1e-4.

## H-bridge

The gate bench drives ARMED, bias_ok and vddl_ok high, so that only the VDD level detector (hb_por) holds the bridge gate, and prints the lowest VDD at which arm_ok rises above half VDDL over a first ramp, two returns from 0 V and three dips.

- **The VDD level detector kept a stale high output after a VDD loss.** When VDD fell, `ok` followed it down through the output PFET and was left at 0.28 to 0.38 V, and the divider left about 0.55 V on `tap`, because its PFET diodes stop conducting well above 0 V. The sense NFET then held `low` down when VDD returned, and the detector read high from about 1 V, at 0.82 (tt), 0.88 (slow_cold) and 1.10 V (fast_hot) of `ok` at VDD = 1.0, 0.9 and 1.1 V, instead of tripping at 2.3 to 3.1 V (hbridge cell runs, 10 us ramp down and up). In the gate bench the old detector opens the gate at 0.90 V after a 15 us loss (tt, extracted hbridge), so it is kept as the planted fault of the row gate_vdd_open. The detector now stores VDD less one NFET threshold on a 64 um² gate capacitor (`keep`), which a diode lets follow VDD up but not down. Once VDD is a PFET threshold below `keep`, one PFET pulls `low` up and a second one drives `clear`, which empties `tap` through an NFET. `clear` has a pull-down of three long NFETs on VDD, so the reset releases as VDD returns to about 1 V below `keep`. Both PFETs sit in a well on `keep`, because a well on VDD would drain the charge into a falling VDD. From a cold start `keep` stays below VDD and none of this conducts, so the first trip is unchanged and the detector still draws 2.3 uA at 5 V (tt, cell run). After a short loss it trips later, at up to 3.5 V (slow_cold, 1 us return, cell run).
- **A coupling capacitor on `tap` did not survive extraction.** A first fix coupled `tap` to VDD with a small gate capacitor, so that a fall took `tap` down with VDD. In schematic cell runs the detector rose at 2.1 V or more in every case, but the layout puts about 10 fF of wiring from `tap` to VSS, and with the extracted hbridge a return after a 15 us loss opened the gate at 0.97 V at slow_cold. The ratio of two small capacitances sets the level of this fix, so it was replaced by the active clear above, which holds with 10 fF added to `tap` and `keep` in cell runs.
- **arm_ok rose with VDD on a fast return.** With the detector fixed, a 1 us return after a 10 us fall still read 0.95 V at slow_cold (extracted hbridge). Below about 1 V none of the VDD-domain gates drives its output. arm_ok was left at 0.44 V after the fall, and its PFET junctions coupled it up to 0.81 V at VDD = 0.95 V, while `vdd_okn` was still near 0 V. The detector's `low` node is driven from `keep` at any VDD after a loss, so it is now a port of hb_por and pulls arm_ok down through its own NFET.
- **The gate stayed blocked after a slow VDD ramp.** The re-arm latch clears only while ARMED is low and the detector already reads high. The logic left reset on vddl_ok, which reads high from about 1.6 V (design review, D2), and raised ARMED 8 us later, so a VDD ramp that took longer than that from 1.6 V to the detector's trip left the bridge closed until the next reset. The ramp bench shows it: with VDDL and RST_N up and VDD rising from 1.4 to 3.4 V over 40 us, the +FS phase loaded after the ramp delivered 7.5 pA (tt, schematic). The VDDL-domain copy of vddl_ok that resets the logic now also waits for the detector (a second NFET in series, gated by `vdd_ok`), so ARMED can only rise after the trip. The same phase then delivers 197.3 uA on the schematic and 197.0 uA on the extracted core (tt), and the rows ramp_phase and ramp_vmin hold the case.
- **The gate bench needs ARMED to fall.** The re-arm latch blocks the gate after every VDD loss until ARMED is seen low, so with ARMED held high the gate would never open. The bench drops ARMED for 100 ns every 2 us, which puts each opening up to 2 us after the detector trips, and holds EN low, because arm_ok does not depend on EN and a phase at every ARMED pulse made the run about 60% longer. With ngspice's default reltol of 1e-3 the run takes about 30 s a corner.
- **A charged double layer reaches the far terminal at once.** The review's picture of a polarisable electrode (a series resistance with a double-layer capacitance) held a terminal above VSS while the series-resistance drop of the reversed phase exceeded the double-layer voltage. The electrode bench shows that the drop does not help. Between phases the bridge leaves the electrode floating, and a reversed phase closes its low switch before its current has risen, so the far terminal starts at minus the double-layer voltage. At tt into 1 kohm in series with 3.3 nF (extracted core, `signoff sim`), a 3.5 us pair left 0.154 V and the far terminal fell to -0.160 V, and a 7 us pair left 0.355 V and it fell to -0.355 V. The datasheet therefore holds the double-layer voltage at a reversal to 0.3 V, and the row electrode_vmin keeps the case inside that condition.
- **The electrode kept each pulse's residual charge between pulses.** Between phases only the low switch of the last direction was closed, so a 1% shorter second phase left its charge on the double layer, and over five pairs of +FS/2 for 5 us and -FS/2 for 4.95 us the layer reached -7.2 (tt), -9.0 (slow_cold) and -9.6 mV (fast_hot) before the last pair (train bench with SHORT held low, extracted core). The logic now raises SHORT once a phase has ended and its guard has run, while it is idle, and the bridge closes both low switches while SHORT and arm_ok are high. SHORT falls one clock after EN rises, so DIR reaches the low-side latch first (it flips 17 ns after DIR at slow_cold, and SHORT is released at 50 ns), and the high side still waits until its own low switch alone is closed. With 4 us of short after each pair the layer reads -1.20, -1.28 and -1.55 mV before the last pair (train bench, extracted core).
- **SHORT rose for one cycle on a load.** The cocotb bench's random traffic showed SHORT high in the same cycle as EN when a frame loaded a phase from idle. SHORT now rises only in a cycle that loads no frame, and the reference model and a test cover it.
- **A parameter named `ln` failed the deck.** ngspice read it as the function ln() and stopped with an undefined parameter in the switch model. The parameter was renamed.
- **The train bench took over five minutes a corner.** Through the SPI pins and the co-simulated logic, the five pairs took 10.8 minutes at tt at reltol 1e-4 (5.7 minutes at 1e-3), with about 800 time points at each phase start, 100 at each logic output edge and 14 at each SPI edge. The bench now drives CODE, DAC_RST, EN, DIR, ARMED and SHORT through 50 ohm and 2 pF with the edges of the logic's reference model clocked at 20 MHz on the same frames. Its phase lengths, DAC reset and code load match the co-simulation, its frame-driven edges come 23.5 ns later and ARMED 26.5 ns earlier. With 50 ns steps it took 7.3 minutes at tt, with trtol=20 318 s, and with trtol=100 and 200 ns steps 177 s, with the layer voltages within 0.03 mV of each other. At trtol=200 the third pair's second phase lost its current at fast_hot (+23.2 mV before the last pair), so the bench keeps trtol=20. bypass=1 read -3.9 mV against -1.09 mV in a short trial and was dropped.

## Bias

- **The bias current spreads from 0.63 to 1.72 times its typical value.** The beta multiplier on res_high_po gives 10.0 uA at tt, 6.3 uA at slow_cold and 17.2 uA at fast_hot, as 1/(mu R^2) predicts. Every consumer was checked at that spread rather than the narrower one first assumed.
- **The VDDL detector tripped at 0.94 V.** vddl_ok rose with the level shifters near 0.92 to 0.94 V, while the logic is timed only from 1.62 V. A 3/4 divider of four res_high_po units from VDDL now drives a sense NFET (w 2, l 1) with 120 um of res_high_po in its source carrying a 2.5 uA copy of the bias. The resistor's drop rises with temperature as the threshold falls, so the stage trips near 1.09 V at every corner, and the divider puts VDDL at 1.44 (tt), 1.46 (slow_cold) and 1.49 V (fast_hot) when vddl_ok rises. Another 50 um of source resistor, shorted while vddl_ok is high, gives 49, 38 and 55 mV of hysteresis (vddl_trip bench). Degeneration alone tripped between 1.38 V at slow_cold and 1.73 V at fast_hot, and a stacked diode between 1.33 and 1.77 V, because the spread came from temperature at about -2 mV/K rather than from the process. In 30 mismatch samples at tt vddl_ok rises at 1.415 to 1.488 V and falls at 1.368 to 1.434 V (signoff sim vddl_trip, schematic bias), and rows hold both there.

## DAC

- **A node named `gnd` was ground.** ngspice treats `gnd` as node 0, which shorted a node inside the bit slice. The nodes were renamed.
- **Hold leakage.** The minimum-length reset NFET leaked about 45 pA at 85 C, a droop of -4.4 LSB in 1 ms. Long channels (L = 2 um on the output, 1 um on the LSB side) cut it to about 2 pA.
- **Reset memory.** A slower reset closed before the bit plates fell, which left a 511 to 512 step of -0.07 to -0.12 LSB. Only the closing of the reset is delayed now.
- **Reset offset.** The charge of the opening reset switch gave -0.16 LSB. A half-size dummy on the output cancels it to about +0.02 LSB.
- **Trapezoidal ringing.** With 1 us steps, trapezoidal integration rang the buffer output by about 1.5 mV. The droop deck uses gear.
- **Gain loss at the output node.** The 20 fF of buffer input and about 5 fF of wiring and reset switch put code 1023 about 9 LSB below VREF x 1023/1023 at tt. This is a gain error, which the full-scale trim removes. After gain correction the codes lie within 0.045 LSB.
- **Code 1023 droops more than code 512.** With the top plate at 3.3 V on the reset switch, code 1023 fell by 0.189 LSB over 1 ms at 85 C against 0.178 LSB for code 512 (droop bench, tt, schematic). The bench now holds both codes, each in its own DAC and buffer, and reports the worse.

## Buffer

- **Systematic offset of 0.5 to 1.2 mV.** The top mirror's drains sat 0.4 V apart and the cascodes were short. Longer cascodes and an L = 1 um output stage cut it to 0.02 to 0.2 mV.
- **Gain and offset collapsed at fast_hot.** Long cascode bias diodes pushed the cascodes into triode at 17 uA of bias. The diodes were shortened and checked at every corner.
- **Sinks in triode at slow_cold.** The first shortening went too far. The NMOS diode is now L = 6 um and the PMOS L = 5.5 um.
- **Input capacitance swing of 9 fF at slow_cold.** The PMOS tail stops following near 3 V, so its gate is no longer bootstrapped. Smaller input gates halved the swing.
- **Open: 1.85 mV of offset at 0.01 V and fast_hot.** Near 0 V the output NMOS is in triode and only the PMOS pair works. Longer cascodes and a wider output NMOS did not help.
- **Offset under mismatch of 20 mV.** The offset bench (30 fixed-seed samples at tt, buffer, V-I converter and bridge driven from a source through 1 kohm) put the buffer's error at code 32 between -26 and +61 mV (standard deviation 19.7 mV). The kit models mismatch as threshold only (8.2 mV um for the NMOS, 12 mV um for the PMOS), and near 0 V only the small PMOS pair works against folding sinks of 20 uA. The sinks now have 6 kohm source resistors fed from a diode with the same resistor, the sink units are 6 by 6 um, the top mirror is L = 4 um over 12 kohm, and the PMOS pair is 10 by 5 um. The buffer's error fell to a deviation of 4.5 mV (offset bench, tt).
- **Bottom cascodes in triode at fast_hot.** With 12 kohm under the sinks and the cascode diode raised to match, the bottom cascodes had 0.1 V across them at fast_hot, because the class-AB node above them sits near 1 V, and the buffer kept 18 mV of offset at 0.1 V. The sink resistors were halved to 6 kohm, the cascodes widened to 16 um and the cascode diode shortened to L = 4 um (operating points at tt, slow_cold and fast_hot, 0.1 and 3.3 V).
- **Open: 2.8 mV of systematic offset at 0.1 V at fast_hot.** The output NMOS is in triode near 0 V and the gain at 0.05 V is 41 dB (buffer_ac, fast_hot). At code 0 this offset passes to the attenuator node.
- **Offset sample 4 came from the buffer's PMOS pair.** With the V-I loads enlarged (see the V-I converter), the offset samples spread from -5.36 to +3.91 LSB (offset bench, tt) and sample 4 was still outside, with errors of -10.8 mV (buffer), -4.1 mV (OTA1) and -1.0 mV (OTA2). Rerunning that sample with one device group enlarged at a time showed the buffer's PMOS pair as the cause (-7.3 mV at twice the width), against -10.2 mV for a top mirror of twice the width and -11.0 mV for sinks of twice the width. The top mirror of twice the width also cut buffer_pm to 59.6 degrees at fast_hot. The pair is now 20 by 5 um, which alone gave 58.6 degrees at fast_hot, and the Miller capacitors grew to 0.48 pF, which gives 65.8 (tt), 69.3 (slow_cold) and 62.1 degrees (fast_hot) (buffer_ac, schematic). With OTA2 back at its 20 by 2 um loads the 30 samples lie within -4.64 and +3.02 LSB, with deviations of 3.1 mV (buffer), 2.4 mV (OTA1) and 2.9 mV (OTA2) (offset bench, tt, schematic).
- **DNL of -1 LSB from the DAC reset.** With the offset work's buffer the dnl bench read -1.01 to -0.91 LSB at the 511 to 512 step (two samples at tt, schematic and extracted alike), and -1.01 to +0.56 LSB over 30 samples once the Miller capacitors were back at 0.39 pF. Holding each code 9 us in place of 4.5 us changed nothing, and the buffer's DC transfer is smooth to 0.01 mV. The error came from the DAC reset. After the 150 ns reset the top plate is released while the buffer is still slewing from the previous code towards the reset level, so the input pair's gate capacitance leaves a charge on the floating top plate that depends on the previous code (here 32 before 511, and 511 before 512). The degenerated, slower buffer made it larger. A 400 ns reset in the dnl bench gave -0.08 to +0.09 LSB and a 300 ns reset -0.10 to +0.08 LSB (two samples each, tt, schematic). The logic now holds the DAC in reset for 6 cycles (300 ns), which adds 150 ns to every phase start, and the dnl bench follows it. Over 30 samples (extracted core, tt) 29 then lie within -0.24 to +0.23 LSB and sample 12 reads +2.03 LSB, which came from a limit cycle of the attenuator loop (see the V-I converter).
- **Offset under mismatch of 3.1 mV, cut to 1.8 mV.** The offset bench put the buffer's error at code 32 at a deviation of 3.12 mV over its 30 samples (CI run of commit 4e0bb83, tt). A sensitivity run (a 1 mV gate shift on each transistor and a series voltage on each resistor, operating point at 0.103 V and tt, weighted by the kit's mismatch) gave 2.56 mV in all: 2.9 mV² from the PMOS pair, 1.9 from the top mirror, 1.2 from the sinks and 0.3 from the sink resistors. A 100-seed run of the buffer alone gave 2.58 mV, so the 30 samples of the bench read high by chance. These changes were tried (100-seed figures, buffer alone, tt, and buffer_ac on the extracted V-I load):
  - a 40 by 5 um pair gave 1.79 mV, and with 0.6 pF Miller capacitors 64.0 (tt), 67.9 (slow_cold) and 59.2 degrees (fast_hot).
  - the same with a fourth tail unit (20 uA) gave 1.46 mV and 58.2 degrees at fast_hot, but at slow_cold the buffer oscillated between 2.5 and 4.0 V at code 1023 (settle bench, and a 0 to 3.3 V step of the buffer alone at 4.5 V), so it was dropped.
  - sinks at L = 12 um left them in triode at fast_hot (0.43 V across them against 0.59 V of saturation voltage).
  - a 32 um top mirror and 12 um sink units with the 40 um pair gave 1.99 mV over 30 seeds but only 50.6 degrees at fast_hot.
  - a 60 by 5 um pair with 0.7 pF Miller capacitors gave 1.48 mV and 62.8 (tt), 67.2 (slow_cold) and 57.3 degrees (fast_hot). This was kept. Over the 30 samples of the offset bench the buffer's deviation is 1.79 mV, OTA1's 1.55 mV and OTA2's 3.69 mV, and the offset lies within -8.36 and +3.82 LSB with 2 samples outside 5 LSB, both with more than -8 mV from OTA2 (offset bench, tt, extracted core). The slower slew of the larger capacitors moved the phase start to 1.35 (tt), 1.88 (slow_cold) and 1.05 us (fast_hot) against 1.31, 1.82 and 1.07 us (settle bench, extracted core).
  Over the 30 samples of the dnl bench the 511 to 512 step now lies within -0.27 and +0.17 LSB (tt, extracted core).
- **Code 0 at fast_hot.** At 0 V the output NMOS is in triode and sinks the class-AB minimum current of xop, 10.9 uA at fast_hot through about 520 ohm, which left 5.7 mV (operating point) and 7.5 mV in the offset bench. A wider xon with its replica doubled the minimum current as well (2.70 against 2.94 mV), and half-size class-AB devices gave 2.52 mV (operating points, fast_hot). With the 60 um pair the operating point gives 3.6 mV, and the offset bench reads 0.678 uA at code 0 (fast_hot, extracted core). The logic now keeps EN low at code 0, so the bridge dumps this current (see Logic).
  The planted fault buffer_miller_slip now draws both capacitors at 8.7 um in place of 18.7 um, which gives 17.6 to 33.8 degrees, and 19.6 to 29.7 degrees with xcmp (buffer_ac on a patched copy). A 1.87 um slip left the loop gain without a unity crossing at 1.65 V, so buffer_ac printed no margin at all.
- **A limit cycle at code 1023 under mismatch.** Offset samples 5, 20, 22, 23 and 26 and dnl sample 20 (tt, extracted core) held the buffer output in a 2.6 V, 8 to 10 ns cycle for as long as code 1023 was held, and each ran ten to twenty times longer than its siblings. buffer_ac saw nothing, because the cycle is large-signal: 30 samples at 3.0 to 3.4 V gave 61.7 to 63.7 degrees, sample 26 among them at 62.9. Sample 26, rerun by hand with the cascode currents saved, showed the start. On the step into the upper range the 60 um PMOS pair dumps its tail into `foldn1` (xip1 at 40 to 48 uA), which cuts off xnc1 and collapses the top mirror, while xin2 still draws 16 uA from `foldp2` and starves xpc2. With the cascodes under xccp and xccn off, the Miller capacitors only follow the output (`foldp2` from 2.3 to 4.6 V, `foldn2` from -0.16 to 1.74 V), the output stage runs uncompensated, and xpc2 and xnc2 conduct only at the ends of each swing. A 3 ns kick of 1 mA on the output put even the buffer without mismatch into the same cycle at any level from 1.0 to 3.6 V (tt and slow_cold, buffer with the V-I converter, schematic), so mismatch only decides whether the end of a slew lands in it. A 5 uA NMOS tail did not stop a kicked cycle (1.9 V peak to peak). 50 fF from the output straight to each output gate stopped it, but the one on `gn` doubled the DAC's superposition error (0.66 to 1.30 LSB at tt in the dac_weights bench, 1.26 LSB with a 1.5 us hold), which raised the model's INL from 0.18 to 0.53 LSB at tt and missed its 0.5 LSB stretch row (CI run of 49644d7, extracted core). Near 0 V that capacitor slows the NMOS gate, which moves by about 2 V between the reset level and the low codes, and at code 4 the buffer output was still 2 mV short after 0.6 us (hand rerun of the dac_weights deck). 25 fF on both gates gave 1.00 LSB and 12.2 kohm in series with each 50 fF gave 1.36 LSB, while 50 fF on `gp` alone (xcmp) gave 0.69 LSB. With xcmp alone the 30 offset samples at tt hold the buffer output within 6 pV peak to peak over the last microsecond of code 1023 and each runs 12 to 25 s (median 19 s), the kicked buffer recovers to 21 uV within 0.5 us in each of 30 samples at tt and at slow_cold and fast_hot without mismatch, buffer_ac gives 61.3 (tt), 65.9 (slow_cold) and 57.1 degrees (fast_hot), and the superposition error is 0.69 (tt), -1.58 (slow_cold) and 1.61 LSB (fast_hot) (`signoff sim`, extracted core, schematic buffer). The trigger remains, since the tail surge still cuts the cascodes off for a moment, and keeping them on would need folding currents above both tails together.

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
- **Offset under mismatch of -32 to +31 LSB.** At code 32 the offset bench (30 fixed-seed samples at tt) gave errors with deviations of 19.7 mV (buffer), 8.2 mV (OTA1 at the attenuator node) and 20.1 mV (OTA2 at the tap). In OTA2 the 11.6 uS pair faced 10 uA folding sinks and PMOS loads of about 60 uS each, so a threshold mismatch of 1.5 to 2 mV in either became 8 to 10 mV at the input. The sinks of both OTAs now have 24 kohm source resistors, fed from a diode with the same resistor (xb8), and are 16 by 8 um. The loads have 24 kohm source resistors. The pairs are larger (OTA1 16 by 8 um, OTA2 10 by 8 um), and OTA2's pair gives about 20 uS. With the buffer changes the offset over the same 30 samples is -5.98 to +4.16 LSB, and one sample (4) is outside 5 LSB. The deviations are 4.5 mV (buffer), 2.8 mV (OTA1) and 2.8 mV (OTA2).
- **A faster OTA2 pair left no compensation that holds at every code.** The loop's second pole at low codes is the string node loaded by the compensation capacitor, and it falls to about the full-scale crossover divided by OTA2's gm times the tap resistance. At 58 uS the pair's current crossed the capacitor straight into the string, and the loop gain stayed near 0 dB up to 100 MHz (code 1023, trim 0). At 29 uS the margin at code 16 was 38 degrees. OTA2's pair now gives about 20 uS, the capacitor is 1.6 pF, and 2.1 pF from VDD to `pg` sets the dominant pole at low codes. vi_pm is 59.7 to 61.7 degrees over the three corners.
- **Large compensation made low codes start slowly.** A 4.1 pF capacitor with 8.5 pF on `pg` gave 55 to 58 degrees, but code 32 did not settle within 3 us of code 0 in some mismatch samples. At code 0 `pg` sits at OTA2's ceiling, and a low code pulls it down with only the pair's gm times a small error (about 1 uA at code 32). This is open with the smaller capacitors too, where it takes up to 4 us in the worst samples, and the offset bench holds code 32 for 7 us. A clamp of `pg` below the ceiling would also help the phase-start overshoot.
- **Long loads cost phase margin.** L = 4 um loads in either OTA lowered the pole of the load mirror, and the attenuator margin fell to 57 degrees at tt. OTA1's loads stay at L = 2 um (now 40 um wide), with the source resistors only. 40 by 4 um loads in OTA2 cut its offset at the tap from 2.8 to 2.3 mV (offset bench, tt) but lowered the extracted sense margin at fast_hot from 47.1 to 43.9 degrees (core sign-off), so OTA2's loads are back at 20 by 2 um.
- **More load degeneration broke OTA1 at full scale.** 49 kohm under OTA1's loads left them unable to carry the NMOS pair's current at slow_cold, and code 1023 gave 243 uA against 181 uA with 2.7 Mohm of output resistance (vi_ac). The loads keep 24 kohm.
- **Open: current at code 0 at fast_hot is 0.88 uA in the offset bench.** OTA2's output stops 0.72 V below VDD at fast_hot, and the mirror still conducts there. The load resistors take 0.22 V of that headroom at fast_hot, since the bias currents are 1.72 times typical. After a full-scale code the same bench reads 0.023 uA.
- **The sense loop lost its margin after extraction, and every fix on the string broke another row.** The drawn core gave 47.1 to 52.5 degrees (vi_ac, extracted, three corners), worst at code 512 with trim 32 at fast_hot and at code 16 at tt and slow_cold, and after the layout cut the tap and tree capacitance it gives 55.9 (tt), 55.0 (slow_cold) and 51.6 degrees (fast_hot) (CI run of commit 4e0bb83). Trim 32 selects t31, the node that carries xcc2, so no string resistance lies between that node and the tap to add a lead. At low codes the second pole is the string node loaded by xcc2, which sits at about the full-scale crossover divided by OTA2's gm times the tap resistance, and above the crossover the pair's signal current also goes through xcc2 straight into the string. During a phase start M2 must also supply xcc2's charging current, and the output mirror copies it. These fixes were tried:
  - 24 kohm in each source of OTA2's pair (about 13 uS) gave 61.0 to 64.8 degrees on the extracted core, but the 30 offset samples spread to -7.3 to +10.6 LSB (tap error deviation 6.7 mV against 2.8 mV), because every load and sink mismatch and the mismatch of the source resistors are divided by the lower gm. With the larger loads and buffer pair below it still gave -5.7 to +6.8 LSB.
  - xcc2 at 3.2 pF behind 24 kohm, with 4.1 pF on `pg`, gave 58.3 to 70.8 degrees on the extracted core and 62.9 to 75.1 degrees on the schematic, and the offset held, but the phase start settled in 2.03 and 2.21 us with a peak of 1.71 times full scale (settle bench, tt, extracted).
  - xcc2 at 2.4 pF behind 24 kohm, with 4.1 pF on `pg`, gave 58.6 (slow_cold), 59.9 (tt) and 61.4 degrees (fast_hot) on the extracted core, but settling took 1.91 us (tt) and 2.70 us (slow_cold), and at fast_hot the terminal current kept oscillating between 212 and 243 uA with a period of about 2.4 us (settle bench, extracted).
  - xcc2 at 1.6 pF behind 24 kohm, with 3.1 pF on `pg`, left code 512 at 49.4 degrees at fast_hot (vi_ac, extracted core with the capacitors changed in the netlist).

  These were the last fixes with the capacitor on the string. The replica compensation below replaced them.
- **OTA2's offset came from its loads and from a pair in strong inversion.** Each OTA2 device was shifted in turn in a closed-loop operating point at code 32 (gate voltage for a transistor, 30 ohm for a resistor, tt, schematic), and the shifts of the tap were weighted with the kit's mismatch (threshold 12 mV um for the PMOS and 8.2 mV um for the NMOS, res_high_po 2.06% um for the body and 6.3% for the head). This gave a deviation of 3.6 mV at the tap, against 4.47 mV from the 30 samples of the CI run: loads 2.7 mV, pair 1.9 mV, sinks 1.0 mV, sink resistors 0.9 mV and load resistors 0.4 mV. The 10 by 8 um pair ran 0.43 V above threshold with 19.7 uS at 5.3 uA, no more than the degenerated loads and sinks, so their mismatch reached the input at full weight.
- **A pair in weak inversion made the phase start slow.** A 100 by 3 um pair gave 83 uS at 5.3 uA and an estimated 1.2 mV, and with its n-well on VDD it kept its source above the folding node down to 0 V at fast_hot. With the compensation on the replica below it had 76 degrees or more (vi_ac with estimated wiring, schematic), but the settle bench read 2.37 us at tt (schematic), because the replica node must rise by 2 V through the Miller capacitor with only the 10 uA of the sinks. The slew time of this loop is the pair's gm over the sink current, times the tap voltage over 2 pi times the crossover, so a pair with a high gm per current is slow here whatever the capacitor.
- **The compensation capacitor moved onto a replica of the sense current.** Four M2 units (xm10) drive 36.6 kohm (xrc) at node `comp`, about the voltage of the string at a quarter of its impedance, and the Miller capacitor runs from `fold` to `comp`. The string carries no capacitor current, the output mirror copies none, and the pair's signal current no longer reaches the tap through the capacitor. Above the replica pole the loop gain levels off at the pair's gm times the tap resistance divided by the number of units, so the unit count matters. With one unit into 122 kohm the margin was 1.4 degrees, and with the old capacitors on t31 scaled to a pair of four times the gm it was 24 degrees (vi_ac with estimated wiring, tt, schematic). The four units draw 50 uA at full scale.
- **OTA2 now trades gm for slew current.** The pair is 40 by 10 um a side, in two units, with 15 uA a side from three tail units (about 60 uS at tt). Each side sinks 20 uA in two degenerated 10 uA units, so the loads carry 5 uA and are 20 by 4 um. The estimated tap deviation is 1.19 mV (pair 0.85 mV, loads 0.55 mV, sinks 0.47 mV, sink resistors 0.41 mV, load resistors 0.13 mV), and the 20 uA of the sinks is the slew current into the compensation. OTA2 draws 40 uA in place of 21 uA, and with the replica the supply power at full scale is 2.25 mW (power bench, tt, extracted core). With the final capacitors the 30 offset samples lie within -3.88 and +2.76 LSB (deviation 1.57 LSB), and the tap error has a deviation of 1.00 mV against 4.47 mV before (offset bench, tt, extracted core). The buffer (3.12 mV) and the attenuator (2.35 mV) now dominate. Every added device moves the mismatch draw of every sample, so single samples do not compare with earlier runs.
- **The pair's input charge made the tap lag the output.** The new pair puts about 0.8 pF on the tap, which sees 131 kohm of string at trim 32. During a phase start the output ran about 0.2 us ahead of the string and peaked at 1.23 times full scale (settle transient, tt, schematic), and the extracted core gave 1.86 us (tt) and 2.23 us (slow_cold) in the settle bench with 3 pF on `comp` and 4 pF on `pg`. A 0.5 pF capacitor (xcl2) from `comp` to the tap now supplies that charge, because `comp` follows the sense current at about the tap's voltage. It must sit on the tree side of the tap. On `fb2` it bypassed vi_ac's break, and the bench read more than 180 degrees. With it the extracted core gave vi_pm of 82.3 (tt), 92.0 (slow_cold) and 90.3 degrees (fast_hot) and settled in 1.66, 1.86 and 1.06 us with peaks of 1.29, 1.26 and 1.37 times full scale (core sign-off and settle bench).
- **Smaller capacitors for the phase start.** With 2 pF on `comp` and 2 pF on `pg` the extracted core gives vi_pm of 79.0 (tt), 90.5 (slow_cold) and 89.3 degrees (fast_hot) (core sign-off) and settles in 1.41, 1.60 and 1.07 us (settle bench). The peak rose again to 1.36, 1.33 and 1.48 times full scale, against 1.77, 1.50 and 2.47 with the capacitor on t31. A larger input-charge capacitor traded settling for peak in the extracted settle deck at tt, with 1.47 us and 1.32 times at 0.7 pF and 1.50 us and 1.29 times at 0.9 pF, against 1.41 us and 1.36 times at 0.5 pF, so it stays at 0.5 pF.
- **The attenuator loop at 4.5 V, fast and hot.** At the ff_hot_low crossing (ff, 85 C, 4.5 V) the margin was 48.7 degrees at code 1023. At the top of the input range OTA1's loads carry the folding current and the whole NMOS pair current, 24 uA at that corner, so with 0.5 V across their resistors they were in triode, and so were the NMOS cascodes. The NMOS tail now carries 5 uA, which gave 69.8 degrees (vi_ac, ff_hot_low, schematic). On the extracted core the worst case then moved to code 512 with 58.8 degrees (fast_hot at 4.5 V), and xcc1 went from 0.8 to 1.2 pF. With the compensation of the drawn core the attenuator margin at 4.5 V is 74.8 (tt), 70.1 (slow_cold) and 76.1 degrees (fast_hot) (vi_ac, extracted). The row vi_att_pm_4v5 holds this case.
- **Long OTA1 loads broke the 4.5 V margin.** 40 by 4 um loads for OTA1 gave attenuator margins of 48.7 to 52.4 degrees at 4.5 V and 50.1 degrees at slow_cold (vi_ac, schematic). They are 40 by 2 um.
- **The phase-start overshoot came from the compensation capacitor's charging current.** In V-I block runs with a 300 ns input ramp at tt, the output peaks at 1.60 times full scale with 1.6 pF on t31, and the tap still lags its target while the output is at its peak. While the string rises, M2 supplies the string current plus xcc2 times the slope of t31, and the 16 output units copy both, so the excess is about 16 times xcc2 times that slope. A larger xcc2 raised the peak in the settle bench (1.71 at 3.2 pF and 1.81 at 2.4 pF, tt, extracted) and slowed the settling, and a larger capacitor on `pg` delayed the start of conduction. The slewing of `pg` from its ceiling at code 0 sets when the mirror turns on but not the size of the peak. The replica compensation above removed this current from the output. The remaining peak comes from the loop's slew and the lag of the tap, and is open against the stretch limit of 1.1.
- **The phase start became slower.** With the attenuator and buffer changes above, and with OTA2's 40 by 4 um loads, the settle bench gave 1.31 us and a peak of 2.02 times full scale at tt and 1.54 us and 1.60 times at slow_cold (extracted core), against 0.65 us and 1.28 times at tt before. V-I block runs did not change with the attenuator changes, so the buffer is the first suspect. The fast_hot run did not finish. After the replica compensation the settle bench reads 1.45 (tt), 1.60 (slow_cold) and 1.08 us (fast_hot), with peaks of 1.35, 1.30 and 1.49 times full scale (extracted core, `signoff run` on e50fd6b), so the settle row holds and its 1 us stretch row is pending.
- **The code-0 current at fast_hot is a sum of three bottom-rail errors.** In the offset bench at fast_hot (schematic, no mismatch) the buffer output sits at 7.5 mV at code 0, the attenuator node at 8.7 mV and the tap at 7.4 mV over 4.4 mV at `h`, which gives 1.0 uA. The 0.05 uA read after full scale is not a steady state: the step down drives `pg` to OTA2's ceiling, from where it creeps back by about 10 mV per microsecond. In V-I block runs with an ideal 0 V input, lowering the folding nodes (nc from a 2 by 7 um diode) kept the PMOS pairs out of triode and cut the current from 0.66 to 0.43 uA, a higher PMOS cascode bias for both OTAs gave 0.42 uA but broke OTA1 at 4.5 V, and a separate higher cascode bias for OTA2 alone left it unchanged. This is open.
- **Code 0 at fast_hot after the OTA2 change.** The offset bench reads 0.675 uA at code 0 at fast_hot, 0.087 uA at slow_cold and 0.070 uA at tt (extracted core). At fast_hot the attenuator node sits at 11 mV and `h` at 5.5 mV, which alone gives 0.67 uA, so OTA2 added almost nothing in that run. The same deck run again outside signoff read 1.11 uA, with `pg` at OTA2's ceiling (4.77 V) and the tap 2.7 mV above `h`, so the figure depends on whether OTA2 reaches its ceiling within the 3 us at code 0. In a V-I operating point at code 0 and fast_hot OTA2's own error fell from 4.9 to 3.4 mV with the new pair.
- **Sense units at a drawn width.** The sense string, R1 and R2 used res_high_po 1 um wide, which the kit does not draw. The units are now 1.41 um wide, 2.425 um long (822 ohm) for the string and 53.05 um long (12.2 kohm) for R1 and R2, lengths found from the kit's model with both heads at tt (822.3 against 822.4 ohm, 12209 against 12211 ohm). The head now takes 27% of a string unit against 36%, so the unit's temperature coefficient changed and the trimmed full scale drifts 2.40% over -20 to 85 C against 2.10% (trim bench, tt).
- **The bridge cell cannot be closed at an operating point.** vi_ac needs gmin stepping for every operating point, which leaves the bridge's re-arm latch blocked with ARMED high, whatever .nodeset is given and whether or not an operating point with ARMED low comes first. vi_ac therefore loads the mirror with the bridge's own switch cells (hb_tg), the positive pair closed and the other pair and the dump open, and checks that the electrode carries the full scale.
- **A limit cycle of the attenuator loop after a large step.** After the offset work the function bench read 101 to 104 uA at half scale against 98.7 uA (tt, schematic and extracted alike), and the dnl bench read 16 to 32 LSB. After a step from full scale or from code 64 to half scale, the attenuator node swung between 1.1 and 2.4 V at about 17 MHz. Both input pairs of OTA1 switched fully every half-period, its 24 kohm loads turned off, and `g1` was left undriven while xm1 carried the full-scale current. The equilibrium itself is stable, so vi_ac could not show it. OTA1's NMOS tail was halved to 5 uA and the capacitor on `g1` doubled to 1 pF, and the vi_step bench now steps the converter and holds the swing of `att` to 1 mV (rows att_cycle and att_settle). The planted fault att_cap_slip leaves the capacitor at 0.5 pF, which gave a swing of 1.54 V at tt (vi_step, extracted).
- **The limit cycle came back under mismatch, and it was the DNL sample 12.** Sample 12 of the dnl bench read +1.94 LSB at the 511 to 512 step (tt, extracted core). Rerun by hand with the attenuator nodes saved, it showed `att` swinging between 1.29 and 2.06 V at about 13 MHz through both half-scale holds, from the step out of the 300 ns DAC reset (0 V) to code 511 on, while code 1023 settled. The average of that swing differs between the two codes, which gave the step error. The DAC and the buffer were clean (buffer output within 3 mV of the top plate). During the cycle `fold1` swings by 0.7 V: when `att` rises faster than about 4 V/us, the current of xcc1 exceeds the 5 uA left in the folding cascode (sink less pair), the cascode turns off and the compensation through the folding node is lost until the sink recovers it. In reruns of the same sample with the extracted netlist edited, `g1` at 1.5 or 2 pF removed the cycle (swing 1.5 uV), xcc1 at 0.8 pF did not (826 mV), and doubling OTA1's sinks stopped the cycle but left `att` 150 mV above its input. `g1` now carries 2 pF in two units (xcg1a, xcg1b). The vi_step bench adds a step from 0 V to half scale, as after a DAC reset, and the row att_cycle_mismatch holds the swing in 30 mismatch samples at tt. With 1 pF that row reads 751 mV in sample 15 (code 64 to half scale and the new step alike), and with 2 pF every sample stays below 10 uV (vi_step, tt, extracted). With 2 pF, vi_att_pm is 75.9 (tt), 66.6 (slow_cold) and 73.2 degrees (fast_hot), and 66.6 to 71.5 degrees at 4.5 V (vi_ac, extracted). The planted fault att_cap_slip now puts back the single 0.5 pF unit, which gives a swing of 2.0 V at fast_hot (vi_step, extracted).
- **A longer xm1 for code 0 was not kept.** At fast_hot the attenuator sits 1.46 mV above a 3 mV input (operating point, V-I schematic), because the bleed is a resistor near 0 V and OTA1 reaches its ceiling before xm1 is off. xm1 at L = 2 um cut this to 1.01 mV, but lowered vi_att_pm to 63.5 to 66.7 degrees and 62.7 to 65.1 degrees at 4.5 V (vi_ac, extracted), a loss of margin that the limit cycle above does not allow.
- **Mid-scale linearity under mismatch.** In the dnl bench's 30 samples at tt, codes 128 to 768 lay -4.20 to +3.90 LSB off the line through codes 32 and 1023, with 10 samples outside 2 LSB (signoff sim on 6e57280, extracted core), and code 512 had lain -7.4 to +3.1 LSB in the earlier review. The threshold mismatch of the single sense unit xm2 against the sixteen units of xm3 changed the mirror ratio by a fraction that grew as the overdrive fell with the code, so neither the offset nor the trim took it out. Every mirror unit (xm2, xm3, xm6, xm10) now has a 49 kohm res_high_po source resistor, 0.6 V at full scale, and is 4 um long instead of 2 um. The mismatch then moves the output by a nearly constant current, which the line through codes 32 and 1023 takes as offset. On a block bench (vi, bias and bridge, seven codes into 1 kohm, 30 samples at tt, extracted) the standard deviation of the INL at code 256 went from 1.14 LSB with 24 kohm and 2 um units to 0.64 LSB with 49 kohm and 0.43 LSB with 4 um units, while 1 um units of twice the width gave 1.35 LSB. In the dnl bench's 30 samples at tt the INL of codes 128 to 768 now lies within -1.34 and +1.52 LSB, the offset within -2.51 and +2.65 LSB and the 511 to 512 step within -0.21 and +0.16 LSB (signoff sim on a0047f0, extracted core), with every sample between 109 and 169 s.
- **The degenerated mirror settled too slowly at slow_cold.** `pg` now travels about 1.65 V from idle to full scale, and the settle bench read 2.06 us at slow_cold after extraction, with the tap 0.5 V behind `h` and 30% overshoot in the loop. The 2 pF on `pg` (xcg2a, xcg2b) was removed, since the gates of the 4 um units now set the pole at code 16, and each unit sits in a well at its own source. This gave 1.51 (tt), 1.77 (slow_cold) and 1.23 us (fast_hot). At slow_cold, 1 pF left on `pg` gave 1.81 us, 3 um units with their wells at VDD 1.84 us, and 2 um units 1.66 us. The wells at the sources raised the block bench's INL deviation at code 256 from 0.43 to 0.55 LSB, because the body effect had added to the degeneration, and vi_pm fell from 78.7 to 64.1 deg (code 16, tt).
- **The output cascode runs short of headroom at fast_hot and 4.5 V before trim.** xm9's resistor also carries the 10 uA floor current, so vc sits about 0.25 V lower than needed at fast_hot. At 4.5 V with the untrimmed 224 uA into 15 kohm the output cascode keeps only about 0.11 V, and the output resistance that vi_ac prints there falls from 4.9 to 0.078 Mohm. After trim the full scale is 200 uA and compliance reads 0.030 (tt), 0.106 (slow_cold) and 0.040% (fast_hot). A well at xm9's source gave 0.052 Mohm and was not kept.
- **The V-I loop bench read 14 to 32 degrees high.** vi_ac combined its voltage and current injections with the current ratio inverted, -(1 - il)/il in place of (1 - il)/il, where il is the share of the injected current that flows into the amplifier input. The result equals the loop gain only where the node that closes the loop has a source impedance far below its load, and neither break has one (`tap` is fed through six tree switches into OTA2's 40 by 10 um pair and the replica capacitor). The inverted sign read 64.1 (tt), 64.6 (slow_cold) and 76.3 degrees (fast_hot) for the sense loop and 69.1 degrees for the attenuator loop at fast_hot and 4.5 V, against 42.8, 42.8, 43.6 and 36.7 degrees with the correct sign from the same AC runs (vi_ac, extracted core). The deck now writes each injection run to a file, and funistim/loop.py combines them. Its tests hold it to a two-pole loop loaded at the break (28.0 degrees at 2.33 MHz by its transfer function), where the voltage ratio alone, which an inverted current ratio approaches at a light load, reads more than 5 degrees high, and an inverted current fails. The bench now runs codes 16, 64, 128, 256, 512 and 1023, because the worst sense-loop point at tt lay between the earlier codes (39.3 degrees at code 64 and trim 0).
- **The sense loop's margin was set by the string below the tap, not by the tree.** With the corrected bench the sense loop had 42.8 degrees at tt, and codes 64 to 124 were worse at 39 to 41 degrees. The schematic gave about the same (40 degrees at code 124, trim 0), so extraction was not the main cause. OTA2's input pair puts about 0.8 pF on the tap, and the string below the tap (105 to 157 kohm) sets that pole, against about 8 kohm for the six tree switches, so trim 0, which selects t63, was worst. xcl2 held the pole up (without it the schematic margin fell to 32 degrees), but its zero works only while `comp` sits above the tap, and the four-unit replica into 36.6 kohm put `comp` at 0.93 times the tap at trim 0. At low codes the replica loop also had a gain of about 1, so the poles did not split. Twelve replica units of W = 12 um, L = 2 um into 16.3 kohm put `comp` at 1.24 to 1.86 times the tap at every trim and raised the schematic's worst margin from 40 to 63 degrees. xcl2 at 1 pF in place of 0.5 pF added 6 to 10 degrees at codes 64 and 124 (fast_hot, extracted core). The higher `comp` voltage cut the full-scale crossover by a quarter, and with the 2 pF Miller capacitor the settle bench read 1.999 us at slow_cold, so the Miller capacitor is now 1.5 pF. A 1.6 pF Miller capacitor with the 0.5 pF xcl2 lost about 2 degrees at code 64. The eight added replica units cost 0.5 mW at full scale.
- **The attenuator loop lost its margin at 4.5 V through folding cascodes in triode.** With the corrected bench it had 36.7 degrees at fast_hot and 4.5 V, at codes 512 and 768 alike, and 53.1 degrees at tt, 4.5 V and 85 C. OTA1's stacked cascodes took their gate from `pc`, which follows VDD down. At 4.5 V that gate sat 0.12 V below `nc`, so xc1 and xc2 had 0.10 V across them against 0.47 V of saturation voltage (operating point, extracted core, fast_hot, code 512). 20 fF added to one node at a time cost 2.95 degrees at `fold1` and 2.05 degrees at the node between xc2 and xh2, and nothing at the load mirror, so the non-dominant pair was `fold1` and that node, joined by the triode cascode. OTA1's stacked cascodes now take their gate from `hc1`, 61 kohm above the `nc` diode in the branch that already feeds it (xb9_0 to xb9_4), at no added current. The worst attenuator margin over the 14 corners and crossings at codes 16 to 1023 is then 61.0 degrees (code 384, ff, low passives, 4.5 V, 85 C, reduced vi_ac deck on the extracted core), and att_cycle, att_settle, att_cycle_mismatch, settle, zero_code and power did not move. The planted fault att_cap_slip still holds the attenuator node in a 1.2 V (tt) and 1.5 V (fast_hot) cycle (vi_step on a patched copy).

## Layout

The core is drawn by `make layout`, which reads the cell netlists, has Magic generate each device size once and places the devices in rows. Every pin leaves on metal2 into the channel above or below its row, each net has one metal3 track per channel, and nets in more than one channel are joined by a metal4 spine. The early figures below are from `signoff run` on a copy of vi with its res_high_po at w = 1.41 um and each l scaled by 1.41, and the later ones from `signoff run signoff/core.toml` on the committed netlists.

- **Metal1 area of the unused gate contacts.** Magic's generator draws a gate contact above and below each transistor. On the 01v8 devices the top one is 0.29 by 0.23 um, under the 0.083 um² minimum (m1.6 in KLayout, met1.6 in Magic). The transistors are now generated with `topc 0`, and the gate is taken from the bottom contact.
- **Metal3 next to a MIM bottom plate.** The metal3 pad under the top-plate via sat 0.7 um from the bottom plate, which needs 1.2 um in KLayout (capm.2b_a) and 1.34 um in Magic (capm.11). The pad now starts 1.45 um below the plate.
- **Thick-oxide marker spacing.** With 0.6 um between NMOS devices, the edges of their hvi shapes were 0.6 um apart against the 0.7 um of hvi.2a. Devices without an n-well now sit 0.75 um apart, and any pair with an n-well, a capacitor or two different gate oxides sits 2 um apart.
- **No drawn width for w = 1 um.** res_high_po exists only at 0.35, 0.69, 1.41, 2.85 and 5.73 um. The script stops on any other width and draws nothing for that cell, so the vi cell is drawn only once its resistors are 1.41 um wide.
- **The bias block was missing in the block benches.** The core configuration lists only vi and hbridge, so `xbias` was an unknown subcircuit. The configuration now includes the bias netlist for every simulation.
- **A `.meas` line gave no vector in `.control`.** The bridge deck's averages came out in the log but were not visible to the `.control` block that prints the mismatch. The averages are now taken with `meas` inside `.control`.
- **The sense loop lost 12 to 19 degrees after extraction.** The extracted vi_ac bench gives 47.0 (tt), 53.0 (slow_cold) and 42.2 deg (fast_hot) against 65.0, 65.9 and 61.3 deg on the schematic, below the 55 deg of the specification. The string and the tap tree are high-impedance nodes inside the loop. With the capacitance of the 64 taps, the tree nodes, `tap` and `fb2` removed from the extracted netlist, tt recovers to 61.5 deg, and the taps and the tree share the loss about equally. The first layout had about 50 fF on each tap and gave 44.3 deg at tt. Ordering each group along its signal nets, mirroring devices so that a chain connects on one side, and closer spacing cut the taps to about 10 fF and the tree nodes to about 10 fF (32 fF at most), which gave the figures above. Closing the row needs several times less capacitance on these nodes or more phase margin in the schematic. On the committed netlists the same layout gave 51.8 (tt), 52.5 (slow_cold) and 47.1 deg (fast_hot) with 8.7 fF on a tap on average and 10.4 fF on a tree node (core run at 0ad2336).
- **Quiet nets far from their pins.** The lanes of a channel were packed from the bottom in the order of their left ends, so in a channel below a row the tap tracks often sat in the farthest lane and their stubs crossed up to eleven other tracks. The string, tree and sense-amplifier nets (`QUIET` in `layout/core.py`) now take the lanes next to the row first, and their spines choose their slots first.
- **Taps split over both channels of a row.** Source and drain left only from the top of their stripes, while the resistor chain puts every other tap at the bottom, so many taps and tree nodes had a track above and below the row and a spine between them. Source and drain may now leave from the lower end of the stripe as well, and every device is oriented again once its row is known. The first version placed a second via pad at the lower end of every stripe, which merged with the upper pad on short stripes (via.1a_b in KLayout, 196 places). A stripe shorter than 0.8 um now uses its one pad for either direction, and no stripe closer than 0.37 um to a gate pad leaves downwards.
- **Long stubs from short devices.** The tree switches are 3 um tall in rows of 8 um resistors and were aligned at the bottom, so their upward stubs were 6 to 8 um long. A device whose quiet pins mostly leave upwards is now raised to the top of its row. Counting every signal pin raised OTA2's input pair and lengthened the gate stubs of `fb2` (5.6 to 9.7 fF) and `h` (10.5 to 14.5 fF), and weighting the quiet pins more still raised one input transistor by 46 um with a 48 um stub on `h`. Only the quiet pins now decide, and a tie leaves the device at the bottom.
- **Pulling tree switches between their branches did not help.** Sorting the string group by the mean position of each device's neighbours halved the spans of the upper tree nodes (`tap` 13.4 to 8.2 fF), but lengthened the lower ones, and the tree rose from 491 to 616 fF in total. Because every tree node hangs on some tap through closed switches, the total counts, so this was dropped. A search that moves single devices up to four places while the summed length of the quiet nets falls was kept, but only for the string group. Applied to every group it also reordered the attenuator and doubled `h` to 21.6 fF for no gain in margin.
- **Tap tracks beside trim select lines.** With the quiet tracks in the lanes next to the row, the select lines filled the next lanes, and an odd tap coupled about 2 fF to `selb0` over 15 um of metal3 at the minimum spacing. No other track may now run in a lane beside a quiet track where the two overlap, which cut the taps from 347 to 327 fF in all (less `t31`).
- **Wiring on `pg` costs margin at mid codes.** At code 512 the compensation into OTA2's folding node makes `pg` the second pole, so its 298 fF of wiring (158 fF of it to VDD), which runs along the mirror row and up a metal4 spine to OTA2 and the capacitors in the top row, lowers the margin. Removing the capacitance from `pg` to the supplies in the extracted netlist recovers 0.8 deg at fast_hot. It is left as drawn.
- **Capacitor row moved down.** To shorten `pg`, the capacitor row was placed next to the mirror and then at the bottom of vi. LVS failed both times (VDD shorted to VSS, then `fold` and `fold1` to VDD), because the metal4 spines of nets in the channels on either side crossed the MIM top plates and their metal4 leads. The capacitors stay in the top row, where no spine crosses them.
- **The sense loop missed 55 deg at fast_hot with its capacitor on the string.** The core run gave vi_pm of 55.9 (tt), 55.0 (slow_cold) and 51.6 deg (fast_hot), against 61.7, 59.7 and 60.7 deg on the schematic (vi_ac). The worst point is code 512 and trim 32 at tt and fast_hot, and code 16 and trim 32 at slow_cold. The taps carry 4.9 fF on average (less `t31`, which holds the bottom plate of the compensation capacitor, and `t63` at 23.4 fF, which reaches the mirror), the tree nodes 6.4 fF (396 fF in all) and `tap` 4.8 fF, against 8.4, 10.4 and 14.9 fF in the core run at 0ad2336. With vi_ac at trim 32 only (50.8 deg as extracted, fast_hot), removing the remaining capacitance of the taps recovers 3.4 deg, that of the tree, `tap` and `fb2` 2.9 deg, and both together 6.5 deg, so even a layout with no wiring on these nodes would stay near 57 deg there. A base string node, which joins two resistor heads over a short track, holds 2.3 to 2.7 fF, so the generated devices alone leave about half of a tap's present capacitance. The row was closed in the schematic by the replica compensation (see the V-I converter), which gives 79.0 (tt), 90.5 (slow_cold) and 89.3 deg (fast_hot) on the drawn core, with 74 fF on `tap` now that it reaches the capacitor row.

## Model

The model bench measures every parameter at the corner's process, 27 C and 5.0 V, the conditions of the trim search, because the model is compared with the transistors on the trimmed full scale that the search sets there.

- **The pole read a step that never settled.** The V-I run holds the full code and then steps to code 64 in the same transient, and the first pole measurement searched for the 1% band over the whole run, so the step down counted as unsettled and the bench stopped with "waveform never settles within the band". The pole is now read only up to the end of the full-code window.
- **The bit weights do not add up to the full code.** In the DAC run at tt the ten single-bit steps sum to 1022.35 LSB of the full-code output, 0.65 LSB short (model bench, tt, schematic DAC into the buffer), and the shortfall is -1.53 LSB at slow_cold and +1.58 LSB at fast_hot at their own supply and temperature (dac_weights bench). A 1.5 us hold gave the same weights as 0.6 us, so the codes are settled and the error is the level dependence of the capacitance on the top plate (the buffer's input pairs and the junctions of the reset switches), which no set of weights taken from code 0 can hold. The model's INL therefore has the weights' shape, 0.18 LSB at code 127 at tt, where the DAC's own curve is a bow. Its full scale is the sum of the weights, 0.065% below the DAC's full code at tt, which is part of the model's error against the transistors.
- **A 511 to 512 step from the weights read 0.33 LSB.** The first dac_weights bench took the step from the weights (the MSB less the sum of the other nine), which carries the superposition error above and read +0.33 LSB at tt, against +0.06 LSB from the codes 511 and 512 themselves. The bench now runs both codes after their own resets and reads the step from them, and prints the weights' MSB error and the superposition error beside it.

## Logic

The spi_tb bench compares funistim_ctrl with a cycle-level Python model (`funistim/ctrl_model.py`) at every CLK edge, and `signoff sim signoff/funistim.toml spi_tb` runs it.

- **The DAC reset lasted 5 cycles, not 6.** When the reset grew from 2 to 6 cycles, the count loaded at a phase start became `DAC_RESET_CYCLES - 2`. DAC_RST stays high for one cycle more than the loaded count, so it fell after 250 ns and CODE followed at 300 ns, while the dnl bench and the DNL fix assume 300 ns of reset and CODE 50 ns later. The first spi_tb run found it at every phase start (209 failed checks). The count is now `DAC_RESET_CYCLES - 1`, which holds DAC_RST for 300 ns and applies CODE 350 ns after the load, so every phase of the whole-driver benches starts 50 ns later than before. The settle bench then reads 1.649 us and an overshoot of 1.29 at slow_cold (extracted core, against 1.60 us and 1.33 before), and the function bench 0 frame errors with 196.4 uA of full scale at tt (extracted core). spi_tb reads 0 failures in 64,726 checks and 0 unknown outputs, and the sequencer bench 0 failures in 22 checks (`signoff sim`, tt).
- **The timeout counts from the phase start.** A phase ends 19,990 cycles after it started, so every phase lasts at most 999.5 us. A phase that waited for the guard or for ARMED therefore ends up to 8.05 us more than 1 ms after the CS_N edge of its frame. The bench and the model take the phase length as the rule.
- **Code 0 at fast_hot is gated in the logic.** The V-I converter keeps its mirror on at code 0 by the sum of the bottom-rail errors of the buffer and both OTAs (0.574 uA at fast_hot in the offset bench), and none of the circuit attempts in the V-I converter notes brought it within 1 LSB without costing margin or settling. Turning the mirror fully off would also make OTA2 slew `pg` further at the next phase start. The logic now keeps EN low for a phase whose code is 0 and raises it with the first nonzero code, so the bridge's high switches stay open and the dump takes the mirror current while the sense loop keeps its state. The phase itself runs as before (direction, guard, timeout), so a code-0 frame followed by a reversal still waits for the guard. The sequencer bench checks both edges, and the reference model of spi_tb follows the same rule (90 failed checks in the full-frame scenario with the earlier logic).

## Logic flow

`flow/run.sh` runs the stock ORFS flow on funistim_ctrl with sky130_fd_sc_hd, repairing at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries with a 5% early and late derate in the SDC, and then times the routed design and reports its power at both corners and at typical (`flow/timing.tcl`).

The die is 99 um square at 40% utilization (49% after repair). The flow script gives a worst setup slack of 22.32 ns (slow library), a worst hold slack of 0.21 ns (fast library), no routing, antenna, slew, capacitance or fanout violation, and 140.4 uW of logic power at typical, in 131 s of ORFS on 2 cores (`flow/run.sh` with code 0 gated in the logic). At 83 um and 55% the same logic gave 22.34 ns, 0.21 ns and 145.6 uW (117.8 uW slow, 168.8 uW fast) in 117 s of `signoff sim` of spi_flow. The power assumes the 20 MHz clock and frames sent back to back at the 5 MHz SCLK limit (activity per clock cycle of 0.5 on SCLK, 0.25 on MOSI, 0.03 on CS_N and 0 on RST_N and vddl_ok). About half of it is the clock tree and the rest almost all the registers' internal power, so with the SPI pins held still the same report gives 139.4 uW at typical.

The whole-driver decks run the routed netlist (`6_final.v`) in the co-simulation, built by `make gate` with the kit's functional cell models and zero cell delay. The cell models carry a 1 ps precision, which would let a rejected analog step reverse Icarus time, so `make gate` compiles a copy under `build/gate` with the 10 ns tick of the wrapper. Because zero-delay registers can race when the clock tree reaches one of them a step late, `make gate` first runs the sequencer testbench on the netlist and stops on any failure. The function bench at tt gave the same figures with the routed netlist as with the RTL (196.41 uA full scale, 0 frame errors, 16,919 time points), in 391 s against 355 s (`signoff sim` of the function bench at tt on the extracted core, the gate-level run beside a one-core flow run).

- **The detailed router took 8 minutes at 55% utilization.** After the code-0 gate was added to the logic, `make gate` spent 475 s in detailed routing on 2 cores, 27 iterations of which held 4 violations, before it reached none. Both the build and the spi_flow bench run the flow, so this came twice into every CI run. At 40% utilization and a placement density of 0.6 the router finished in 46 s and the flow in 131 s, with the same slack.
- **Hold repair ran out of buffers.** With one clock uncertainty of 0.25 ns for setup and hold and a hold margin of 0.2 ns, clock tree repair found 120 endpoints short of hold and stopped at its buffer limit (RSZ-0060). The uncertainty stands for jitter of the bench clock, which a hold check of one edge against itself does not see, so hold now gets 0.05 ns. Repair then inserted 4 hold buffers and the routed design kept 0.21 ns of hold slack at the fast library.
