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
| steering PMOS, PL side | 8.40 | 5 | gate ppm_b, 1.9 times the NMOS |
| dump NMOS and PMOS | 4.41 each | 3 | |
| S1 NMOS and PMOS | 4.41 each | 3 | |
| S2 NMOS and PMOS | 4.00 each | 2 | |
| control inverters | 1.0 and 2.0 | 1 | PPM, S1 and S2 to their complements |
| C2 | 18.2 by 18.2 | | cap_cmim, 499.8 fF at tt |

The layout measures 568.4 um2 as signoff reports it.

## Sizing

- The source is sized on charge for a reach of 1.2 at every corner of the tables, with the window of each corner as the PPM generator's prediction. The crossing of slow devices at -40 C and 1.32 V binds, where the window is 4.03 ns.
- S1 and the steering switch take the smallest width that leaves the source 50 mV above VDSsat at the lowest PL at tt, ss and ff. The ss corner binds.
- The steering PMOS is 1.9 times its NMOS. With equal widths, the overlap charge of the falling NMOS gate was not cancelled, and a release transient of the schematic left 1.15 LSB on C2 at ff. On the cell as drawn, 1.9 gives the least of the larger steering step over the corners and the crossings. It was 1.8 when it was set on the schematic, and the extracted steering step with PL at VREF was then 0.74 to 0.81 LSB.
- S2 settles PL to a quarter LSB in 0.75 ns.
- The noise on C2 is predicted as kT/C times the thermal noise factor of S1 and S2. The kit's PSP card for sg13_lv_pmos sets FNTO to 1.85, which holds at VDS = 0, so a PMOS switch gives about 1.89 times the Nyquist noise at VREF and the NMOS about 1.0. The tables measure each device's factor at VDS = 0 at every corner. A gate's factor is that of its halves weighted by conductance, and S1 and S2 in series are weighted by resistance.
- The injection invariant is judged on a release transient of the cell as drawn, which the tool runs at every corner in the order of the sampler bench. The width loop of S1 and the steering switch stops on half the channel charge, which only bounds their growth.

The tool's figures for the default specification are these.

| corner | reach | window (ns) | peak current (uA) | drops of S1 and steering (mV) | VDSsat (V) | margin (mV) | noise factor | noise on C2 (uV) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.870 | 4.99 | 40.7 | 87.4 | 0.363 | 99.8 | 1.874 | 124.6 |
| ss | 1.651 | 7.61 | 26.1 | 102.2 | 0.396 | 51.9 | 1.903 | 138.0 |
| ff | 2.220 | 3.47 | 62.2 | 73.0 | 0.357 | 120.3 | 1.653 | 108.7 |
| ss, -40 C, 1.32 V | 1.201 | 4.03 | 35.6 | 100.1 | 0.286 | 163.7 | 1.804 | 102.8 |
| ff, 125 C, 1.08 V | 2.446 | 6.01 | 39.9 | 60.6 | 0.463 | 26.1 | 1.887 | 151.8 |

### Release estimate

The transient that the tool judges is run on the cell as the extraction lists it, not on the schematic.

- Each finger is its own device, with the areas of its own source and drain strips as the kit's generator draws them.
- Every device carries pre_layout=0. In schematics the kit lengthens the gate overlap (LOV) by 9 nm for the NMOS and 8.85 nm for the PMOS to stand in for wiring, and the extraction then adds the wiring itself.
- The wiring is lumped into one capacitor per pair of nets. Their values come from the sampler's wiring table, tables/wiring/cscg_sampler.tsv, which `make wiring` writes from `signoff extract` of the layout. CI extracts the layout afresh and fails when the table differs.
- The steps are raised by a tenth. The lumped model reads up to 6% under the extracted cell, which spreads the wiring over its resistance.

The schematic misleads here because the release is the small difference of two large charges. We traced it on the cell of steering ratio 1.8 at tt. S1 released 0.495 LSB in the schematic, 0.381 LSB with one device per finger, 0.093 LSB with pre_layout=0 as well, and 0.238 LSB once the wiring and strips were added. The extracted cell released 0.232 LSB. The steering switch with PL at VREF went from -0.140 LSB in the schematic to 0.761 LSB with the wiring. About 0.5 LSB of that came from the wiring, mostly PPM's 1.5 fF onto the steering node sd against 0.7 fF from its complement.

The drawn cell's transient gives these steps, and the estimates with the margin, in LSB (`heimap size` on the default specification).

