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
| tt | 12.2 | 11.9 | 4.99 | 11.5 | 137.8 | 146.6 | 5.8 | 16.94 |
| ss | 20.2 | 18.4 | 7.61 | 11.1 | 159.4 | 172.9 | 4.6 | 11.87 |
| ff | 6.7 | 6.9 | 3.47 | 12.0 | 115.6 | 127.5 | 6.8 | 36.41 |
| ss, -40 C, 1.32 V | 12.4 | 12.7 | 4.03 | 11.5 | 122.1 | 131.1 | 8.1 | 16.31 |
| ff, 125 C, 1.08 V | 11.0 | 10.1 | 6.01 | 11.5 | 149.8 | 168.7 | 4.2 | 20.90 |

The noise is referred to PR. One LSB at 6 bits on C2 is 3.1 mV, and PR sees about 0.9 of it. The auto-zero current is that of I1 alone. The supply figure is the mean current over the supply bench's 16 cycles, described below. The zero-sample pulse is the restart invariant's figure, restart_pulse_ns in predicted.json.

## Pedestal of the whole cell

The zero-sample pulse follows the comparator alone. In the whole cell the pedestal is about 11 ns longer, because of the wiring between nets. The rising edge of PWM_OUT, which enables the ramp, couples 1.49 fF onto PR and lifts it by about 12 mV, and the ramp at PR takes some 6.5 ns at 1.7 mV/ns to remove that at tt. The whole cell's wiring on P1 and PM adds most of the rest. The wiring resistance matters little, since shorting every resistor of the extraction moved the widths by 0.3 ns to 0.6 ns.

`heimap size` therefore predicts the pedestal, pedestal_ns in predicted.json, from a transient of the whole cell at each corner of the tables.

- The devices are drawn as the layout draws them and flattened under the extraction's net names, such as xcomparator_p1 for P1.
- The capacitance of the whole cell's extraction is lumped per pair of nets from the table tables/wiring/cscg.tsv, which `make wiring` writes and CI holds equal to a fresh extraction.
- The testbench follows the ramp bench's plan. A lead cycle at VREF - 0.5 swing is followed by SW_INIT at VREF - 0.1 and VREF - 0.2 swing, with VNON at the bottom of the gate range and the benches' solver settings. The pedestal is the intercept of the two widths.
- The last cycle stops in the middle of its ramp window. A pulse of 0.2 swing that is still high there fails the sizing, since its pedestal leaves no room for the full scale.

The five runs take about 36 s of CPU. The extracted figures below are those of `signoff sim signoff/cscg.toml ramp --corner tt,ss,ff` on the layout of commit c049ee9, and the row pedestal_prediction holds the error under 10%.

| corner | zero-sample pulse (ns) | predicted pedestal (ns) | extracted pedestal (ns) | error (%) |
|---|---|---|---|---|
| tt | 11.92 | 22.88 | 22.85 | 0.15 |
| ss | 18.37 | 29.29 | 29.59 | 1.01 |
| ff | 6.94 | 17.44 | 17.62 | 1.02 |
| ss, -40 C, 1.32 V | 12.72 | 26.49 | not extracted | |
| ff, 125 C, 1.08 V | 10.07 | 18.73 | not extracted | |

### Timing budget

The invariant timing holds the cycle at every corner of the tables. A pulse of x = 1.10 starts as SW_COMP rises and lasts the predicted pedestal and 1.10 times the specification's full_scale_ns. It must end before the ramp window does. S2 then opens after the logic's delay stage, and the sample of width dt must end before SW_INV rises. The edges keep their share of the cycle at other rates. A violation stops `heimap size` with status 3 and one line per corner. The default specification leaves these slacks at 5 MHz.

| corner | pulse end (ns) | to the window's end at 175 ns | S2 delay (ns) | dt (ns) | sample end (ns) | to the hold at 185 ns |
|---|---|---|---|---|---|---|
| tt | 157.88 | 17.12 | 4.68 | 4.99 | 167.55 | 17.45 |
| ss | 164.29 | 10.71 | 7.09 | 7.61 | 178.99 | 6.01 |
| ff | 152.44 | 22.56 | 3.28 | 3.47 | 159.20 | 25.80 |
| ss, -40 C, 1.32 V | 161.49 | 13.51 | 3.74 | 4.03 | 169.26 | 15.74 |
| ff, 125 C, 1.08 V | 153.73 | 21.27 | 5.71 | 6.01 | 165.45 | 19.55 |

