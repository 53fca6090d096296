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

The tool's figures for the default specification are these.

| corner | reach | window (ns) | peak current (uA) | drops of S1 and steering (mV) | VDSsat (V) | margin (mV) |
|---|---|---|---|---|---|---|
| tt | 1.871 | 4.99 | 40.7 | 87.5 | 0.363 | 99.7 |
| ss | 1.651 | 7.61 | 26.1 | 103.5 | 0.396 | 50.7 |
| ff | 2.220 | 3.47 | 62.2 | 73.0 | 0.357 | 120.3 |
| ss, -40 C, 1.32 V | 1.201 | 4.03 | 35.6 | 100.1 | 0.286 | 163.7 |
| ff, 125 C, 1.08 V | 2.446 | 6.01 | 39.9 | 61.3 | 0.463 | 25.3 |

## Results after extraction

The figures below were measured by `signoff run signoff/cscg.toml` in the clean-clone CI run of commit 816ea57, on the netlist extracted with R and C.

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| saturation (mV) | 101.5 | 60.5 | 125.0 | at least 0 |
| injection (LSB) | 0.75 | 0.84 | 0.81 | at most 1 |
| source_prediction (%) | 3.28 | 3.69 | 0.39 | at most 10 |
| ktc_prediction (%) | 34.0 | 35.4 | 24.9 | at most 10, open |
| source_reach (swing) | 1.82 | 1.62 | 2.15 | at least 1.05 |

At ss, -40 C and 1.32 V the reach is 1.19, against the 1.05 that the calibration needs.

The largest release is that of the steering switch with PL at VREF. With PL at its lowest level the same release is between -0.20 and -0.44 LSB. The difference depends on the sample only, so the transfer calibration takes it out.

## Known weaknesses

- The noise across C2 reads 25% to 36% above kT/C. The kit's PSP card for sg13_lv_pmos sets the thermal noise factor FNTO to 1.85, which applies at VDS = 0 too, and S1 and S2 conduct through their PMOS at VREF. A single PMOS switch on 500 fF gives 124.7 uV against 91.0 uV, and a single NMOS switch gives 91.8 uV. The row stays open.
- The tool's release estimate counts half the channel charge, as the injection invariant is written. It leaves out the gate overlap and the delay between the two gates of a transmission gate, and a transient of the schematic releases 2.3 times as much from S1 at tt. The sampler bench measures the real step.
