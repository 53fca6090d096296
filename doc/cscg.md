# Whole cell

The whole cell cscg joins the sampler, the ramp, the comparator, the PPM generator, the PWM logic, the init switch and the comparator's bias mirror. Its instance list and floor plan are in lib/heimap/cells/cscg.tcl. The netlist writer and the assembly engine read them and know nothing of this cell in particular.

## Ports

| port | direction | side | use |
|---|---|---|---|
| VDD | supply | right spine | every sub-cell's VDD rail |
| VSS | supply | left spine | every sub-cell's VSS rail |
| IBIAS | input | left | the ramp's bias diode and the copy of the comparator's bias mirror |
| VREF | input | left | reference of PL and PM |
| VINIT | input | left | initial level of PL |
| VNON | input | left | gate of the sampling source |
| SW_RST, SW_INIT, SW_STT, SW_COMP, SW_INV | input | left | phase controls |
| PWM_OUT | output | right | PWM latch, also the ramp's enable and the PPM generator's input |
| PPM_OUT | output | right | sampling window, also the sampler's steering input |

## Phases

The phase inputs at 5 MHz are these. They keep their share of the cycle at other rates.

| control | high (ns) | use |
|---|---|---|
| SW_RST | 0 to 20 | auto-zero of I1, S1 closed, arms the PWM latch |
| SW_INIT | 0 to 20, in the cycles that need it | VINIT onto PL |
| SW_STT | 22 to 175 | S2 closed, PL back to VREF, step onto PM |
| SW_COMP | 25 to 175 | starts the ramp and PWM_OUT |
| SW_INV | 185 to 198 | holds the comparator |

Within a cycle the cell orders itself. At the crossing S1 closes and PWM_OUT and the ramp fall. S2 opens one delay stage later, once S1 and S2 have brought PM and PL back to VREF, and the PPM generator's pulse, which steers the source into PL, starts as S2 has opened.

## Connections

The netlist is build/cells/cscg.spice, committed as cells/cscg.spice. It holds the subcircuit of every sub-cell once and then `.subckt cscg`, so LVS sees every device.

| instance | cell | connections that are not a port of the same name |
|---|---|---|
| sampler | cscg_sampler | PPM to PPM_OUT, S1, S2, PL and PM to internal nets |
| ramp | cscg_ramp | EN to PWM_OUT, PM and PR to internal nets |
| comparator | cscg_comparator | OUT to cmp_out, NBIAS to nbias, PR to an internal net |
| ppm | cscg_ppm | PWM to sample, PPM to PPM_OUT |
| logic | cscg_logic | OUT to cmp_out, PWM to PWM_OUT, S1, S2 and SAMPLE to internal nets |
| init | cscg_init | PL to an internal net |
| bias | cscg_bias | NBIAS to nbias |

The internal nets are S1, S2, PL, PM, PR, cmp_out, nbias and sample. The PPM generator starts its pulse at the fall of SAMPLE, which follows S2's opening a delay stage after the crossing, so that S1 has settled PM and PL first.

## Floor plan

The sub-cells stand in three rows, 1.5 um apart, and the plates of C2 and C1 stand over the third row. Each row's cells share one baseline, where their substrate-tie rails line up, and stand at least 1 um apart. A row is as tall as its cells without their plates, so the comparator and the PPM generator stand under the plates of the row below.

| row | instance | origin (um) | under a plate |
|---|---|---|---|
| bottom | logic | 2.000, 0.895 | no |
| middle | sampler | 2.000, 11.395 | no |
| middle | init | 22.400, 11.395 | no |
| middle | bias | 28.770, 11.395 | no |
| middle | ramp | 51.900, 11.395 | no |
| top | comparator | 2.000, 24.595 | its left 19.4 um, under C2 |
| top | ppm | 44.310, 24.595 | its delay stages, under C1 |

The cell measures 72.29 um by 40.70 um, or 2941.8 um2, against the limit of 3000 um2. The first whole cell, with the plates in a top row of their own, measured 72.29 um by 61.02 um, or 4410.8 um2. The logic is still one row of columns, 68.8 um long, and sets the width. The sampler's plate sets the height.

The plan places C2 over the end of the comparator that holds its bias sink and bias capacitor. That end has no pin and no Metal4 of the comparator. C1 covers the PPM generator from 7.6 um on, past its pins and its one Metal4 line, which is why the plan gives the ramp its x. The engine refuses a plan in which a cell under a plate has metal above Metal3 within 0.6 um of the plate, and a plan in which two cells overlap.

## Shields

Both plates have PM as their bottom electrode on Metal5. A Metal4 plane on VSS lies under each plate and shields PM from the devices and wires below.

- The plane covers the plate's outline, the MIM and its 0.6 um margin, except a strip at its lower edge. There it keeps the wide-metal space of 0.6 um from the plate cell's own Metal4 lines, which carry PM and PL up to the plate.
- Stacks of Via1 to Via3, 4 um apart, tie the plane down to the VSS rail of the row under it wherever the sub-cell's Metal2 and Metal3 leave room. Each plane has three or more.
- The extraction gives 38.7 fF between PM and VSS, mostly through the planes. The planes lie under 503.9 um2 of Metal5, which gives 33.8 fF at the 67 aF/um2 of Metal5 over Metal4 before the edges.
- The tool reads PM's wiring, the planes included, and PR's wiring from the whole cell's table, tables/wiring/cscg.tsv, in the ramp's slopes and the comparator's input. The other sub-cells keep their own wiring, since their benches run on their own layouts.

