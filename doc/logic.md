# PWM logic, init switch and bias mirror

Three small cells join the sampler, the ramp, the comparator and the PPM generator in cscg. cscg_logic holds the PWM latch and drives S1, S2 and PWM_OUT. cscg_init is the SW_INIT switch that sets PL to VINIT. cscg_bias gives the comparator a bias line of its own, fed from IBIAS through a mirror. All three are sized by `bin/heimap size`, written by `bin/heimap netlist` and drawn by `bin/heimap layout` with the column engine. The figures below are for the default specification.

## PWM logic

### Design

The logic holds two state bits, each a cross-coupled NOR pair.

- started is set by SW_COMP and cleared by SW_RST. It marks that the ramp window of the cycle has opened.
- armed is set by SW_RST and cleared by the reset, which is started AND (OUT OR NOT SW_STT). The reset comes at the first crossing, or at the fall of SW_STT when no crossing came.

The outputs follow from the two bits and from armed_late, armed delayed on its fall by one delay stage of the PPM generator's kind.

| output | function | high |
|---|---|---|
| S1 | SW_RST OR NOT armed | through auto-zero, and from the crossing until the end of the next auto-zero |
| PWM | NOR(NOT started, S1), buffered twice | from SW_COMP until the crossing |
| S2 | SW_STT AND armed_late | from SW_STT until a delay stage after the crossing |
| SAMPLE | NOR(NOT started, NOT S2), buffered twice | from SW_COMP until S2 has opened |

At the crossing PM lies some 20 mV under VREF, by the comparator's offset and its delay on the ramp. S1 closes first and, with S2 still closed, brings both plates back to VREF, so that the sample starts from a state of zero. S2 opens only after the delay stage, and SAMPLE, which drives the PPM generator's input, falls after S2 has opened. PWM_OUT and the ramp's enable fall at the crossing, so the pulse width is not lengthened and the ramp does not pull PM through S1 while it settles. Once armed is cleared it stays cleared until the next SW_RST, so a second rise of OUT in the same cycle restarts neither the ramp nor the PPM generator.

The delay stage's PMOS capacitor takes the least width whose delay, from the tables' delay-stage characterisation, covers the settling at tt, ss and ff. The settling is taken as 1.2 times C2 through S1 and S2 in series at VREF, from an undershoot of one eighth of the swing down to half an LSB. The factor 1.2 covers the capacitance of PM and PL, which made the schematic settle 1.11 times slower than C2 alone at tt and 1.16 times at ss. For the default specification the capacitor is 3.94 um wide at L 2 um, and tt binds.

| corner | settling (ns) | delay stage (ns) |
|---|---|---|
| tt | 4.66 | 4.68 |
| ss | 5.45 | 7.09 |
| ff | 2.78 | 3.28 |
| ss, -40 C, 1.32 V | 7.94 | 3.74 |
| ff, 125 C, 1.08 V | 2.89 | 5.71 |

In the first layout S2 opened before S1 closed. The whole-cell benches then found that PL kept only part of PM's recovery to VREF, which left the state 14 mV to 25 mV under zero at the start of the sample, and that the pulse after a zero sample fell 0.30 ns short of dt at ss. A schematic run at tt and ss of the logic with the delay stage left 0.3 mV to 0.6 mV of undershoot when S2 opened.

A testbench must start with SW_RST high, as the phase table does. SW_RST defines both latches, and a NOR pair with both inputs low has no defined operating point.

### Changes from the intended logic

The intended logic reset armed with OUT AND NOT SW_RST and took PWM as SW_COMP AND armed. The schematic prototype showed three faults, and the cell keeps the fixes.

- At ff, OUT is still high for 0.25 ns to 0.3 ns after auto-zero ends. The intended reset saw OUT AND NOT SW_RST in that time and cleared the latch before SW_COMP, so the cycle gave no pulse. The reset is therefore gated by started, which cannot be set before SW_COMP.
- Without a crossing, armed was never cleared and S1 stayed open through the overrange sample, whose current then pulled PL and PM down together instead of charging C2. The fall of SW_STT now resets the armed latch once started is set, so S1 closes before the overrange sample.
- In overrange, SW_STT and SW_COMP fall together, and the intended S2 and PWM paths had the same depth, which left the sampler's S2 only 0.06 ns to 0.10 ns to open before PPM rose. Taking PWM from S1 makes the order causal at every corner.

### Ports

| port | direction | use |
|---|---|---|
| SW_RST, SW_STT, SW_COMP | input | phase controls |
| OUT | input | comparator output, rises at the crossing |
| PWM | output | PWM_OUT, drives the ramp's EN |
| S1, S2 | output | the sampler's S1 and S2 inputs, high when closed |
| SAMPLE | output | the PPM generator's input, falls once S2 has opened |
| VDD, VSS | supply | |

