# PPM generator

The PPM generator turns the falling edge of PWM into the sampling window. PPM rises with the PWM fall and falls dt later, and while it is high the sampler steers its source current into C2. dt sets the sampled charge, so its value at each corner and its prediction matter as much as the source current.

In cscg the input PWM is driven by the logic's SAMPLE and not by PWM_OUT. SAMPLE falls once S2 has opened, one delay stage after the crossing, so the window starts one delay stage after PWM_OUT falls. A gate waveform must place its window from the PPM_OUT rise, or from the PWM_OUT fall with that delay added. The map bench's calibration reads the delay at the pins of the extracted cell as the mean over its cycles. In the clean-clone CI run of commit 45cc0a1 it read these figures.

| corner | PWM_OUT fall to PPM_OUT rise (ns) | over 40 mismatch samples (ns) |
|---|---|---|
| tt | 4.92 | 4.72 to 5.12 |
| ss | 7.52 | 7.04 to 7.87 |
| ff | 3.42 | 3.28 to 3.54 |

The logic's schematic testbench gives 4.39 ns at tt, the difference between the delays from the crossing to the PPM rise and to the PWM fall in the Delays table of the note on the PWM logic, init switch and bias mirror.

The generator is two non-inverting delay stages, an inverter and a NOR, all drawn by the project. PWM feeds the first stage and one input of the NOR. The inverter turns the delayed PWM into the late edge, which feeds the other NOR input.

## Ports

| port | use |
|---|---|
| PWM | pulse input whose fall starts the window, driven in cscg by the logic's SAMPLE |
| PPM | sampling window, high for dt from the PWM fall |
| VDD, VSS | supplies |

## Operation

- While PWM is high, PPM is held low by the NOR and the delay line settles with both slow nodes low.
- When PWM falls, the NOR's PWM input lets PPM rise. The late edge is still low, so the NOR's series PMOS already conducts and PPM rises in about 57 ps at tt.
- Each delay stage is a slow inverter and a restoring inverter. The slow inverter's long PMOS charges a PMOS capacitor, and the restoring inverter switches when that node reaches its trip point. After both stages the late edge rises and PPM falls.
- When PWM rises again, the short NMOS of each slow inverter discharges its node within about 0.5 ns, so a PWM pulse of any width above that gives the full window.

Only the rising edges of the slow nodes set dt. The PMOS capacitor's gate sits 0.6 V to 1.2 V below its channel while the node rises to half VDD, so it stays in strong inversion and its capacitance is nearly constant.

## Devices

The widths are those that `bin/heimap size` gives for the default specification.

| device | width (um) | length (um) | note |
|---|---|---|---|
| slow inverter NMOS, each stage | 0.50 | 0.13 | resets the slow node |
| slow inverter PMOS, each stage | 0.50 | 1.0 | charges the slow node |
| PMOS capacitor, each stage | 1.76 | 2.0 | sized for dt, source, drain and well on VDD |
| restoring inverter, each stage | 0.50 and 1.0 | 0.13 | |
| inverter of the delayed edge | 1.0 and 2.0 | 0.13 | |
| NOR NMOS | 1.0 each | 0.13 | |
| NOR PMOS | 4.0 each | 0.13 | two fingers, the PWM device next to PPM |

The layout is one row of ten columns, with the NOR beside the first stage so that PWM stays short and runs clear of the second slow node. It measures 145.8 um2 as signoff reports it.

## Sizing

- `heimap tables` characterises one delay stage at each corner. A chain of three stages with equal loads is simulated at load widths of 0.5 um to 8 um, and the middle stage's delays for both edges go into the delay-stage table. The same run gives the delays of the inverter and the NOR from PWM falling to PPM rising and from the delayed edge falling to PPM falling.
- The window is predicted as twice the stage delay plus the NOR's falling delay minus its rising delay. The stage delay is interpolated along the load width.
- The wiring of each slow node counts as added load width. It is 4.4 fF, all the capacitance that the first extraction gave the node, couplings included.
- The load width is solved for window_ns at tt and rounded up to the 10 nm grid.
- The invariant window_fraction takes the window of the slowest corner of the tables times the update rate, and stops the tool with status 3 unless it is under 0.1.

The tool's figures for the default specification are these.

| corner | dt (ns) | stage (ns) | reset (ns) | PWM fall to PPM rise (ns) | dt times 5 MHz |
|---|---|---|---|---|---|
| tt | 4.989 | 2.472 | 0.485 | 0.057 | 0.0249 |
| ss | 7.611 | 3.769 | 0.772 | 0.091 | 0.0381 |
| ff | 3.472 | 1.721 | 0.335 | 0.037 | 0.0174 |
| ss, -40 C, 1.32 V | 4.032 | 1.994 | 0.467 | 0.055 | 0.0202 |
| ff, 125 C, 1.08 V | 6.011 | 2.980 | 0.517 | 0.055 | 0.0301 |