| corner | S1 | S2 | steering, PL at VREF | steering, PL at its lowest | S1 estimate | S2 estimate | steering estimate |
|---|---|---|---|---|---|---|---|
| tt | 0.236 | -0.171 | 0.671 | -0.490 | 0.260 | 0.188 | 0.738 |
| ss | 0.284 | -0.218 | 0.742 | -0.239 | 0.312 | 0.240 | 0.816 |
| ff | 0.134 | -0.075 | 0.711 | -0.435 | 0.148 | 0.083 | 0.783 |
| ss, -40 C, 1.32 V | 0.061 | -0.025 | 0.186 | -0.751 | 0.067 | 0.028 | 0.826 |
| ff, 125 C, 1.08 V | 0.339 | -0.260 | 0.733 | 0.215 | 0.373 | 0.286 | 0.807 |

## Results after extraction

The figures below were measured by `signoff run signoff/cscg.toml` on commit 4e3d56b, on the netlist extracted with R and C.

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| saturation (mV) | 101.6 | 61.0 | 125.1 | at least 0 |
| injection (LSB) | 0.65 | 0.72 | 0.67 | at most 1 |
| source_prediction (%) | 3.28 | 3.66 | 0.39 | at most 10 |
| ktc_prediction (%) | 2.11 | 1.86 | 2.87 | at most 10 |
| source_reach (swing) | 1.82 | 1.63 | 2.16 | at least 1.05 |

The noise across C2 reads 122.0 uV at tt, 135.4 uV at ss and 105.6 uV at ff. Two crossings have own rows.

| crossing | row | figure | limit |
|---|---|---|---|
| ss, -40 C, 1.32 V | source_reach_cold | 1.19 swing | at least 1.05 |
| ff, 125 C, 1.08 V | saturation_hot | 28.7 mV, against the tool's 26.1 mV | at least 0 |
| ff, 125 C, 1.08 V | injection_hot | 0.68 LSB | at most 1 |

Each release step is measured net of the drift on either side. A least-squares line is fitted over 0.5 ns on each side and carried to the middle of the release edge. The bench fails when a parabola on the same window lies more than 0.1 LSB from its line at the edge, or when half the edge times the change of drift exceeds 0.1 LSB. At the bottom of the gate range the source moves PL before the steering releases, by 0.02 LSB/ns at tt, 0.07 LSB/ns at ss and 0.51 LSB/ns at ff, 125 C and 1.08 V.

The steps of the same run, in LSB, against the tool's estimates above:

| corner | S1 | estimate | S2 | estimate | steering, PL at VREF | steering, PL at its lowest | estimate |
|---|---|---|---|---|---|---|---|
| tt | 0.230 | 0.260 | -0.173 | 0.188 | 0.645 | -0.568 | 0.738 |
| ss | 0.278 | 0.312 | -0.218 | 0.240 | 0.719 | -0.313 | 0.816 |
| ff | 0.130 | 0.148 | -0.080 | 0.083 | 0.674 | -0.487 | 0.783 |
| ss, -40 C, 1.32 V | 0.057 | 0.067 | -0.025 | 0.028 | 0.179 | -0.749 | 0.826 |
| ff, 125 C, 1.08 V | 0.330 | 0.373 | -0.265 | 0.286 | 0.681 | 0.063 | 0.807 |

The estimates are those of the layout in which VNON has its own Metal2 line for the whole cell to reach. The steps were extracted before that line was drawn, and the line adds about 1% to the steering estimate. Every estimate lies at or above its step, by at most 1.14 times at tt. Test sampler-24 holds this against the steps of this run at tt, ss and ff. The steering estimate is the larger of the two levels, and at tt the level with PL at its lowest reads 0.54 LSB in the tool against 0.57 LSB after extraction.

The largest release is that of the steering switch with PL at VREF. The difference between its two levels depends on the sample only, so the transfer calibration takes it out.

## Known weaknesses

- The wiring table is that of the default specification's layout. Another specification is judged with it until `make wiring` is run on its own layout.
- The steering switch's release is 0.65 to 0.75 LSB after extraction and 0.73 to 0.83 LSB in the estimate. The coupling of PPM onto sd in the layout is the larger part of it, and the layout was not changed to lessen it.
- The prediction of the noise on C2 leaves out the junctions and wiring of PL and PM, and the extracted noise reads 2% to 3% under it.
- The width loop's channel-charge figure is not the invariant's, so a sizing could stop on the invariant where the loop saw room.