### Devices

All 63 devices but the delay stage's are 0.13 um long and have one finger.

| group | devices | NMOS (um) | PMOS (um) |
|---|---|---|---|
| started and armed latches, four NOR gates | 16 | 0.5 | 0.5 |
| reset of armed, the SW_STT inverter and two NOR gates | 10 | 0.5 | 0.5 |
| NAND of S2, NOR of S1, NOR of PWM and NOR of SAMPLE | 16 | 0.5 | 0.5 |
| PWM and SAMPLE buffers, inverter of S2 | 6 | 0.5 | 0.5 |
| S1 and S2 drivers | 4 | 1.0 | 2.0 |
| PWM and SAMPLE drivers | 4 | 0.5 | 1.0 |
| delay stage: slow inverter, PMOS capacitor, restoring inverter | 5 | 0.5 at 0.13 | 0.5 at 1.0, 3.94 at 2.0, 1.0 at 0.13 |

The S1 and S2 drivers are the size of the sampler's control inverters, so that its switch gates see edges close to those of its release characterisation.

The layout is one row of columns with the Metal3 tracks in the channel. A two-input gate takes three columns, since only the devices that share a drain net can share one. The cell measures 619.7 um2 as signoff reports it.

### Truth table

The testbench of tests/logic.test drives the logic with the 5 MHz phases for three cycles and loads it with the sampler, the ramp and the PPM generator, which run from their own supply. PWM_OUT and PPM carry 10 fF each. The phases have 0.1 ns edges and OUT has 0.2 ns edges. The step is at most 20 ps.

- In the first cycle OUT is high through auto-zero and falls at 20.3 ns, as at ff. It rises at 80 ns, the crossing, and again at 90 ns and 130 ns while SW_COMP is high.
- The second cycle is plain, with the crossing at 300 ns and a second rise of OUT at 320 ns.
- The third cycle has no crossing, and a stray OUT pulse at 570 ns after the window.

The levels are read at fixed times, 1 ns after each edge and 6.5 ns after a crossing, once S2 has opened. The table gives them at tt.

| t (ns) | event | PWM | S1 | S2 |
|---|---|---|---|---|
| 10 | auto-zero | 0 | 1 | 0 |
| 21 | SW_RST falls, OUT still high until 20.3 ns | 0 | 0 | 0 |
| 23.5 | SW_STT rises | 0 | 0 | 1 |
| 26 | SW_COMP rises, set | 1 | 0 | 1 |
| 81 | OUT rises, reset: S1 closes, S2 still closed | 0 | 1 | 1 |
| 86.5 | S2 open | 0 | 1 | 0 |
| 91, 131 | OUT rises again, blocked | 0 | 1 | 0 |
| 166 | SW_STT and SW_COMP fall | 0 | 1 | 0 |
| 210 | auto-zero of cycle 2 | 0 | 1 | 0 |
| 226 | SW_COMP rises, re-armed | 1 | 0 | 1 |
| 301 | OUT rises, reset | 0 | 1 | 1 |
| 306.5 | S2 open | 0 | 1 | 0 |
| 321 | OUT rises again, blocked | 0 | 1 | 0 |
| 426, 560 | overrange ramp | 1 | 0 | 1 |
| 566 | SW_STT and SW_COMP fall | 0 | 1 | 0 |
| 571 | stray OUT pulse | 0 | 1 | 0 |

PWM stays under 3 mV from 82 ns to 200 ns and after 567 ns, so each cycle holds one PWM pulse.

### Delays

The same testbench gives these delays at tt, between half-supply crossings. The corners ss and ff were not run on this version of the logic.

| delay | tt (ns) |
|---|---|
| OUT rise to S1 rise | 0.383 |
| OUT rise to PWM fall | 0.521 |
| OUT rise to S2 fall | 4.654 |
| OUT rise to PPM rise | 4.910 |
| SW_STT fall to S2 fall, overrange | 0.125 |
| SW_STT fall to PPM rise, overrange | 0.378 |
| SW_STT fall to S1 rise, overrange | 0.404 |
| SW_STT fall to PWM fall, overrange | 0.544 |

At the crossing S1 closes, PWM falls, and S2 opens 4.27 ns after S1 closed, within 10% of the tool's stage delay of 4.68 ns, which counts the slow node's extracted wiring. In overrange the fall of SW_STT opens S2 at once, and the PPM pulse starts 0.03 ns before S1 closes (listed miss logic-1.4.1).

### Supply

