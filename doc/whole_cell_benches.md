# Whole-cell benches

Four command benches, ramp, supply, whole_cases and whole_release, run the whole cell cscg through its own phase logic. They share the testbench and the cycle code of `bench/cycles.tcl`, read the cell's ports from its `.subckt` line, and connect each port by name. Each prints its figures, the number of cycles it simulated, the CPU time per cycle and the CPU time of its ngspice runs.

## Testbench

| source | node | drive |
|---|---|---|
| vdd | VDD | the corner's supply |
| vref | VREF | the specification's VREF, stepped by the one-pulse case |
| vbias, ibias | IBIAS | IBIAS from a supply of its own at VDD, so that it is counted once and apart from VDD |
| vvinit | VINIT | one level per cycle, changed as the cycle starts |
| vvnon | VNON | one level per cycle, changed as the cycle starts |
| vsw_rst, vsw_init, vsw_stt, vsw_comp, vsw_inv | phase controls | 100 ps edges, high in the intervals below |

| control | high at 5 MHz (ns) |
|---|---|
| SW_RST | 0 to 20 |
| SW_INIT | 0 to 20 of the cycles that a bench chooses |
| SW_STT | 22 to 175 |
| SW_COMP | 25 to 175 |
| SW_INV | 185 to 198 |

The phases keep their share of the cycle at other rates. The rate is the row's `rate_mhz` where signoff sets one, else the specification's update rate.

The decks set `reltol=1e-4`, a longest step of 1 ns, 1 TOhm shunts on every node and gear integration. The tighter tolerance is needed because PM and PL float at several edges of each cycle, and with the default tolerance the pulse after a zero sample came out 2 ns short at tt. With these settings each pulse lies within 0.1 ns of a run with 0.2 ns steps. The shunts give the source's drain a path while both steering halves are off, where ngspice had stopped on a time step too small. The extracted cell joins its substrate pieces of VSS through tens of megaohms, and the trapezoidal rule still stopped there at tt, which gear does not.

## Benches

| bench | cycles | plan | figures |
|---|---|---|---|
| ramp | 4 | a lead cycle at VREF - 0.5 swing, then SW_INIT sets PL to VREF - 0.1, 0.2 and 0.8 swing, one cycle each, VNON at the bottom of the gate range | pedestal_ns, pedestal_error_pct, full_scale_ns, full_scale_error_pct |
| supply | 16 | SW_INIT in the first cycle at VREF - 0.5 swing, then 16 gate levels spread evenly over the gate range in bit-reversed order | idd_vdd_ua, idd_vref_ua, idd_bias_ua, idd_ua, idd_error_pct, valid_cycles, window_overruns |
| whole_cases | 9 | the first three cases below | pulses_per_cycle, extra_pulses, restart_margin_ns, hold_step_lsb, auto_zero_step_lsb |
| whole_release | 2 | the release steps below | injection_own_lsb and each release step |

The pedestal is the intercept of the widths at 0.1 and 0.2 swing, and the full scale is the width at 0.8 swing less the pedestal, divided by 0.8. A whole swing ended its pulse after the ramp window at ss, where the fall of SW_STT cut it, so the earlier full scale at ss read a cut pulse. The bench now refuses a pulse that ends within 2 ns of the window's end. The lead cycle is there because the first cycle starts from the operating point, and its pulse ran about 1 ns longer at tt than the same step in a later cycle.

The supply figure is the mean current that VDD, VREF and the bias supply deliver over the 16 cycles, each counted positive when it delivers and with its sign otherwise. The bench says whether VREF delivers or sinks. The 16 levels come from `heimap::supply::levels`, which the tool's prediction reads too. Where predicted.json holds no corner at the run's conditions, as under the row supply_current at 1.2 V, the bench prints no error figure.

### Cases

