# Crossings

The signed-off corners pair slow devices with cold, 4.5 V and high passives (slow_cold), and fast devices with hot, 5.5 V and low passives (fast_hot). The crossings below pair the extremes the other way: fast and hot at the low supply, and each process with the opposite passives, and each block's shortest bench is run once at each of them on the schematic, outside CI. `make crossings` runs them through `crossings/crossings.toml`, which adds these corners to the driver's configuration.

| Crossing | Process | VDD | Temperature | Resistors and capacitors | VDDL |
|---|---|---|---|---|---|
| ss_cold | ss | 4.5 V | -20 C | typical | 1.62 V |
| ff_hot_low | ff | 4.5 V | 85 C | low | 1.62 V |
| ss_low_rc | ss | 4.5 V | -20 C | low | 1.62 V |
| ff_high_rc | ff | 4.5 V | 85 C | high | 1.62 V |

| Block | Bench | Figure |
|---|---|---|
| bias | bias_start | every bias current within 5% of its final value from 20 us after VDD passes 4 V |
| dac | droop | held output over 1 ms at 85 C (the row sets the temperature) |
| buffer | buffer_ac | loop phase margin, worst of three input levels |
| vi | vi_ac | phase margins of both loops, worst code and trim, and the output resistance |
| hbridge | bridge | positive against negative full scale through the closed bridge into 15 kohm parallel 100 pF |

## First run

Command: `signoff sim crossings/crossings.toml bias_start droop buffer_ac vi_ac --corner ss_cold,ff_hot_low,ss_low_rc,ff_high_rc --schematic -j 1`, on the schematic cells as they stood before the repairs of the corners work (wire estimates already out of vi, hbridge and lvlshift).

| Figure | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | Limit |
|---|---|---|---|---|---|
| bias_start.err_pct (bias current in uA) | 0.0 (8.04) | 0.0 (16.32) | 0.0 (10.97) | 0.0 (9.19) | 5 % |
| droop.droop_lsb at 85 C | -0.10 | -0.39 | -0.11 | -0.29 | reported |
| buffer_ac.pm_deg | 80.4 | 78.0 | 78.7 | 81.0 | 55 deg |
| vi_ac.pm_deg | 64.6 | 59.1 | 61.7 | 65.9 | 55 deg |
| vi_ac.att_pm_deg | 80.0 | **48.8** | 80.0 | 79.6 | 55 deg |
| vi_ac.rout_mohm | 6.3 | 5.5 | **4.3** | 11.4 | 5 Mohm (plan) |

Two results miss. The attenuator loop has 48.8 degrees of phase margin at ff_hot_low, below the 55 degrees of the vi_att_pm row, and the mirror's output resistance falls to 4.3 Mohm at ss_low_rc, below the plan's 5 Mohm.

## Bridge

The bridge bench was added to the crossings later. Run alone with `signoff sim crossings/crossings.toml bridge --corner ss_cold,ff_hot_low,ss_low_rc,ff_high_rc --schematic -j 1` on the schematic cells, it gives a mismatch of 0.0083% (ss_cold), 0.0132% (ff_hot_low), 0.0089% (ss_low_rc) and 0.0146% (ff_high_rc) against the 0.5% of the balance row, at full-scale currents of 205.6, 224.3, 239.1 and 169.5 uA.

## Run on the repaired circuits

Command: `make crossings`, which runs `signoff sim crossings/crossings.toml bias_start droop buffer_ac vi_ac bridge --corner ss_cold,ff_hot_low,ss_low_rc,ff_high_rc --schematic --out build/crossings -j 2`, on the schematic cells after the offset, attenuator and bridge-gate repairs (2 minutes on two cores). vi_ac runs twice at each crossing, once for vi_pm and once for the vi_att_pm_4v5 row, and both give the same figures because every crossing is at 4.5 V.