The sampler takes its window at each corner from this prediction. The window at ss, -40 C and 1.32 V is shorter than the 4.80 ns that scaling by the unit-inverter delay had given, so the sampling source grew from 1.04 um to 1.24 um, and S1 and the steering switch from 3.70 um to 4.41 um.

## Bench

The bench ppm drives PWM of the extracted cell with three pulses, one per cycle at the row's rate, each rising an eighth into the cycle and 100 ps long in each edge. The pulses are 0.06, 0.35 and 0.65 of the cycle wide, from the shortest pulse the comparator gives to one near the end of the ramp window. PPM carries 15 fF for the sampler's steering gates.

Each cycle must hold exactly one PPM pulse, starting within 1 ns of the PWM fall. dt_ns is the widest of the three, dt_fraction is dt_ns times rate_mhz, and dt_error_pct is the largest error of the three against the prediction. The three widths agree to 0.1 ps.

## Results after extraction

The figures below were measured by `signoff run signoff/cscg.toml` in the clean-clone CI run of commit 816ea57, on the netlist extracted with R and C.

| corner | dt (ns) | predicted (ns) | error (%) | dt_fraction at 5 MHz | dt_fraction at 10 MHz |
|---|---|---|---|---|---|
| tt | 4.977 | 4.989 | 0.25 | 0.0249 | 0.0498 |
| ss | 7.646 | 7.611 | 0.45 | 0.0382 | 0.0765 |
| ff | 3.432 | 3.472 | 1.16 | 0.0172 | 0.0343 |

The rows window_fraction and window_prediction are met at every corner, and the stretch row window_fraction_10mhz is met too. The cell is clean in DRC and LVS. One run of the bench takes about 7 s of CPU, and signoff runs it three times per corner.

## Window over the operating range

`tclsh bench/ppm_crossings.tcl` runs the same bench on the extracted netlist at the three signed corners and at every MOS corner with each supply and temperature extreme, with typical passives. The table below was made by that run on the extraction of commit 816ea57, outside CI. A prediction is given where the tables hold the corner.

| MOS | VDD (V) | temp (C) | passives | dt (ns) | predicted (ns) |
|---|---|---|---|---|---|
| tt | 1.20 | 27 | typ | 4.977 | 4.989 |
| ss | 1.08 | 125 | wcs | 7.646 | 7.611 |
| ff | 1.32 | -40 | bcs | 3.432 | 3.472 |
| tt | 1.08 | -40 | typ | 5.408 | |
| tt | 1.08 | 125 | typ | 6.675 | |
| tt | 1.32 | -40 | typ | 3.745 | |
| tt | 1.32 | 125 | typ | 4.989 | |
| ss | 1.08 | -40 | typ | 6.063 | |
| ss | 1.08 | 125 | typ | 7.646 | 7.611 |
| ss | 1.32 | -40 | typ | 4.064 | 4.032 |
| ss | 1.32 | 125 | typ | 5.439 | |
| ff | 1.08 | -40 | typ | 4.686 | |
| ff | 1.08 | 125 | typ | 5.898 | 6.011 |
| ff | 1.32 | -40 | typ | 3.432 | 3.472 |
| ff | 1.32 | 125 | typ | 4.600 | |
| sf | 1.08 | -40 | typ | 5.362 | |
| sf | 1.08 | 125 | typ | 6.665 | |
| sf | 1.32 | -40 | typ | 3.773 | |
| sf | 1.32 | 125 | typ | 5.037 | |
| fs | 1.08 | -40 | typ | 5.404 | |
| fs | 1.08 | 125 | typ | 6.662 | |
| fs | 1.32 | -40 | typ | 3.673 | |
| fs | 1.32 | 125 | typ | 4.923 | |

The window spans 3.43 ns to 7.65 ns over the range. The slowest point is ss at 1.08 V and 125 C, which is the signed ss corner, where dt takes 0.038 of the cycle at 5 MHz. The passives do not move dt, since the generator has no MIM or resistor. The run took 217 s of CPU for 23 points.

## Known weaknesses

- The slow nodes' wiring of 4.4 fF is read from the first extraction. In the tool's prediction it adds 0.40 ns to dt at tt, so a layout that moves these nets needs it read again.
- The stage is characterised in a chain of like stages, while the generator's first stage is driven by PWM and its second drives the small inverter. Without wiring the prediction and a transient of the schematic agree within 0.3% at tt (test ppm-2.3), so the difference is small.
- The tables load PPM with 15 fF, and the bench does the same. The sampler's steering gates and the wiring of the whole cell will differ. Test ppm-2.4 holds the window of the schematic within 1% between 5 fF and 30 fF.
- dt at ss is 7.65 ns. At 10 MHz the share of the cycle is met, but the window averages the tent's peak over 0.15 of the 50 ns full scale, which the 10 MHz precision row does not allow (second review, case S3).
- No mismatch sample was run. The stage delay rests on the slow PMOS's current, whose threshold mismatch moves dt, and the per-die calibration reads dt again.
- The fault dropped_ppm_stage is not planted yet. Only the tent precision row of the whole cell can catch it.