The tool predicts the logic's mean current from a charge per cycle of 281.0 fC at tt, measured in test logic-1.6's testbench on the same devices and loads, scaled with the supply and multiplied by the update rate. That testbench reads 1.405 uA at tt. The static current, about 1 nA, is left out, and ss and ff were not measured on this version.

## SW_INIT switch

### Design

A transmission gate from VINIT to PL is closed while SW_INIT is high, with its own control inverter for the PMOS gate. SW_INIT is raised during auto-zero, while S1 holds PM at VREF, so the switch charges C2 and the parasitics of PL. It must stay high for the whole of auto-zero, for the reason given under Against the transient.

| port | direction | use |
|---|---|---|
| SW_INIT | input | closes the switch |
| VINIT | input | initial or calibration level of PL |
| PL | output | the sampler's PL |
| VDD, VSS | supply | |

| device | width (um) | fingers | length (um) |
|---|---|---|---|
| switch NMOS | 10.20 | 6 | 0.13 |
| switch PMOS | 10.20 | 6 | 0.13 |
| control inverter | 1.0 and 2.0 | 1 | 0.13 |

The layout is two columns and measures 37.6 um2. Its extraction holds 10.4 fF of wiring.

### Sizing

- The switch must settle PL from a step of one swing to a quarter LSB, swing / 256, within a quarter of the auto-zero phase. Auto-zero keeps its share of the cycle at any rate, 20 ns at 5 MHz, so the limit is 5 ns.
- The check holds PM at VREF with an ideal source, so only the switch's own resistance sets the settling.
- The settling is modelled as exponential through the gate's on-resistance, with C2 and Cpl from the sampler's figures as the load. The time is (C2 + Cpl) / G times ln 256, where G is the least conductance of the gate from the tables over VINIT from VREF - swing to VREF in 5 mV steps.
- Both halves take the same width. The widths are tried in 10 nm steps, each rounded up to whole fingers of at most 2 um, and the first that meets the limit at tt, ss and ff is taken.
- Where no width up to 40 um settles, the sizing stops there and the invariant settling reports the corner.

| corner | settling (ns) | worst VINIT (V) | on-resistance (ohm) |
|---|---|---|---|
| tt | 2.157 | 0.650 | 756 |
| ss | 4.996 | 0.580 | 1593 |
| ff | 0.884 | 0.750 | 344 |

The rule needs 10.19 um at ss. The widest width in five fingers, 10.00 um, falls short, so the switch is drawn in six fingers of 1.70 um.

### Against the transient

The prototype found that 9.7 um settles at ss and 9.6 um does not, at VINIT 0.55 V from 0.75 V, the slowest of the levels it tried (0.55 V, 0.65 V, 0.71 V, 0.73 V and 0.75 V). We repeated its transient on a finer grid of levels. PL is precharged one swing above or below its level, and the error is read 5 ns after SW_INIT rises.

| width (um) | error at 0.55 V from 0.75 V (mV) | worst error (mV) | at VINIT (V), from (V) |
|---|---|---|---|
| 9.70 | 0.755 | 0.833 | 0.565, from 0.765 |
| 9.80 | 0.707 | 0.784 | 0.565, from 0.765 |
| 9.85 | 0.685 | 0.761 | 0.565, from 0.765 |
| 10.20 | 0.642 | 0.699 | 0.565, from 0.765 |

The limit is 0.781 mV. 9.7 um therefore settles only at the levels the prototype tried, and fails from 0.56 V to 0.58 V. Over the whole range the transient needs between 9.80 um and 9.85 um. The rule's 10.19 um lies 4% above that, and 1.3% above the 9.65 um that the transient needs at 0.55 V alone. The rule reads wide because the PMOS conducts harder early in the step, where its source is at the higher end, and that outweighs the control inverter's delay and the switch's own junctions, which the model leaves out. At the tool's width the transient leaves 0.699 mV at ss, and under 0.001 mV at tt and ff.

These transients, like the sizing check and test init-1.3, hold PM at VREF with an ideal source. In the cell S1 holds PM through its on-resistance, and a step on PL moves PM through C2, so S1's resistance lies in series with the switch. PL then does not settle to a quarter LSB within 5 ns at ss, and the 5 ns limit holds for the switch alone, not for the cell. SW_INIT must therefore stay high for the whole of auto-zero, as the phase table of the whole cell has it. A testbench or sequencer that shortens SW_INIT to the check's 5 ns leaves a wrong initial state at ss.

## Bias mirror

### Design

The comparator's sinks kick their gate line by 15 mV to 20 mV at each of its transitions. On a line shared with the ramp's diode this moved Iramp by up to 7.3% and left 0.8% of memory from cycle to cycle in the prototype. The comparator therefore has its own diode. An NMOS copy of the ramp's diode on IBIAS sinks IBIAS from a PMOS diode, and a PMOS mirror sources the same current into the comparator's diode, whose gate is NBIAS. NBIAS thus stands where the ramp's diode does, and the comparator's kicks do not reach the ramp mirror.

