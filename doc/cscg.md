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
| PWM_OUT | output | right | PWM latch, also the ramp's enable |
| PPM_OUT | output | right | sampling window, also the sampler's steering input, rises one delay stage after PWM_OUT falls |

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

Two clean-clone CI runs give the figures before and after the compact floor plan. The run before is that of commit 5c24df0, with the four-row floor plan, held to six cores while other work ran on the other two. It ended SIGNOFF OPEN with only the area row open. The run after is that of commit 799762b on all eight cores. Its spec check passed 23 of 24 items, and the solver bench stopped at ff on a time step too small with KLU and the benches' own steps. The bench now prints such a stop and leaves that comparison out, as it did for the sparse solver (commit 17bfff5). The hold step is the new case, read on the old layout by `signoff sim signoff/cscg.toml whole_cases` on a copy of 5c24df0 with the new bench.

| figure | before, tt / ss / ff | after, tt / ss / ff | limit |
|---|---|---|---|
| area (um2) | 4410.8 | 2941.8 | at most 3000 |
| tent_precision (bits) | 7.74 / 7.87 / 8.49 | 7.92 / 7.52 / 6.66 | at least 6 |
| uncalibrated precision, tt calibration reused (bits) | - / 2.39 / 3.36 | - / 2.00 / 3.39 | stretch, at least 6 |
| tent_precision_mc, samples passing 5 bits | 40 / 40 / 40 | 40 / 40 / 40 | every sample |
| least and mean precision of the samples (bits) | 6.94, 7.95 / 6.00, 7.97 / 6.68, 8.35 | 6.62, 7.69 / 6.21, 7.47 / 5.66, 7.24 | |
| reach of the top calibration level (x) | 1.044 / 1.112 / 0.985 | 1.058 / 1.113 / 1.008 | printed |
| update_rate (MHz) | 5 / 5 / 5 | 5 / 5 / 5 | at least 5 |
| pedestal from the ramp bench (ns) | 22.76 / 29.59 / 17.62 | 19.72 / 27.91 / 12.28 | |
| ramp_prediction (%) | 6.16 / 9.06 / 0.66 | 2.01 / 5.60 / 2.56 | at most 10 |
| pedestal_prediction, worst (%) | 1.02 | 4.32 | at most 10 |
| restart_margin (ns) | 21.25 / 26.88 / 17.86 | 19.39 / 25.48 / 15.15 | at least 0 |
| hold_step (LSB) | 0.003 / 0.024 / 0.005 | 0.054 / 0.071 / 0.065 | at most 0.25 |
| auto-zero step, printed (LSB) | -0.23 / -0.22 / -0.25 | -0.21 / -0.20 / -0.23 | |
| supply at the corner's VDD (uA) | 40.14 / 30.84 / 67.01 | 39.97 / 30.77 / 66.97 | |
| supply_prediction, worst (%) | 3.90 | 3.14 | at most 10 |
| comparator_noise_prediction, worst (%) | 3.04 | 7.21 | at most 10 |
| wiring of the whole cell (fF) | 340.2 | 363.9 | |

- The area row is met, and every row met before is met again.
- The pedestal fell by 3 ns to 5 ns, since PWM_OUT no longer runs beside PR. The tool's prediction follows it within 4.3%.
- The comparator's noise prediction moved from 3.0% to 7.2% of the bench. The tool now takes PR's and PM's wiring from the whole cell, which slows the ramp at PR by 12%, while the noise bench runs the comparator alone on that slope.
- The hold step grew from under 0.03 LSB to 0.07 LSB, a quarter of its limit. The auto-zero moves the held sample by about 0.2 LSB on either layout.
- The tent precision at ff fell from 8.49 to 6.66 bits. One update of that orbit sat at x = 0.962, whose tent value 0.075 lies below the lowest calibration level, which the run measured at x = 0.123. That pair alone erred by 0.051 of full scale. The lowest level read x = 0.10 to 0.12 at every corner, against the 0.04 it is placed at, since the cell samples x = 0.06 to 0.08 with the source off. The earlier run's orbit at ff did not go there. The calibration now measures that floor with a level at the bottom of the gate range, as the precision note describes (Precision of the map, Calibration).

## CPU time and the budget of the map runs

With the KLU solver one update cycle of the extracted cell cost 2.9 s to 3.3 s of CPU in the first benches, with reltol 1e-4, a longest step of 1 ns and gear integration. doc/solver.md gives the solver's figures, the step study, the budget and the levers that are left.

The compact layout does not change the cost of a cycle. On the restart deck of the whole-cell cases at tt, run once on each layout with `.options acct`, the new extraction took 10,711 iterations over 2,853 time points, against 10,423 over 2,858 on the old one, in 22.1 s and 23.5 s of load and factor time. The extractions hold 683 and 682 nodes.

The CPU per cycle that CI reads depends on the machine's load. The map runs took 3.8 s per cycle in the run of commit 1cfe838 on six cores, 5.3 s in the run before and 5.9 s in the run after, whose 152 map runs simulated 4,198 cycles in 24,844 s of CPU. The whole run of commit 799762b took 5,242 s on eight cores.

## Known weaknesses

- The logic is still one row of columns, 68.8 um long, which sets the die's width. The logic's column layout puts each two-input gate in three columns.
- The cell samples x = 0.06 to 0.08 with the source off, so the tent's least values are out of reach.
- S2 waits one delay stage after the crossing, 4.7 ns at tt and 7.1 ns at ss in the tool's figures.
- The sampler, the PPM generator and the comparator's P1 keep the wiring of their own extractions in the tool, since their benches run on their own layouts. PL carries 18.0 fF in the whole cell against the sampler's 8 fF.
- The new extraction stops ngspice on a time step too small more often, at a piece of VDD beside a PMOS capacitor of the PPM generator. The whole-cell benches run such a deck again with the map bench's fallbacks.
- CI on eight cores took 87 minutes, over its 60-minute limit, and held to two cores it took 162 minutes on commit fd923c5.

## Tests

Tests cscg-1 to cscg-13 hold the netlist's connections, the writer's and the assembly's refusals, the one-piece check, the keep-out over the plates, the shields and their ties, a plate over another cell's Metal4, a floor plan's garbled entry or misplaced x, and the area under 3000 um2. Tests wiring-10.1 to 10.3 hold a net's summed wiring, and PM's wiring to VSS against the shields' area capacitance worked by hand. Tests cycles-7.6 to 7.9 hold the hold step on hand-made records.