## Supply current

The comparator draws more than I1's bias. The restoring inverter is skewed to switch near the auto-zero level of P1, so it conducts whenever P1 sits near that level, and the output inverter conducts while the restoring inverter's output passes its switching point. We therefore predict the comparator's mean current phase by phase over each cycle of the supply bench, weighted by the phase lengths of the timing budget in lib/heimap/spec.tcl.

| phase | span at 5 MHz (ns) | what draws the current |
|---|---|---|
| auto-zero | 0 to 20 | I1 closed on itself at the auto-zero level, and both restoring inverters near their switching points |
| start | 20 to 25 | P1 falling once the offset sink is on, then settling after the step at SW_STT |
| ramp | 25 to the end of the pulse | I1 as P1 follows PR down, and the restoring inverters as P1 reaches its crossing |
| rest | end of the pulse to 185 | the decision, then I1 and the restoring inverter with P1 at its rest level |
| hold | 185 to 200 | I1 with P1 pulled to VSS, at nearly the full supply across the input PMOS, and P1's rise back to auto-zero |

### Normal operation

- Every drain current comes from the tables with its finger width counted. The kit's current per um depends on the finger width, so the 0.5 um NMOS of the restoring inverters carries 10% to 16% less per um than the tables' 1 um device, and the sinks' 1.94 um fingers 1% to 5% more. The tables step measures the ratio at 0.5 um, 2 um and 5 um.
- Auto-zero leaves PR at the level where I1 balances the main sink. PR keeps that level on C1 for the rest of the cycle, whenever PM is back at VREF.
- At rest the offset sink is on, so P1 settles below the auto-zero level, where I1's drain conductance and the sinks' make up the offset sink's current. P1 then lies near the restoring inverter's switching point, and the rest current rises by some 0.8 uA for each mV that PR lies lower at tt.
- The ramp starts at the level that the pulse implies, the crossing plus the ramp's slope at PR times the width. P1 follows PR quasi-statically down to 30 mV above the static trip point, and from there the model follows P1's own settling to its crossing, which comes late because P1's gain is high there.
- At the decision S1 pulls PM back to VREF and carries the sample current during the window dt. Its drop lowers PR by about 0.98 of itself, which holds P1 high until the window ends. P1 then settles back to rest, and the charge of both beyond the rest current is counted.
- During the hold SW_INV pulls P1 to VSS, and the input PMOS carries its current at nearly the full supply across it, which the 0.13 um channel raises by almost half over its current at auto-zero.
- The nodes of the restoring inverters, OUT with the logic's gate on it and the SW_RST inverter's output swing once each way per cycle. Their C V is counted apart.

### The bias line

NBIAS comes from the bias copy's own diode, as on the stand-in schematic, and not from the ramp's diode, to which the whole cell's netlist still ties it. The diode's conductance is that diode's transconductance, about 18 uS at tt, against some 0.7 pF of the decoupling capacitor and the sinks' gates, so the line settles in about 37 ns. The sinks' gate charge follows P1. When the hold pulls P1 to VSS the sinks enter their linear region, and their gates take some 16 fC from the line, which pulls NBIAS down by about 22 mV at tt. Auto-zero returns the charge, and the line still stands some 5 mV above its level when auto-zero ends. Auto-zero then leaves PR about 5 mV lower than a settled line would, which raises the rest current by about a quarter at tt and a third at ff. The model follows the kicks and the line's decay through the hold and auto-zero, from the tables' gate capacitance along VG at each drain voltage of the sinks.

### Pulse widths

The ramp's part depends on the pulse width, so the phases are weighted over the supply bench's 16 gate levels. The first cycle's step is the half swing that SW_INIT sets. Each later pulse is T = T0 + C2 Vs / Iramp, with the sample Vs that the level before gives from the predicted sample current and dt, and T0 the zero-sample pulse above. A pulse longer than the ramp window ends at the window's end, and the rest lasts from there to the hold.

### Figures

