# Ramp cell

The ramp turns the step that SW_STT puts on PM into a pulse width. While EN is high, a sink mirrored from IBIAS pulls Iramp out of PM, and the comparator ends the pulse when PR is back at its trip point. The ramp then has removed exactly the charge that the step put on PM, so the net width is C2 Vs / Iramp, whatever the other capacitance on PM and PR. C1 couples PM to the comparator's input PR.

## Ports

| port | use |
|---|---|
| IBIAS | drain and gate of the bias diode; the bias current is sunk here, and the comparator's sinks share the line |
| EN | ramp enable, high while the PWM latch is set |
| PM | bottom plate of C1, the node the ramp discharges |
| PR | top plate of C1, the comparator's input |
| VDD, VSS | supplies |

## Devices

The widths are those that `bin/heimap size` gives for the default specification.

| device | width (um) | length (um) | note |
|---|---|---|---|
| bias diode | 1.05 | 4 | takes IBIAS |
| ramp mirror | 0.50 | 4 | sinks Iramp |
| enable switch | 0.50 | 0.13 | NMOS from PM to the mirror, gate EN; a cascode while the ramp runs |
| idle switch | 0.50 | 0.13 | PMOS from VDD to the mirror, gate EN, so that the mirror keeps its current between ramps |
| C1 | 11.49 by 11.49 | | cap_cmim, 199.9 fF at tt |

The layout measures 12.7 um by 19.2 um, or 243.8 um2 as signoff reports it.

## Sizing

- Iramp is C2 times the swing over the full-scale width of the specification, 0.9995 uA for the default.
- The smaller of the diode and the mirror keeps the least finger width of 0.5 um. The other is trimmed at tt for Iramp at the drain voltage that the enable switch sets while the ramp runs. The 10 nm grid leaves Iramp 0.65% under its target at tt.
- The bias devices are 4 um long, so that the comparator's sinks load the bias line with enough gate capacitance to keep it quiet.
- The mirror's drain stays near VDD between ramps through the idle switch. Its charge into PM at the start of a ramp is the same in every cycle, so it goes into the pedestal.

## Figures from the tool

| corner | Iramp (uA) | C2 swing / Iramp (ns) | slope at PM (mV/ns) | slope at PR (mV/ns) |
|---|---|---|---|---|
| tt | 0.993 | 100.6 | 1.904 | 1.860 |
| ss | 0.967 | 113.7 | 1.691 | 1.656 |
| ff | 1.029 | 87.5 | 2.180 | 2.124 |
| ss, -40 C, 1.32 V | 0.992 | 110.8 | 1.735 | 1.698 |
| ff, 125 C, 1.08 V | 0.998 | 90.2 | 2.113 | 2.060 |

The full-scale width follows C2 over the capacitor corners. The calibration refers the state to the specified 100 ns, so the spread is taken out per die. The ramp draws IBIAS plus Iramp from VDD, 3.0 uA at tt.

## Verification

- Test ramp-1 holds Iramp against the closed-form figure C2 swing / Tfs. Test ramp-3 runs a transient of the ramp cell with C2, 60 fF more on PM and 20 fF on PR. The width it measures lies within 3% of C2 swing / Iramp and more than 10% away from the whole PM capacitance times the swing over Iramp.
- The cell is clean in DRC and LVS and is extracted with R and C by `signoff run`. The full-scale width is judged by the ramp bench on the whole cell, which waits for the cell (`cscg:spec:ramp_prediction`). On the stand-in schematic of the whole cell it lies 3.5% over the tool at tt, 6.8% at ss and 1.4% under it at ff, and test cycles-4.7 holds the tool's Iramp within 5% of C2 swing / Tfs there at tt.

## Known weaknesses

- PM's wiring is taken as 15 fF until the whole cell is extracted. It moves only the slopes, not the full-scale width.
- The charge that the enable and idle switches release onto PM at each edge of EN is left out of the tool's figures. It is the same in every cycle.