- One pulse per cycle. SW_INIT sets steps of 0.5, 0.2 and 0.05 swing in three cycles. At 0.75 of each cycle, after the pulse and its sample and while SW_COMP is high, VREF rises by 0.3 LSB and falls back as the next cycle starts. S1 holds PM at VREF after the sample, so PM and PR keep the step. PM is not a port, so the step is forced through VREF. The comparator has already returned past its trip point by then, so without the latch the ramp would run again. The figure extra_pulses counts the pulses beyond or short of one PWM_OUT and one PPM_OUT pulse per cycle.
- Restart from a zero sample. SW_INIT sets half the swing in the first cycle, whose window samples at the bottom of the gate range. The next three cycles run on without SW_INIT at the middle of the range. The margin is the least of their PWM_OUT widths less the corner's predicted dt.
- Step in the hold. The two cycles of the release steps below run again. The state V(PM) - V(PL) is read 2.5 ns after the steering release of the first cycle and again 1 ns before SW_INV falls. In between, the logic switches with SW_INV and the PPM generator restores its delay stages, which stand under C1, while C2 holds the sample. The row hold_step holds that change under a quarter LSB. The state is read a third time 1 ns before S1 opens in the second cycle, and the change from the second reading is printed as auto_zero_step_lsb. It holds the auto-zero, where I1's input swings through C1 while S1 holds PM.
- Release steps. Two cycles sample at the bottom of the gate range, the first from SW_INIT at half the swing. The state V(PM) - V(PL) is read across S1's opening in the second cycle and across S2's opening and the steering release in both, with the drift-corrected step of the sampler bench. Each edge is taken from the cell's own S1, S2 and PPM_OUT, from 90% to 10% of the supply, plus 0.1 ns for the switch's own inverter. The step is read before the next edge of the cell.

PM, PL, S1 and S2 are probed inside the cell by name, or on one of their pieces after an "rc" extraction.

## Figures of the extracted cell

The figures below were measured by `signoff run signoff/cscg.toml` on commit 43b616e, on the netlist extracted with R and C. The supply bench's currents did not change in `signoff sim signoff/cscg.toml supply --corner tt,ss,ff` on commit 905820c, whose tool predicts the supply anew, and the predictions and errors are those of that run.

After the ramp window was lengthened to 175 ns and the hold moved to 185 ns, and with the full scale taken from 0.8 swing, `signoff sim signoff/cscg.toml ramp --corner tt,ss,ff` on commit 9c620b6 read the figures below. The tool's pedestal is now predicted from the drawn whole cell with its extracted wiring (doc/comparator.md). The full scale at ss lies 8.8% over the tool's, close to the row's 10%, where the cut pulse had read 1.1%.

| figure | tt | ss | ff |
|---|---|---|---|
| pedestal_ns (predicted) | 22.77 (22.88) | 29.84 (29.29) | 17.62 (17.44) |
| full_scale_ns (predicted) | 106.80 (100.61) | 123.63 (113.65) | 88.07 (87.49) |
| full_scale_error_pct | 6.15 | 8.77 | 0.66 |

The earlier figures of the table below were read with the old edges and the cut whole swing.

| figure | tt | ss | ff |
|---|---|---|---|
| pedestal_ns | 22.47 | 28.75 | 17.10 |
| full_scale_ns (predicted) | 105.79 (100.61) | 112.37 (113.65) | 87.48 (87.49) |
| full_scale_error_pct | 5.15 | 1.13 | 0.01 |
| idd_vdd_ua | 26.11 | 20.25 | 47.79 |
| idd_vref_ua | 12.48 | 8.82 | 18.66 |
| idd_ua (predicted supply_ua) | 40.59 (39.29) | 31.08 (29.92) | 68.45 (65.85) |
| idd_error_pct | 3.31 | 3.86 | 3.95 |
| idd_ua at 1.2 V | 40.59 | 35.43 | 50.92 |
| extra_pulses | 0 | 0 | 0 |
| restart_margin_ns (predicted dt) | 20.70 (4.99) | 26.34 (7.61) | 17.29 (3.47) |
| injection_own_lsb | not measured | not measured | not measured |
| CPU per cycle, ramp (s), sparse solver | 10.93 | 10.56 | 11.33 |
| CPU per cycle, supply (s), sparse solver | 10.82 | 10.52 | 11.42 |
| CPU per cycle, whole_cases (s), sparse solver | 10.89 | 11.08 | 11.23 |