| Figure | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | Limit |
|---|---|---|---|---|---|
| bias_start.err_pct (bias current in uA) | 0.0 (8.04) | 0.0 (16.32) | 0.0 (10.97) | 0.0 (9.19) | 5 % |
| droop.droop_lsb at 85 C | -0.10 | -0.38 | -0.11 | -0.29 | reported |
| buffer_ac.pm_deg | 66.9 | 59.5 | 64.0 | 64.9 | 55 deg |
| vi_ac.pm_deg | 60.3 | 61.0 | 60.8 | 63.6 | 55 deg |
| vi_ac.att_pm_deg | 73.0 | 77.7 | 75.9 | 76.7 | 55 deg |
| vi_ac.rout_mohm | 6.0 | 4.9 | **4.0** | 11.2 | 5 Mohm (plan) |
| bridge.mismatch_pct | 0.0083 | 0.0132 | 0.0090 | 0.0146 | 0.5 % |

Every row holds at every crossing. The attenuator loop at ff_hot_low now has 77.7 degrees, because OTA1's loads no longer enter triode at 4.5 V, and the vi_att_pm_4v5 row keeps that case at the three signed-off corners. The mirror's output resistance is still below the plan's 5 Mohm at ss_low_rc and just below it at ff_hot_low. That figure has no row, and the compliance row, which it serves, holds at slow_cold. These are schematic figures. On the extracted core the sense loop has less margin (see the README).


## Run on the replica-compensated sense loop

Command: `make crossings` at commit 63d9362, on the schematic cells after the sense loop's replica compensation, OTA2's 40 x 10 um pair, the buffer's 60 um pair and the 2 pF on the attenuator's `g1`.

| Figure | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | Limit |
|---|---|---|---|---|---|
| bias_start.err_pct (bias current in uA) | 0.0 (8.04) | 0.0 (16.32) | 0.0 (10.97) | 0.0 (9.19) | 5 % |
| droop.droop_lsb at 85 C | -0.10 | -0.38 | -0.11 | -0.29 | reported |
| buffer_ac.pm_deg | 64.1 | 57.9 | 60.1 | 64.4 | 55 deg |
| vi_ac.pm_deg | 104.8 | 92.0 | 103.1 | 92.9 | 55 deg |
| vi_ac.att_pm_deg | 70.4 | 72.8 | 73.2 | 77.3 | 55 deg |
| vi_ac.rout_mohm | 6.0 | 4.9 | **3.9** | 11.2 | 5 Mohm (plan) |
| bridge.mismatch_pct | 0.0082 | 0.0131 | 0.0088 | 0.0145 | 0.5 % |

Every row holds at every crossing. The buffer's margin is lowest at ff_hot_low (57.9 degrees), close to its 57.5 degrees at fast_hot in the signed-off run. The mirror's output resistance stays below the plan's 5 Mohm at ss_low_rc and ff_hot_low, as before, with no row. These are schematic figures.

## Buffer with a direct output-gate capacitor

Command: `signoff sim crossings/crossings.toml buffer_ac --corner ss_cold,ff_hot_low,ss_low_rc,ff_high_rc --schematic -j 4`, after the 50 fF capacitor from the buffer's output to the gate of its output PMOS (xcmp) was added. The other blocks did not change and were not run again.

| Figure | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | Limit |
|---|---|---|---|---|---|
| buffer_ac.pm_deg | 62.8 | 57.3 | 58.8 | 63.3 | 55 deg |

The margin falls by 0.6 to 1.3 degrees at each crossing and stays above the row's 55 degrees, lowest at ff_hot_low as before.

## V-I loops in CI

The vi_ac figures in the runs above were read with the current injection's sign inverted, and read 14 to 32 degrees high (see the design notes, V-I converter). Both V-I loops are now held at the crossings in CI. The rows vi_pm_crossings and vi_att_pm_crossings of the driver's configuration run vi_ac at 4.5 and 5.5 V and at -20 and 85 C with the devices and passives of each signed-off corner, and the core configuration runs vi_pm, vi_att_pm and balance at ss_low_rc and ff_high_rc as corners of its own. The README gives their figures.

With the stronger replica, the 1 pF tap lead capacitor and OTA1's cascodes biased from `nc`, `signoff sim signoff/funistim.toml vi_ac` on the extracted core gives a sense-loop margin of 58.5 to 64.2 degrees and an attenuator margin of 57.6 to 66.6 degrees over those twelve points, and `signoff sim signoff/core.toml vi_ac --corner ss_low_rc,ff_high_rc` gives 60.5 and 62.9 degrees (sense) and 61.6 and 64.4 degrees (attenuator) at the crossed passives. These runs were made on the circuit of commit 95ce416, outside CI.
