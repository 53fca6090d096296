# Comparator cell

The comparator turns the voltage that C1 passes to PR into the end of the PWM pulse. During auto-zero S0 closes I1 on itself, so that PR settles where I1 balances and C1 stores the difference to VREF. After SW_STT, PR stands above that level by the sample, and the ramp brings it down. OUT rises when PR crosses I1's trip point.

## Ports

| port | use |
|---|---|
| PR | input, the top plate of C1 |
| SW_RST | auto-zero: closes S0 while high and switches the offset sink off |
| SW_INV | hold: pulls P1 low while high |
| OUT | rises when PR falls through the trip point |
| NBIAS | gate line of the sinks, tied to IBIAS in the whole cell |
| VDD, VSS | supplies |

## Circuit

- I1 is a PMOS common-source stage, gate on PR, over NMOS sinks whose gates share the bias diode's line. The sinks limit I1's current to six times IBIAS. With four times IBIAS the decision was less quasi-static, and the noise that the bench measured departed from the prediction by up to 10% at ff after extraction.
- Part of the sink sits behind a switch that is open while SW_RST is high. Auto-zero therefore settles with less current than the comparison, and PR stands above the trip point by an offset once the switch closes. Even a zero sample then gives a pulse, which keeps the map from sticking at zero. Two sinks of one length set the offset, so mismatch moves it little.
- A MOS capacitor loads P1, so that its noise bandwidth is set by a device the tables describe rather than by the wiring.
- The restoring inverter is skewed with a PMOS five times as wide as its NMOS. It switches near the auto-zero level of P1, so that P1 falls below its switching point soon after auto-zero at every corner. An output inverter follows it.
- A MOS capacitor decouples the bias line. P1 moves the sinks' gates through their gate-drain overlap, and the sinks answer with their transconductance; the capacitor keeps that path to a conductance of some 0.3 uS on P1.

## Devices

The widths are those that `bin/heimap size` gives for the default specification.

| device | width (um) | length (um) | note |
|---|---|---|---|
| input PMOS | 1.0 | 0.13 | gate PR |
| main sink | 5.82 | 4 | gate NBIAS, three fingers |
| offset sink and its switch | 0.5, 0.5 | 4, 0.13 | switch gate rst_b |
| S0 | 0.5 and 0.5 | 0.13 | transmission gate from PR to P1 |
| load of P1 | 1.0 | 1.0 | NMOS capacitor |
| bias line capacitor | 10.0 | 4 | NMOS capacitor, two fingers |
| hold | 0.5 | 0.13 | NMOS from P1 to VSS, gate SW_INV |
| restoring inverter | 0.5 and 2.5 | 0.13 | NMOS and PMOS |
| output and SW_RST inverters | 0.5 and 1.0 | 0.13 | |

## Sizing

- The load of P1 takes the largest of the widths 0.5 um to 4 um that keeps the decision quasi-static at tt, ss and ff. P1 must spend at least four of its time constants on its linear range, from the sinks' saturation to its crossing, before it crosses. Where P1 lags the ramp by more, the decision noise no longer follows the operating point and rises above the stationary figure.
- The offset sink takes the least width, in 0.1 um steps from 0.5 um, that passes the invariant restart at every corner of the tables.
- The decision noise is predicted on the ramp from 60 mV above the trip point. The tool follows P1 and the restoring inverter's output q with the kit's drain currents, conductances, capacitances and channel noise densities from the tables. The restoring inverter's gate-drain overlap couples the two nodes, so its gain loads P1 only as far as q can follow. The spread of P1 at the switching time, over P1's slope there, times the ramp's slope at PR, is the input-referred figure.

## Figures from the tool

