# Whole cell

The whole cell cscg joins the sampler, the ramp, the comparator, the PPM generator, the PWM logic and the init switch. Its instance list and floor plan are in lib/heimap/cells/cscg.tcl. The netlist writer and the assembly engine read them and know nothing of this cell in particular.

The logic and the init switch are stand-ins for now. They have the real cells' ports but not their function, and they live in lib/heimap/cells/standin_logic_init.tcl until the real cells replace them. Their netlists are committed as cells/cscg_logic.spice and cells/cscg_init.spice, since signoff's rebuilt check wants every built netlist committed. The layout figures below are those of the stand-ins and will change when the real cells arrive.

## Ports

| port | direction | side | use |
|---|---|---|---|
| VDD | supply | right spine | every sub-cell's VDD rail |
| VSS | supply | left spine | every sub-cell's VSS rail |
| IBIAS | input | left | the ramp's bias diode, which is also the input of the comparator's bias mirror |
| VREF | input | left | reference of PL and PM |
| VINIT | input | left | initial level of PL |
| VNON | input | left | gate of the sampling source |
| SW_RST, SW_INIT, SW_STT, SW_COMP, SW_INV | input | left | phase controls |
| PWM_OUT | output | right | PWM latch, also the ramp's enable and the PPM generator's input |
| PPM_OUT | output | right | sampling window, also the sampler's steering input |

## Connections

The netlist is build/cells/cscg.spice, committed as cells/cscg.spice. It holds the subcircuit of every sub-cell once and then `.subckt cscg`, so LVS sees every device.

| instance | cell | connections that are not a port of the same name |
|---|---|---|
| sampler | cscg_sampler | PPM to PPM_OUT, S1, S2, PL and PM to internal nets |
| ramp | cscg_ramp | EN to PWM_OUT, PM and PR to internal nets |
| comparator | cscg_comparator | OUT to cmp_out, NBIAS to IBIAS, PR to an internal net |
| ppm | cscg_ppm | PWM to PWM_OUT, PPM to PPM_OUT |
| logic | cscg_logic | OUT to cmp_out, PWM to PWM_OUT, S1 and S2 to internal nets |
| init | cscg_init | PL to an internal net |

The internal nets are S1, S2, PL, PM, PR and cmp_out.

## Floor plan

The sub-cells stand in three rows, 1.5 um apart. Each row's cells share one baseline, where their substrate-tie rails line up, and stand 1 um apart. The sampler and the ramp have their plates at the top, so that their pins face the comparator's row.

| row | instance | origin (um) | width (um) | height (um) |
|---|---|---|---|---|
| top | init | 2.00, 21.21 | 3.61 | 5.05 |
| top | sampler | 6.61, 21.21 | 19.40 | 29.40 |
| top | ramp | 27.01, 21.21 | 12.69 | 19.31 |
| middle | comparator | 2.00, 9.46 | 41.31 | 10.35 |
| bottom | ppm | 2.00, 0.90 | 20.60 | 7.17 |
| bottom | logic | 23.60, 0.90 | 5.64 | 4.81 |

The cell measures 44.79 um by 50.52 um, or 2262.6 um2 as signoff reports it. The limit is 3000 um2. The comparator's row sets the width. In the bottom row the real logic can take 19.7 um of width and the PPM generator's 7.17 um of height before the die grows.

## Supplies

- Each row's VSS rail runs on Metal1 along its baseline, over the rails of its cells, and meets a spine at the die's left edge.
- Each cell's VDD rail is tied at its left end to a Metal2 strap in the gap beside it. The strap runs down to the row's VDD rail on Metal1, 0.75 um under the baseline, which meets a spine at the right edge.
- The spines carry the VDD and VSS labels on the die's edges.

## Routing

- Each pin is reached by a stack of cuts from its own metal to Metal4. The stack's pads are a wire wide and lie along or across, whichever keeps clear of the sub-cell's other metal.
- The ramp's PR is the top plate's TopMetal1 tab. It is reached down through TopVia1 to Metal5, at the same place as the sampler's own top-plate landing.
- Nets are routed on a 0.5 um grid, Metal4 up and down and Metal5 across, by a shortest-path search that grows each net's tree from pin to pin. PR, PM and PL are routed first.
- Metal4 and Metal5 keep out of the plates, Metal5 by the wide-metal space of 0.6 um. Nothing of the top level is drawn on TopMetal1 or TopMetal2.
- Two pieces of one net that come nearer than the metal space are joined.
- After routing, the engine checks that each net's metal is one piece with its pins' metal and its port's label, and stops otherwise.

The leaf engine gives every port a slot. Where a port's only line lies in a column of one device, the line runs on across the channel into the empty row, since the tracks above it leave no room for a stack. This gave VNON of the sampler and SW_INV of the comparator their own Metal2 lines.

## Verification

The run below judges DRC, LVS and extraction of every cell, cscg among them.

    signoff run signoff/cscg.toml --only drc,lvs,pex

| check | cscg |
|---|---|
| drc | no violation |
| lvs | 64 devices and 13 ports match |
| pex | 173.9 fF and 695 resistors of wiring |

Tests cscg-1 to cscg-8 hold the netlist's connections, the writer's and the assembly's refusals, the one-piece check and the keep-out over the plates.

## Known weaknesses

- The logic and the init switch are stand-ins, so the area and the wiring of cmp_out, S1, S2 and PL will change.
- The comparator's bias mirror takes the ramp's diode as its input. A separate diode would need its own port or a split of IBIAS.
- The wiring figures that the ramp, the comparator and the PPM generator take from their own extractions are not yet read from the whole cell.