| phase (uA of the mean) | tt | ss | ff | ss, -40 C, 1.32 V | ff, 125 C, 1.08 V |
|---|---|---|---|---|---|
| auto-zero | 2.33 | 1.38 | 6.64 | 1.81 | 3.80 |
| start | 0.36 | 0.23 | 0.95 | 0.33 | 0.52 |
| ramp | 2.75 | 2.94 | 3.04 | 2.44 | 3.18 |
| rest, with the decision | 9.29 | 5.44 | 23.17 | 9.34 | 11.29 |
| hold | 2.18 | 1.86 | 2.59 | 2.36 | 2.09 |
| node swings | 0.02 | 0.02 | 0.03 | 0.03 | 0.02 |
| total | 16.94 | 11.87 | 36.41 | 16.31 | 20.90 |

The steady currents behind them are 23.3 uA in auto-zero, 19.7 uA at rest and 16.7 uA in the hold at tt, 13.8, 12.9 and 14.3 uA at ss, and 66.4, 48.0 and 19.7 uA at ff.

### Checks

Test supply-5.1 runs the comparator alone at tt through four cycles after a lead cycle, with NBIAS from the prototype bias copy, PR driven from a PM source through C1, the ramp stopped 0.3 ns after each crossing and PM held under VREF by 0 to 40 mV during each sample window. The tool's mean over the same pulses and drops must lie within 3% of the transient's.

| corner | transient (uA) | tool (uA) | error (%) |
|---|---|---|---|
| tt | 16.82 | 17.09 | 1.6 |
| ss | 12.14 | 11.95 | -1.6 |
| ff | 36.63 | 37.41 | 2.1 |

On the stand-in schematic of the whole cell, with the comparator on a supply of its own during the supply bench, the phases compare as follows. The stand-in's ramp runs to the fall of PWM_OUT.

| phase (uA of the mean) | tt tool | tt stand-in | ss tool | ss stand-in | ff tool | ff stand-in |
|---|---|---|---|---|---|---|
| auto-zero | 2.33 | 2.36 | 1.38 | 1.41 | 6.64 | 6.86 |
| start | 0.36 | 0.31 | 0.23 | 0.26 | 0.95 | 0.59 |
| ramp | 2.75 | 2.86 | 2.94 | 2.95 | 3.04 | 3.28 |
| rest, with the decision | 9.29 | 9.55 | 5.44 | 6.08 | 23.17 | 22.89 |
| hold, with the node swings | 2.20 | 2.11 | 1.88 | 1.80 | 2.62 | 2.51 |
| total | 16.94 | 17.19 | 11.87 | 12.50 | 36.41 | 36.12 |

At the crossings the stand-in draws 16.42 uA at ss, -40 C and 1.32 V and 21.60 uA at ff, 125 C and 1.08 V, against 16.31 and 20.90 uA.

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
- The restoring inverters draw most of the comparator's current at ff: 52 uA of the 66 uA in auto-zero and 34 uA of the 48 uA at rest. A restoring stage that does not conduct near the auto-zero level would save most of it.
- The rest current is steep in PR and in P1. Between the tables' 50 mV gate steps the L = 4 um sinks read 0.8% low at tt, which moves P1 at rest by some 10 mV and the rest current by about 3%, and the model of the bias line leaves NBIAS about 1 mV higher at the end of auto-zero than the stand-in shows. The two errors partly cancel.
- The pulse widths follow T0 + C2 Vs / Iramp with the zero-sample pulse above. On the stand-in the pulse after a small sample is 6.1 ns at tt and 7.3 ns at ss, since the crossing leaves a negative state on C2, and the largest samples are some 10% smaller than predicted. The tool therefore gives the ramp some 6 ns to 11 ns more of each cycle than the stand-in does. With the stand-in's own pulses the comparator's figure would read 17.63, 12.39 and 37.80 uA at tt, ss and ff.
- The pedestal's transient adds about 36 s of CPU to each sizing. Its figures at the two crossings have not been compared with an extraction.
- The prediction takes NBIAS from the bias copy. While the whole cell's netlist ties NBIAS to IBIAS, the line settles on the ramp's diode instead, and the kicks of the hold reach the ramp.
- S0's release moves PR by about -0.5 mV at tt when auto-zero ends, and S1's release lifts PM, PL and PR by some 30 mV together until SW_STT. Neither is counted.
