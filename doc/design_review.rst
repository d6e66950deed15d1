Design review
=============

The plan was reviewed by reading and hand calculation before any circuit was
drawn, and the cases below were fixed in the plan or in the design. Each row
names the bench or run that covers it today. A bench that has not met its row
yet is listed in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A +FS phase leaves 3 V on the electrode. A reversing frame closes the
       other pair within the dead time, so the charged capacitor drives the
       new high-side terminal towards -3 V into the substrate junctions.
     - serious
     - A reversing load opens the bridge, closes the dump and holds the DAC
       in reset for 160 CLK cycles (8 us) before the new phase starts.
       Between phases the low switch of the last pair stays closed (row D1).
     - function bench (reversal frame, error below -0.3 V); balance bench
       (reversal, net charge)
   * - R2
     - VDD ramps while VDDL stays absent. The level shifters keep random
       states, and the bridge would obey a random EN, DIR and CODE once the
       bias is up.
     - serious
     - The bridge closes only while bias_ok, a VDD-domain vddl_ok and ARMED
       hold. Otherwise the dump is closed and the DAC is forced into reset in
       the VDD domain. After any VDDL loss a latch keeps the gate closed
       until ARMED has been seen low again, because the level shifters hold
       stale states while VDDL is absent.
     - startup bench (both supply orders, VDDL held off for 10 us after VDD
       is up) and startup_dropout bench (VDDL dropped 10 us in a full-scale
       pulse), peak electrode current of each
   * - R3
     - Untrimmed at fast_hot the full scale is about 227 uA, so the
       electrode takes 3.41 V at 4.5 V and the output cascode leaves
       saturation.
     - serious
     - Every bench that measures full scale into 15 kohm trims first. M3 and
       M5 are sized for fast_hot at 4.5 V at the trimmed full scale.
     - compliance bench (trim search, then 15 kohm against 1 kohm at 4.5 V)
   * - R4
     - A cascode bias from the beta multiplier scales as 1/(mu R^2) and puts
       M3 in triode at slow_cold.
     - serious
     - The cascode gate comes from a diode-connected replica that carries a
       copy of the sense current. Output resistance at least 5 Mohm.
     - vi_ac bench prints the output resistance beside the phase margin
   * - R5
     - With 1.5 Mohm output resistance and 15 kohm parallel 100 pF, the 511 to
       512 step reads -0.84 LSB with no mismatch.
     - minor
     - The dnl bench loads 1 kohm parallel 100 pF and holds each code 4.5 us.
     - dnl bench
   * - R6
     - The simulator's gmin (1e-12 S) alone moves the held DAC output by about
       0.3 LSB in 1 ms.
     - minor
     - The droop deck sets gmin to 1e-15 S.
     - droop bench
   * - R7
     - The planned runs do not fit the CI time, and a 1 ms droop run with a
       1 ns step is a million steps.
     - minor
     - Every bench has a time budget, the droop deck sets TMAX, and the trim
       search loads the models once. The 20 MHz clock runs inside the
       controller co-simulation (see the design notes).
     - CI time printed by .ci/run
   * - R8
     - VREF present before VDD forward-biases the p+ of every VREF switch
       into its n-well.
     - minor
     - The VREF switches' PFETs sit in an n-well tied to VREF.
     - startup bench prints the peak VREF current while VDD is absent
   * - R9
     - A 15-bit or EN = 0 frame, or two frames with CS_N high for less than a
       cycle, leaves a full-scale phase running until the next frame.
     - minor
     - EN falls by itself 21,000 CLK cycles (1.05 ms) after the last load.
       CS_N stays high at least 3 CLK cycles between frames.
     - function bench (15-bit and 17-bit frames); the timeout and the short
       gap wait for the SPI receiver bench, which is not built yet
   * - R10
     - A phase that follows another at once carries more charge than one that
       starts from idle.
     - minor
     - Every phase starts from zero current through the same sequence.
     - balance bench (net charge)
   * - R11
     - The settling budget left out 50 ns before CODE and the level shifters.
     - minor
     - Budget corrected to 1.12 us. The DAC reset starts on the load cycle.
     - settle bench
   * - R12
     - Trim segments of 210 ohm are shorter than a res_high_po head, so the
       steps would be set by contact heads.
     - serious
     - The sense string is made of unit resistors of about 830 ohm, 12.5 uA
       at full scale and a 1:16 mirror.
     - trim bench prints the smallest and largest step around the chosen code

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - VDDL collapses for 10 us in a pulse and returns with RST_N high. The
       flip-flops wake in arbitrary states, ARMED among them, and the
       sequencer can drive a current that no frame programmed.
     - serious
     - funistim_ctrl is held in asynchronous reset while vddl_ok is low, and
       the VDD-domain copy of vddl_ok that the logic receives is also low
       while VDD is absent. The logic leaves reset only once VDDL and VDD are
       valid.
     - startup_dropout bench (peak current after the dropout); the d_cosim logic
       cannot wake with random registers, so the reset path is what the
       bench shows
   * - S2
     - A +FS phase times out and the bridge opens. A reversing frame that
       arrives afterwards is no longer a load that reverses DIR while EN is
       1, so the opposite pair would close at once onto the charged
       electrode.
     - serious
     - The 160-cycle guard starts whenever the bridge opens, for any cause
       (a reversal, an EN = 0 frame or the timeout). No load closes the pair
       opposite to the last one closed until it expires.
     - function bench (an EN = 0 frame followed by a frame of the opposite
       direction); the timeout case waits for the SPI receiver bench