The rows supply_current, supply_prediction, ramp_prediction, one_pulse and restart_margin are met at every corner. The release bench stops at every corner on its stillness check before S2's release, where the state bends about 0.2 LSB from its line. PM and PL are still settling through S1 and S2 when S2 opens, so the step cannot be told from the tail. The row injection_own is therefore a stretch row.

On the schematic with prototype logic, where S2 opened before S1 closed, the restart margin was -0.30 ns at ss and the release across S2 read 2.7 LSB to 4.4 LSB. The delay stage of the logic removed both.

The supply current of the stand-in split by block, each block on a supply of its own, is this, with the tool's figure beside each. The ramp's mirror draws from PM during the pulse, and S1 returns that charge from VREF, so the ramp and the sampling source are compared together. The sampler's own supply, which feeds its control inverters, is the rest of VDD. The split run reads the total within 0.1% of the bench.

| block (uA) | tt | tool | ss | tool | ff | tool |
|---|---|---|---|---|---|---|
| comparator | 17.19 | 16.94 | 12.50 | 11.87 | 36.12 | 36.41 |
| bias copy | 4.10 | 4.10 | 3.95 | 3.95 | 4.30 | 4.30 |
| ramp's mirror and the sampling source, from the ramp's VDD and VREF | 13.23 | 13.11 | 9.46 | 9.36 | 19.55 | 19.37 |
| PPM generator | 0.85 | 0.82 | 0.72 | 0.69 | 1.06 | 1.02 |
| gating logic and the sampler's control inverters | 0.85 | 0.85 | 0.75 | 0.77 | 0.99 | 1.01 |
| init switch | 0.01 | not counted | 0.01 | not counted | 0.01 | not counted |
| IBIAS | 2.00 | 2.00 | 2.00 | 2.00 | 2.00 | 2.00 |

At the crossings the bench reads 34.11 uA at ss, -40 C and 1.32 V and 45.59 uA at ff, 125 C and 1.08 V, against 33.81 and 44.76 uA from the tool, 0.9% and 1.9% apart.

## Known weaknesses

- The extracted pedestal is 22.8 ns at tt, 29.6 ns at ss and 17.6 ns at ff, almost twice the comparator's zero-sample pulse, since the whole cell's wiring couples PWM_OUT onto PR and loads P1 and PM. The tool now predicts it within 1.1% from a transient of the whole cell as drawn with its lumped wiring (Comparator cell, section Pedestal of the whole cell). At ss the sample after a pulse of x = 1.10 then ends 6.0 ns before SW_INV rises.
- SW_INIT releases a charge onto C2 that depends on VINIT. On the stand-in the state moved by -2.8 mV at VREF - 0.1 swing and by +1.5 mV at VREF - 1.0 swing at tt, which makes the pedestal from the intercept read low and the full scale long.
- With levels up to the top of the gate range the supply bench asks for samples over full scale. Two cycles of 16 are cut at the end of the ramp window at tt and ff, and the bench counts them.
- One cycle of the extracted cell cost 10.5 s to 11.4 s of CPU on ngspice's sparse solver, some 30 times the probe of the plan. The benches now run on KLU at 2.9 s to 3.3 s per cycle, with every figure of the table above within 0.07% (doc/solver.md). The whole-cell benches take about 400 s of CPU in a signoff run.

## Tests

`tests/cycles.test` holds the phase and PWL builders, the reading of the ports and the inner nets, the pulse counter on records with zero, one and two pulses per cycle, the pedestal and full scale on hand-made widths, the restart margin and the largest release in both orders, the release steps of a hand-made whole-cell record with their signs, and the CPU per cycle. Three tests run ngspice. The ramp bench on the stand-in at tt gives a full scale whose C2 swing / Tfs lies within 5% of the tool's Iramp, and C2 + C1 would miss it. The supply bench on a cell of resistors and ideal sources gives the hand-worked 18.9 uA with VREF sinking 5 uA. The tool's mean source current over the 16 levels agrees with a DC sweep of the source device within 2%. Each driver refuses a run without the signoff settings, or with a garbled supply or a missing netlist, in one line.