| corner | offset (mV) | zero-sample pulse (ns) | window (ns) | auto-zero current (uA) | noise (uV) | stationary noise (uV) | time constants | supply (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 12.2 | 11.9 | 4.99 | 11.5 | 137.8 | 146.6 | 5.8 | 9.64 |
| ss | 20.2 | 18.4 | 7.61 | 11.1 | 159.4 | 172.9 | 4.6 | 7.93 |
| ff | 6.7 | 6.9 | 3.47 | 12.0 | 115.6 | 127.5 | 6.8 | 12.84 |
| ss, -40 C, 1.32 V | 12.4 | 12.7 | 4.03 | 11.5 | 122.1 | 131.1 | 8.1 | 9.06 |
| ff, 125 C, 1.08 V | 11.0 | 10.1 | 6.01 | 11.5 | 149.8 | 168.7 | 4.2 | 11.04 |

The noise is referred to PR. One LSB at 6 bits on C2 is 3.1 mV, and PR sees about 0.9 of it.

The supply figure is a mean over a 200 ns cycle at mid-scale. I1 draws its sink current while P1 is high, from the crossing to the hold, and its auto-zero current during auto-zero and hold, when the restoring inverter conducts too.

## Noise bench

The bench comparator_noise runs on the extracted netlist at tt, ss and ff. SW_RST and SW_INV are low, the bias line is driven by IBIAS into a copy of the ramp's diode and loaded by a copy of its mirror, and a source drives PR.

1. A DC sweep finds the trip point, where OUT passes half the supply as PR falls.
2. A noise run there gives the input-referred spectrum at P1. The input PMOS's flicker noise reaches well into P1's band, with a corner near 23 MHz, so the power density is fitted as white plus flicker over 1/f, from 10 MHz to the spectrum's least point.
3. A transient repeats 1002 ramps at the predicted slope at PR, from 60 mV above the trip point to 30 mV below it, with 15 ns at the top of each so that P1 settles on its low rail. A trnoise source of the fitted white density, stepping every 0.5 ns, sits in series with PR.
4. Each cycle's first rise of OUT is measured in the cycle's own window and printed as its offset within the cycle. The first two cycles are dropped, and the RMS spread of the other 1000 times the slope is sigma_uv.

trnoise draws afresh in every run, and the bench says so in its log. Over 1000 cycles the spread scatters by about 2.2%.

## Results after extraction

The figures below were measured by `signoff run signoff/cscg.toml` in the clean-clone CI run of commit 816ea57, on the netlist extracted with R and C, with the sizes of this note.

| corner | trip point (V) | white density (nV/rtHz) | flicker corner (MHz) | spread (uV) | predicted (uV) | error (%) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 0.594 | 16.97 | 23.0 | 136.6 | 137.8 | 0.84 | 239 |
| ss | 0.451 | 20.89 | 21.2 | 157.4 | 159.4 | 1.26 | 251 |
| ff | 0.754 | 14.18 | 24.3 | 119.6 | 115.6 | 3.52 | 204 |

The row comparator_noise_prediction allows 10%. The cell is clean in DRC and LVS, and its area is 423.5 um2 as signoff reports it.

## Known weaknesses

- The prediction and the bench count white noise only. The flicker noise of the 0.13 um input PMOS has its corner near 23 MHz, inside P1's band, and auto-zero cancels it only far below the cycle rate. The decision noise of the real cell is therefore larger than either figure. A longer input PMOS would lower the corner, at the price of gain and speed.
- The sampled noise of auto-zero, left on C1 when S0 opens, is not predicted.
- The trajectory model lumps the output inverter's gate-drain overlap into q with that inverter's gain, and leaves OUT out. With I1 at four times IBIAS it landed up to 10% under the bench at ff, which is why I1 runs at six times IBIAS.
- The wiring of P1, q and PR is taken from the first extraction of the cell: 13.5 fF on P1 with the offset sink's drain, 2.6 fF on q and 2.8 fF on PR. A later layout that moves these nets needs the figures read again.
- The restoring inverter conducts while auto-zero holds P1 near its switching point: 2.6 uA at ss, 12.8 uA at tt and 37.9 uA at ff by the tool, for 20 ns of each cycle.
- On the stand-in schematic of the whole cell the comparator draws 17.2 uA at tt, 12.5 uA at ss and 36.2 uA at ff, against the supply figures above. At tt it takes 23.6 uA during auto-zero, 5 uA to 15 uA while the ramp runs before the crossing, where the tool counts nothing, 15 uA to 19 uA from the crossing to the hold and 17.0 uA during the hold. The supply bench's figures are in doc/whole_cell_benches.md.