Found during design
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - When every bridge switch opened at the end of a phase, the charge
       injected by the 20 um switches pulled the floating terminal to about
       -0.4 V at tt.
     - serious
     - The low switch of the last pair stays closed between phases and
       follows DIR, and a high switch closes only after its own low switch.
       The 100 pF then discharges through 15 kohm into a terminal held at
       VSS.
     - function bench (lowest terminal voltage)
   * - D2
     - While VDD ramps up through about 1.6 V, bias_ok and vddl_ok already
       read high and the ARMED level shifter's output is undefined, so the
       gate opened for a few nanoseconds at tt and a low switch pulled both
       floating terminals from 0.47 V to VSS (116 uA for about 20 ns, 2 pC).
       The mirror cannot source current at that supply.
     - minor
     - A VDD level detector in the hbridge cell holds the gate closed until
       VDD reaches 2.3 to 3.1 V (10 us ramp, cell runs at the three
       corners), above the level where the level shifters are valid.
     - startup bench, row startup_vdd_rise (electrode current averaged over
       1 us while VDD rises, with VDDL absent and present)
   * - D3
     - After a large step to half scale the attenuator loop fell into a
       17 MHz limit cycle (1.1 to 2.4 V at ``att``), because OTA1's input
       pairs switched fully and its degenerated loads turned off. The
       function bench read 101 to 104 uA at half scale.
     - serious
     - OTA1's NMOS tail is 5 uA and the capacitor on ``g1`` is 1 pF.
     - vi_step bench, rows att_cycle and att_settle, with the planted fault
       att_cap_slip
   * - D4
     - With the degenerated buffer the 511 to 512 step read -1 LSB, because
       the DAC's top plate was released from its 150 ns reset while the
       buffer was still slewing from the previous code.
     - serious
     - The logic holds the DAC in reset for 6 cycles (300 ns), and the dnl
       bench follows it. This adds 150 ns to every phase start.
     - dnl bench (one of 30 samples is still outside and is pending)
   * - D5
     - With VDDL and RST_N up, VDD rising from 1.4 to 3.4 V over 40 us let
       the logic leave reset at about 1.6 V and raise ARMED before the VDD
       detector tripped, so the re-arm latch stayed set and the +FS phase
       loaded after the ramp delivered 7.5 pA (tt, schematic).
     - serious
     - The logic's reset (vddl_ok_l) also waits for the VDD detector, so
       ARMED rises only after the trip.
     - ramp bench, rows ramp_phase and ramp_vmin at every corner

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - In a +FS phase into 15 kohm parallel 100 pF, a 1 us RST_N pulse or a
       1 us VDDL dropout dropped ARMED and opened all four switches. The
       logic came back with DIR = 0 and no guard, so the low switch of ELA
       closed while the electrode still held about 1.4 V, and ELB fell to
       -0.85 V with a 5.3 mA spike (tt).
     - serious
     - The guard interval runs from every reset and ARMED rises only after
       it. The low switch of the last pair is held in a latch while the gate
       is closed, and a weak NFET drains each terminal then.
     - startup_reset and startup_short_dropout benches, a 1 us RST_N pulse
       and a 1 us VDDL dropout in a +FS phase; rows startup_reset_vmin and
       startup_short_dropout_vmin (-0.3 V) at every corner
   * - E2
     - Code 0 left 1.13 uA at fast_hot, and under mismatch the transfer's
       offset spread from -18 to +44 LSB (dnl bench, 30 samples at tt).
     - serious
     - Degenerated current sources, OTA2's 40 x 10 um pair at 15 uA a side
       and the buffer's 60 um pair bring the offset of 30 samples at tt to
       -3.58 to +2.17 LSB on the extracted core. The mirror still carries
       0.574 uA at code 0 at fast_hot, where the buffer cannot sink its
       output to 0 V, so the logic holds EN low at code 0 and the bridge
       dumps that current.
     - offset bench, rows offset (5 LSB in each of 30 samples at tt) and
       zero_code (1 LSB at every corner), with the dumped current printed;
       function row at every corner; sequencer bench (code 0 keeps EN low)
   * - E3
     - While VDD ramped through about 1.6 V the bridge gate opened for
       nanoseconds and 116 uA (2 pC) flowed into the electrode.
     - serious
     - The gate also needs a VDD level detector in the hbridge cell (a
       three-PFET divider and a trip NFET with hysteresis). A charge stored
       from the last VDD high resets the detector and holds arm_ok low after
       any VDD loss.
     - startup bench, row startup_vdd_rise at every corner; gate bench, row
       gate_vdd_open (returns after a fast and a slow fall, dips to 0 V and
       1 V) at every corner, with the first detector as its planted fault
   * - E4
     - The terminal current overshot to 1.28 to 1.74 times full scale for 80
       to 140 ns at each phase start.
     - minor
     - Reduced, stretch row still missed. The peak was the charging current
       of the sense-loop compensation capacitor (xcc2), which the output
       mirror copies 16 times, and not slewing of ``pg``. With the
       compensation moved onto a replica of the sense current it reads 1.35
       (tt), 1.30 (slow_cold) and 1.49 (fast_hot) times full scale, down
       from 1.77 to 2.47 (settle bench, extracted core).
     - settle bench, stretch row overshoot (peak ratio 1.1)
   * - E5
     - The 21,000-cycle phase timeout let a phase whose next frame was lost
       run 1.05 ms.
     - minor
     - The timeout is 19,990 cycles, so EN falls 999.0 to 999.8 us after the
       loading CS_N edge.
     - sequencer testbench (Icarus), row sequencer
   * - E6
     - The sense string, R1 and R2 were res_high_po 1 um wide, which the kit
       does not draw.
     - minor
     - The units are 1.41 um wide with lengths that keep their resistance
       at tt (822 ohm and 12.2 kohm). The layout script refuses any other
       width.
     - trim bench (step around the chosen code); LVS of vi
   * - E7
     - Estimated wire capacitors sat inside vi, hbridge and the lvlshift that
       the schematic DAC shares.
     - minor
     - The drawn cells hold kit devices only. The whole-driver netlist keeps
       its estimates for the mirror output and the electrode lines, and the
       DAC's own wrapper of lvlshift keeps its 2 fF outputs.
     - LVS of vi and hbridge
   * - E8
     - vi_ac loaded the mirror with 250 ohm in place of the H-bridge, and
       buffer_ac loaded the buffer with 0.5 pF and 100 kohm.
     - minor
     - buffer_ac drives the vi cell's input. vi_ac loads the mirror with the
       bridge's own switch cells, the positive pair closed, into the
       electrode. The whole hbridge cell cannot be used there, because every
       operating point of it is found by gmin stepping, which leaves its
       re-arm latch blocked. The bridge bench runs the whole drawn hbridge
       in transient.
     - vi_ac, buffer_ac and bridge
   * - E9
     - The startup run needed over 8 minutes and about 1.8 GB at fast_hot.
     - minor
     - The cases run in four benches side by side, each saving only the
       vectors its figures read, with ngspice's default trtol and a 19 ns
       step limit. The longest, startup, takes 8,200 to 8,700 time points
       a corner instead of 27,800 (see the design notes).
     - CI time printed by .ci/run
   * - E10
     - A polarisable electrode keeps charge between phases, and a second
       phase can drive its far terminal below VSS.
     - minor
     - The datasheet states the condition. Between phases the bridge leaves
       the electrode floating, so the double layer keeps I*T/Cdl, and a
       reversed phase closes its low switch before its current has risen,
       so the far terminal starts at minus that voltage whatever the series
       resistance. A terminal stays above -0.3 V when the double-layer
       voltage at the start of a reversed phase is at most 0.3 V, that is
       T <= 0.3 V * Cdl / I for a balanced pair.
     - electrode bench, row electrode_vmin (3.5 us pair inside the
       condition), with the 7 us pair outside it printed