| port | direction | use |
|---|---|---|
| IBIAS | input | the ramp's bias diode node, taken by the copy's gate only |
| NBIAS | output | the comparator's bias line |
| VDD, VSS | supply | |

| device | width (um) | length (um) | note |
|---|---|---|---|
| copy NMOS | 1.05 | 4 | the ramp's diode as sized, gate on IBIAS |
| PMOS diode and mirror | 2.0 each | 4 | |
| comparator's diode | 1.05 | 4 | the ramp's diode as sized, on NBIAS |

The copy and the comparator's diode take the ramp's diode from its sizing, which trims the diode for Iramp at tt. The layout is two columns and measures 66.2 um2. Its extraction holds 8.5 fF of wiring.

### Figures

The tool solves the copy's current with its drain at the PMOS diode's voltage, and the mirror's current with its drain at NBIAS, from the tables. The operating point is that of the ramp and the bias cell together, with 2 uA into IBIAS, EN high and PM at 0.85 V.

| corner | ramp's diode (V) | NBIAS (V) | NBIAS less the diode, tool (mV) | the same, .op (mV) | mirror supply, tool (uA) | the same, .op (uA) |
|---|---|---|---|---|---|---|
| tt | 0.4277 | 0.4308 | 3.16 | 3.02 | 4.111 | 4.105 |
| ss | 0.4632 | 0.4612 | -1.76 | -2.00 | 3.957 | 3.950 |
| ff | 0.3918 | 0.3987 | 6.38 | 6.88 | 4.309 | 4.302 |

The offset comes from channel-length modulation in the copy and the mirror, whose drains stand away from their diodes' voltages. It is largest at ff, at -40 C and 1.32 V.

## Verification

| test | checks |
|---|---|
| logic-1.1 | the levels of the truth table above at tt |
| logic-1.2 | no second PWM pulse while SW_COMP is high or after the window |
| logic-1.3, logic-1.4 | the order S2, S1, PWM, PPM at the crossing and in overrange |
| logic-1.5 | PWM follows SW_COMP within 0.5 ns at tt |
| logic-1.6 | the logic's supply current within 10% of the tool's at tt |
| init-1.1 | the switch is equal in its halves, and the next narrower width that can be drawn fails the rule |
| init-1.2 | the settling time against a hand calculation |
| init-1.3 | a transient of the tool's width at ss, VINIT 0.55 V to 0.60 V from either side, settles within a quarter LSB in 5 ns |
| bias-1.1, bias-1.2 | the bias devices, and NBIAS within 5 mV of the ramp diode's gate and within 2 mV of the tool's figure in a .op at tt |
| logic-2.1 to logic-2.7 | missing devices, garbled sizes and sampler figures, and a load that no width settles |

A 5 mV offset of NBIAS moves the comparator's sinks by about 4% at the diode's gm/ID of 8.8 /V at tt. All three cells are clean in DRC, LVS and extraction in `signoff run signoff/cscg.toml`.

## Known weaknesses

- The logic's charge per cycle is a measured constant. It holds only for these devices and loads, and was measured at tt only.
- The logic's layout takes 620 um2, more than four times the PPM generator's 146 um2, because each two-input gate spreads over three columns. A column that carried two drain nets would save about a fifth.
- The open init switch adds its junctions to PL, about 12 fF at 10.2 um, scaled from the 11.3 fF that the prototype measured at 9.7 um. The sampler's Cpl does not count them, so the sample and the reach fall by about 2%.
- The init switch's release onto C2 depends on VINIT. The prototype measured -0.47 LSB to +0.88 LSB at 9.7 um. It was not measured again at 10.2 um, where it will be a little larger.
- The bias mirror draws 4.1 uA at tt, so the bias and the ramp take 7.1 uA against the 6 uA of the budget table.
- NBIAS stands 6.9 mV above the ramp's diode at ff. The prototype found the comparator's current 7.4% above that on a tied line there.
- The delay stage is sized at tt, ss and ff. At the crossing of slow devices at -40 C and 1.32 V it gives 3.7 ns against the 7.9 ns that the settling wants, so PM - PL still holds about 2 LSB of the undershoot when S2 opens there.
- The wait for S2 delays the sample by 4.9 ns at tt and some 7.5 ns at ss. A pulse at the top of the range at ss then ends its PPM pulse a few ns after SW_INV rises.
- The figures above are of the schematic. The whole cell's extracted benches are in doc/cscg.md.
