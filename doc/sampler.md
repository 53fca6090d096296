# Sampler cell

The sampler puts the new state on C2. Its NMOS sampling source runs all the time and a transmission-gate steering pair sends its current either into PL, while PPM is high, or into the dump node at VREF. S1 holds PM at VREF during the sample, and S2 returns PL to VREF at SW_STT. The whole sample current flows through S1, C2 and the steering switch, so their drops come off the source's VDS.

## Ports

| port | use |
|---|---|
| VNON | gate of the sampling source, 0.15 V to 0.70 V |
| PPM | sampling window, steers the source into PL while high |
| S1 | closes S1 from PM to VREF while high |
| S2 | closes S2 from PL to VREF while high |
| PL | top plate of C2 |
| PM | bottom plate of C2 |
| VREF | reference level of PL and PM, and the supply of the source's current |
| VDD, VSS | supplies |

## Devices

The widths below are those that `bin/heimap size` gives for the default specification. All switches and inverters are 0.13 um long.

| device | width (um) | fingers | note |
|---|---|---|---|
| sampling source | 1.24 | 1 | L = 1 um |
| steering NMOS, PL side | 4.41 | 3 | gate PPM |
| steering PMOS, PL side | 7.92 | 4 | gate ppm_b, 1.8 times the NMOS |
| dump NMOS and PMOS | 4.41 each | 3 | |
| S1 NMOS and PMOS | 4.41 each | 3 | |
| S2 NMOS and PMOS | 4.00 each | 2 | |
| control inverters | 1.0 and 2.0 | 1 | PPM, S1 and S2 to their complements |
| C2 | 18.2 by 18.2 | | cap_cmim, 499.8 fF at tt |

The layout measures 568.4 um2 as signoff reports it.

## Sizing

- The source is sized on charge for a reach of 1.2 at every corner of the tables, with the window of each corner as the PPM generator's prediction. The crossing of slow devices at -40 C and 1.32 V binds, where the window is 4.03 ns.
- S1 and the steering switch take the smallest width that leaves the source 50 mV above VDSsat at the lowest PL at tt, ss and ff. The ss corner binds.
- The steering PMOS is 1.8 times its NMOS. With equal widths, the overlap charge of the falling NMOS gate was not cancelled, and a release transient of the schematic left 1.15 LSB on C2 at ff. The ratio 1.8 centres the steps with PL at VREF and at its lowest level in the extracted layout.
- S2 settles PL to a quarter LSB in 0.75 ns.
- The noise on C2 is predicted as kT/C times the thermal noise factor of S1 and S2. The kit's PSP card for sg13_lv_pmos sets FNTO to 1.85, which holds at VDS = 0, so a PMOS switch gives about 1.89 times the Nyquist noise at VREF and the NMOS about 1.0. The tables measure each device's factor at VDS = 0 at every corner. A gate's factor is that of its halves weighted by conductance, and S1 and S2 in series are weighted by resistance.
- The injection invariant is judged on a release transient of this schematic that the tool runs at every corner, in the order of the sampler bench. The width loop of S1 and the steering switch stops on half the channel charge, which only bounds their growth.

The tool's figures for the default specification are these.

| corner | reach | window (ns) | peak current (uA) | drops of S1 and steering (mV) | VDSsat (V) | margin (mV) | noise factor | noise on C2 (uV) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.871 | 4.99 | 40.7 | 87.5 | 0.363 | 99.7 | 1.874 | 124.6 |
| ss | 1.651 | 7.61 | 26.1 | 103.5 | 0.396 | 50.7 | 1.903 | 138.0 |
| ff | 2.220 | 3.47 | 62.2 | 73.0 | 0.357 | 120.3 | 1.653 | 108.7 |
| ss, -40 C, 1.32 V | 1.201 | 4.03 | 35.6 | 100.1 | 0.286 | 163.7 | 1.804 | 102.8 |
| ff, 125 C, 1.08 V | 2.446 | 6.01 | 39.9 | 61.3 | 0.463 | 25.3 | 1.887 | 151.8 |

The release transient of the schematic gives these steps in LSB.

| corner | S1 | S2 | steering, PL at VREF | steering, PL at its lowest |
|---|---|---|---|---|
| tt | 0.495 | -0.383 | -0.140 | -0.476 |
| ss | 0.490 | -0.390 | -0.008 | -0.332 |
| ff | 0.427 | -0.307 | -0.107 | -0.291 |
| ss, -40 C, 1.32 V | 0.299 | -0.213 | -0.388 | -0.546 |
| ff, 125 C, 1.08 V | 0.621 | -0.500 | -0.257 | -0.020 |

## Results after extraction

The figures below were measured by `signoff run signoff/cscg.toml` on commit 41b372a, on the netlist extracted with R and C.

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| saturation (mV) | 101.5 | 60.5 | 125.0 | at least 0 |
| injection (LSB) | 0.74 | 0.80 | 0.80 | at most 1 |
| source_prediction (%) | 3.28 | 3.69 | 0.39 | at most 10 |
| ktc_prediction (%) | 2.10 | 1.86 | 2.86 | at most 10 |
| source_reach (swing) | 1.82 | 1.62 | 2.15 | at least 1.05 |

The noise across C2 reads 122.0 uV at tt, 135.4 uV at ss and 105.6 uV at ff. Two crossings have own rows.

| crossing | row | figure | limit |
|---|---|---|---|
| ss, -40 C, 1.32 V | source_reach_cold | 1.19 swing | at least 1.05 |
| ff, 125 C, 1.08 V | saturation_hot | 28.0 mV, against the tool's 25.3 mV | at least 0 |
| ff, 125 C, 1.08 V | injection_hot | 0.81 LSB | at most 1 |

Each release step is measured net of the drift on either side. A least-squares line is fitted over 0.5 ns on each side and carried to the middle of the release edge. The bench fails when a parabola on the same window lies more than 0.1 LSB from its line at the edge, or when half the edge times the change of drift exceeds 0.1 LSB. At the bottom of the gate range the source moves PL before the steering releases, by 0.02 LSB/ns at tt, 0.07 LSB/ns at ss and 0.51 LSB/ns at ff, 125 C and 1.08 V.

The steps of the same run, in LSB, against the tool's estimate from its transient:

| corner | S1 | estimate | S2 | estimate | steering, PL at VREF | steering, PL at its lowest | estimate |
|---|---|---|---|---|---|---|---|
| tt | 0.232 | 0.495 | -0.173 | 0.383 | 0.743 | -0.446 | 0.476 |
| ss | 0.280 | 0.490 | -0.219 | 0.390 | 0.799 | -0.230 | 0.332 |
| ff | 0.132 | 0.427 | -0.080 | 0.307 | 0.805 | -0.327 | 0.291 |
| ff, 125 C, 1.08 V | 0.332 | 0.621 | -0.265 | 0.500 | 0.809 | 0.157 | 0.257 |

The largest release is that of the steering switch with PL at VREF. The difference between its two levels depends on the sample only, so the transfer calibration takes it out.

## Known weaknesses

- The release estimate is a transient of the schematic, and the extracted layout departs from it. S1 and S2 release about half as much after extraction, and the steering switch with PL at VREF releases about 0.9 LSB more, so the estimate reads under the bench's step for the steering switch at every corner. The wiring that causes this was not traced. The invariant therefore does not bound the extracted release, and the row injection after extraction is what holds it.
- The prediction of the noise on C2 leaves out the junctions and wiring of PL and PM, and the extracted noise reads 2% to 3% under it.
- The width loop's channel-charge figure is not the invariant's, so a sizing could stop on the invariant where the loop saw room.