Review of the second landing
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The buffer held a 2.6 V, 100 MHz cycle at code 1023 in 6 of the 60
       mismatch samples of the dnl and offset benches at tt, each of which
       ran ten to twenty times longer than the others. buffer_ac, a
       small-signal run without mismatch, saw nothing.
     - serious
     - On a large rising step the PMOS pair's tail surge cuts off the
       cascodes under both Miller capacitors, and the output stage then runs
       uncompensated. 50 fF from the output straight to the gate of the
       output PMOS keeps it compensated until the cascodes recover (see the
       design notes).
     - rows buffer_pm_mismatch (buffer_ac in 30 samples at tt, six input
       levels up to the DAC output at code 1023), buffer_swing and
       current_swing (peak to peak over the last microsecond of every held
       code of the dnl bench, 30 samples at tt); .ci/run prints each
       bench's run time and any sample above twice its bench's median
   * - G2
     - Code 512 lay -7.4 to +3.1 LSB off the line through codes 32 and 1023
       in the dnl bench's 30 samples at tt, following each sample's
       full-scale error, from the threshold mismatch of the single sense
       transistor M2 against the 16 units of M3.
     - serious
     - Every mirror unit has a 49 kohm res_high_po source resistor (0.6 V at
       full scale) and is 4 um long, so the threshold mismatch becomes a
       nearly constant current that the line takes as offset. The layout
       places the resistors in one row below the mirror in the order of
       the units.
     - row inl_mismatch (codes 128, 256, 511, 512 and 768 against the line
       through codes 32 and 1023, dnl bench, 30 samples at tt), with
       compliance, settle, power, vi_pm and vi_att_pm at every corner
   * - G3
     - Code 0 left 0.20 to 0.58 uA in 8 of the dnl bench's 30 samples at
       tt, while the zero_code row runs without mismatch.
     - serious
     - The logic holds EN low at code 0, so the bridge dumps the mirror
       current in every sample and at every corner. Codes 1 to 3 then give
       what the converter gives (datasheet, code 0 and the lowest codes).
     - row zero_code_mismatch (dnl bench with EN as the logic drives it,
       30 samples at tt) beside zero_code at every corner; the offset bench
       prints codes 1 to 3 at every corner, and make low-codes runs them in
       30 samples outside CI
   * - G4
     - Between pulses the electrode floats with one low switch closed, so a
       polarisable electrode keeps each pulse's residual charge, and over a
       pulse train it adds up.
     - minor
     - The logic raises SHORT once a phase and its guard have ended, while
       it is idle, and the bridge then closes both low switches until the
       next phase starts. The high side still waits until its own low
       switch alone is closed.
     - row train_layer (five pairs with a 1% shorter second phase into the
       polarisable electrode, at every corner); sequencer bench, spi_tb and
       its reference model, reset test
   * - G5
     - The VDDL detector trips near 0.94 V, while the logic is timed only
       from 1.62 V, so a VDDL sag to 1.0 to 1.5 V leaves untimed logic
       driving an armed bridge.
     - minor
     - A 3/4 divider of VDDL drives a sense NFET degenerated by a
       res_high_po source resistor, whose drop balances the threshold over
       temperature, with hysteresis from a part of that resistor shorted
       while vddl_ok is high.
     - rows vddl_rise and vddl_fall at every corner and in 30 samples at
       tt; rows startup_sag_vmin, startup_sag_open and startup_sag_phase
       (VDDL at 1.3 V for 20 us in a +FS phase, at every corner)
   * - G6
     - The droop bench holds code 512 only, while code 1023 puts 3.3 V on
       the reset switch.
     - minor
     - The bench holds codes 512 and 1023, each in its own DAC and buffer,
       and reports the worse.
     - droop bench, stretch row droop at 85 C
   * - G7
     - A whole CI run took 2228 s, above the 30 minutes at which CI aims.
     - minor
     - The dnl bench carries every full-chain mismatch figure (DNL, offset,
       code 0, INL and the swings), so the whole chain runs its 30 samples
       once, and the offset bench runs only its three corners. The buffer
       fix removes the slow samples, the logic is routed at 40% utilization,
       and the signoff configurations run at the same time. The co-simulated
       decks take 19 ns steps, and the dnl and trim runs a looser
       truncation error where reltol sets the held values (see the design
       notes).
     - CI time and each bench's run time printed by .ci/run. The CI run of
       e52eab1 took 2557 s with the new benches and samples, so the CI time
       stays on the pending list.
   * - G8
     - vi_ac inverted its current ratio, so both V-I loops read high.
     - serious
     - Correct sign, tested on a loaded loop. Stronger replica and tap lead,
       OTA1 cascodes biased from nc.
     - vi_ac rows at every corner and crossing
   * - G9
     - The datasheet overstated the VDDL detector and a VDD loss.
     - minor
     - Both statements corrected.
     - startup_vmin condition, datasheet