## Supplies

- Each row's VSS rail runs on Metal1 along its baseline, over the rails of its cells, and meets a spine at the die's left edge.
- Each cell's VDD rail is tied at its left end to a Metal2 strap in the gap beside it. The strap runs down to the row's VDD rail on Metal1, 0.75 um under the baseline, which meets a spine at the right edge.
- The spines carry the VDD and VSS labels on the die's edges.

## Routing

- Each pin is reached by a stack of cuts from its own metal to Metal4. The stack's pads are a wire wide and lie along or across, whichever keeps clear of the sub-cell's other metal.
- The ramp's PR is the top plate's TopMetal1 tab. It is reached down through TopVia1 to Metal5, at the same place as the sampler's own top-plate landing.
- Nets are routed on a 0.5 um grid, Metal4 up and down and Metal5 across, by a shortest-path search that grows each net's tree from pin to pin. PR, PM and PL are routed first.
- PR, PM and PL are quiet nets. Once each is routed, the grid nodes beside its wires are closed to the nets that follow, so no other net runs on the next track. In the first routing of this floor plan, SW_RST ran beside PR and put 3.2 fF on it. Its fall at the end of auto-zero pulled PR down by about 18 mV, which swamped the comparator's offset at ff, and the pulse after a zero sample shrank to 0.49 ns. With the quiet nets, SW_RST puts 0.33 fF on PR.
- Metal4 and Metal5 keep 0.6 um from the plates and their planes. Nothing of the top level is drawn on TopMetal1 or TopMetal2.
- Two pieces of one net that come nearer than the metal space are joined.
- After routing, the engine checks that each net's metal is one piece with its pins' metal and its port's label, and stops otherwise. A plane that no stack ties down is left floating by that check, since VSS has no pin of its own. The wiring step catches it, because the extraction then holds a net that the cell's netlist does not.

The leaf engine gives every port a slot. Where a port's only line lies in a column of one device, the line runs on across the channel into the empty row, since the tracks above it leave no room for a stack. This gave VNON of the sampler and SW_INV of the comparator their own Metal2 lines.

![Layout of cscg](cscg/layout.png)

The picture is drawn by `bench/plot_layout.py` from build/gds/cscg.gds of commit 4c894b7. The plates, Metal5 and TopMetal1 are drawn as frames.

## Verification

`signoff run signoff/cscg.toml` on commit 43b616e passed DRC, LVS and extraction of all eight cells, cscg among them, and ended SIGNOFF OPEN with only locked rows open.

The benches ramp, supply, whole_cases and whole_release run the extracted cell at tt, ss and ff. Their plans and figures are in doc/whole_cell_benches.md. In short, from the same run, except supply_prediction, which comes from `signoff sim` of the supply bench on commit 905820c:

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| supply at the corner's own VDD (uA) | 40.6 | 31.1 | 68.4 | |
| supply_current at 1.2 V (uA) | 40.6 | 35.4 | 50.9 | at most 100 |
| supply_prediction (%) | 3.3 | 3.9 | 3.9 | at most 10 |
| ramp_prediction (%) | 5.15 | 1.13 | 0.01 | at most 10 |
| one_pulse, extra pulses | 0 | 0 | 0 | 0 |
| restart_margin (ns) | 20.7 | 26.3 | 17.3 | at least 0 |
| injection_own (LSB) | not measured | not measured | not measured | at most 1, stretch |

Tests cscg-1 to cscg-8 hold the netlist's connections, the writer's and the assembly's refusals, the one-piece check and the keep-out over the plates.

## CPU time and the budget of the map runs

With the KLU solver one update cycle of the extracted cell costs 2.9 s to 3.3 s of CPU in these benches, with reltol 1e-4, a longest step of 1 ns and gear integration. ngspice's own sparse solver took 10.6 s to 11.7 s, against the 0.35 s of the plan's probe. The map runs of CI, 4,421 cycles by the plan's counts, would take some 13,800 s of CPU at that cost, 115 minutes on two cores. doc/solver.md gives the solver's figures before and after, the step study, the budget and the levers that are left.

## Known weaknesses

- The area is 4410.8 um2 against 3000 um2. The logic's column layout puts each two-input gate in three columns.
- S2 waits one delay stage after the crossing, 4.7 ns at tt and 7.1 ns at ss in the tool's figures. At ss a pulse at the top of the range then ends its PPM pulse after SW_INV rises.
- The extracted pedestal is about twice the tool's, 22.5 ns against 11.9 ns at tt.
- The wiring figures that the ramp, the comparator and the PPM generator take from their own extractions are not yet read from the whole cell. PR carries 7.24 fF of wiring in the whole cell against the 2.8 fF of the comparator's prediction.
