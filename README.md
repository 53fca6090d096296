# heimap

heimap sizes, draws and verifies a current-sampling chaos generator (CSCG) on IHP SG13G2 with its 1.2 V core devices. The circuit is the one of "A Current-Sampling-Mode CMOS Arbitrary Chaos Generator Circuit Using Pulse Modulation Approach" (Section 4), moved from 0.25 um and 3.3 V to sg13_lv_nmos, sg13_lv_pmos and cap_cmim.

The state of the map is the voltage on the sampling capacitor C2. In each update cycle an inverter comparator turns that voltage into a pulse width, a PPM generator turns the end of the pulse into a short sampling window, and an NMOS sampling source, whose gate follows the nonlinear waveform VNON, puts a new charge on C2 during that window.

## Design

The tool is written in Tcl. It reads a short specification, looks up its own gm/ID tables made with ngspice, sizes the cells, writes their SPICE subcircuits and the Magic Tcl that draws them, and checks its invariants on every run.

| cell | state | contents |
|---|---|---|
| cscg_sampler | sized, netlisted, drawn | NMOS sampling source, steering pair into PL or the dump node at VREF, C2, and the transmission gates S1 and S2 |
| cscg_comparator | sized, netlisted, drawn | PMOS input stage I1 over sinks from the bias line, auto-zero switch S0, an offset sink that is off during auto-zero, a load on P1, restoring inverters, SW_INV hold |
| cscg_ramp | sized, netlisted, drawn | bias diode, ramp mirror, enable and idle switches, C1 |
| cscg_ppm | sized, netlisted, drawn | two delay stages of a slow inverter on a PMOS capacitor and a restoring inverter, an inverter and a NOR |
| cscg_logic | sized, netlisted, drawn | the started and armed latches, the reset of armed, a delay stage before S2 opens, and the drivers of S1, S2, PWM and SAMPLE |
| cscg_init | sized, netlisted, drawn | the SW_INIT transmission gate from VINIT to PL and its control inverter |
| cscg_bias | sized, netlisted, drawn | a copy of the ramp's diode on IBIAS, a PMOS mirror and the comparator's own bias diode |
| cscg | netlisted, drawn | the seven cells placed and routed as one cell |

The list of what is not met or not built yet is `signoff/pending`.

### Sampler sizing

- C2 is one cap_cmim plate sized for `c2_pf` at tt.
- The sampling source (L = 1 um) is sized on charge. Its reach, Isrc(top of the gate range) times the sampling window over (C2 + Cpl) times the swing, must be at least 1.2 at every corner of the tables. The crossing of slow devices at -40 C and 1.32 V sets the width.
- S1 and the steering switch carry the whole sample current, so their drops come off the source's VDS. They take the smallest width that leaves the source 50 mV above VDSsat at the lowest PL at tt, ss and ff, and above zero at the two crossings.
- The steering PMOS is drawn 1.9 times as wide as its NMOS, so that the overlap charge of the two gates cancels on release in the cell as drawn.
- S2 settles PL to a quarter LSB in 0.75 ns.
- The sampling window at each corner is the PPM generator's predicted dt.
- The predicted noise on C2 is kT/C times the thermal noise factor of S1 and S2 in series, weighted by their resistances, with each gate's factor that of its halves weighted by conductance. The tables measure each device's factor at VDS = 0, where the kit's PMOS reads about 1.85 and the NMOS about 1.0.

The sampler's devices, figures and known weaknesses are in doc/sampler.md, and the review findings with the tests that cover them in doc/design_review.rst.

### PPM generator sizing

- The tables characterise one delay stage at each corner, in a chain of like stages at five load widths, and the inverter and NOR that follow.
- dt is twice the stage delay plus the NOR's falling delay minus its rising delay, with the slow nodes' extracted wiring counted as added load.
- The PMOS capacitor of both stages takes the width that gives window_ns at tt.

The cell's note is doc/ppm.md.

### Ramp sizing

- Iramp is C2 times the swing over the full-scale width, because the ramp removes exactly the charge that the step put on PM.
- The bias diode and the ramp mirror are 4 um long. The smaller of the two keeps the least finger width, and the other is trimmed at tt for Iramp.
- C1 is one cap_cmim plate sized for `c1_pf` at tt.

The cell's note is doc/ramp.md.

### Comparator sizing

- I1 runs at six times IBIAS from sinks of the bias diode's length and current density. Its PMOS input is 1 um wide and 0.13 um long.
- During auto-zero part of the sink is switched off. After auto-zero PR therefore sits above the trip point by an offset, so that even a zero sample gives a pulse. The offset sink takes the least width that makes that pulse at least 1.25 times the sampling window at every corner.
- The load on P1 takes the largest width that keeps the decision quasi-static at tt, ss and ff: P1 must spend at least four of its time constants on its linear range before it crosses.
- The decision noise is predicted by following P1 and the restoring inverter's output along the ramp with the kit's channel noise densities from the tables.

The cell's note is doc/comparator.md.

### Logic, init switch and bias mirror sizing

- The logic's gates have fixed sizes: 0.5/0.5 um gates, 1/2 um drivers of S1 and S2, and 0.5/1 um drivers of PWM and SAMPLE, all 0.13 um long. Its supply current is a charge per cycle measured on the schematic at tt, scaled with the supply.
- S2 opens one delay stage after S1 closes at the crossing. The stage's PMOS capacitor takes the least width whose delay covers the settling of PM and PL through S1 and S2 at tt, ss and ff.
- The SW_INIT switch takes the least width, equal in its halves, that settles PL on C2 and Cpl from a step of one swing to a quarter LSB within a quarter of auto-zero at tt, ss and ff, for VINIT anywhere from VREF - swing to VREF. The check holds PM at VREF with an ideal source, and the settling is exponential through the gate's on-resistance at the worst VINIT.
- In the cell S1 holds PM during auto-zero, and its on-resistance lies in series with the switch, since a step on PL moves PM through C2. PL then does not settle to a quarter LSB within a quarter of auto-zero at ss, so SW_INIT must stay high for the whole of auto-zero, as the phase table of the whole cell's note has it. Held so, it sets PL to VINIT from VREF - swing to VREF at tt, ss and ff. At ss, -40 C and 1.08 V it does not set PL to VINIT at the bottom of the range before SW_INIT falls, and the switch was not run at the other crossings of the ranges.
- The bias mirror copies the ramp's diode, as the ramp sized it, onto a PMOS mirror of 2/4 um devices, which feeds the comparator's diode of the same size. The predicted NBIAS and the mirror's current come from the tables.

The cells' note is doc/logic.md.

### Whole cell

- The instance list and the floor plan of cscg are in lib/heimap/cells/cscg.tcl. Its sizes name only the cell of each instance.
- The netlist writer takes instances of registered cells, and cscg.spice holds the subcircuit of every sub-cell ahead of cscg's own.
- The assembly engine, lib/heimap/assembly.tcl, places the sub-cells' GDS in rows, ties their supplies to VDD and VSS rails, and routes each net on Metal4 and Metal5 from stacks on the sub-cells' pins.
- A plan may put the plates over the later rows. The engine then draws a Metal4 plane on VSS under each plate, ties it down to a VSS rail, and refuses a cell under a plate whose metal above Metal3 comes near it. The nets that a plan names quiet keep the next track free of other nets.
- `$PYTHON_EXE bench/plot_layout.py --run COMMIT --out doc/cscg/layout.png build/gds/cscg.gds` draws the layout's picture with KLayout's Python module.

The cell's note is doc/cscg.md.

### Supply prediction

- The predicted supply current is the mean current that VDD, VREF and IBIAS deliver together over the supply bench's 16 cycles, as the bench measures it.
- The comparator's current is followed phase by phase through each of the bench's cycles: auto-zero, the start, the ramp, the decision and the rest, and the hold, weighted by the phase lengths of the timing budget. Each pulse is T0 + C2 Vs / Iramp from the sample that the level before it gives. The excursion of the bias line that the hold and auto-zero cause is followed too, since it sets the level that auto-zero leaves on PR.
- Drain currents in the comparator and the bias copy come from the tables with their finger width counted, because the kit's current per um depends on it.
- The bias copy's two currents and the comparator's NBIAS come from the copy's devices, those of the sized cell cscg_bias where it exists and else the prototype's.
- The ramp's figure holds IBIAS once and the mirror, which runs all the time. The sampling source's mean current over the 16 gate levels comes from the tables.
- The PPM generator's charge per cycle comes from the tables, which measure one delay stage at each load width and the output gates on supplies of their own, crowbar current included.
- The gating logic and the sampler's control inverters count C V of their devices and of the gates that they drive, times a factor per corner measured on the prototype logic. The logic's devices are those of cscg_logic where it is sized, and else the prototype's widths.
- On the stand-in schematic the prediction lies within 1.1% of the supply bench at tt, 2.6% at ss and 0.2% at ff. The comparator's model is described in doc/comparator.md and the figures of each part in doc/whole_cell_benches.md.

### Invariants

`heimap size` stops with status 3 and one line per violated invariant.

| invariant | limit |
|---|---|
| saturation | source at least 50 mV above VDSsat at the lowest PL at tt, ss, ff, above 0 V at the crossings, and reach at least 1.2 at every corner |
| injection | the release of S1, S2 and the steering switch onto C2, in a transient of the sampler as drawn with its extracted wiring, which the tool runs at every corner, raised by a tenth and under one LSB at 6 bits |
| restart | the comparator reads no crossing when the ramp starts, and a zero sample gives a pulse of at least 1.25 times the sampling window at every corner |
| window_fraction | dt at the slowest corner of the tables times the update rate, under 0.1 |
| settling | the SW_INIT switch settles PL to a quarter LSB within a quarter of auto-zero at tt, ss and ff, with PM held at VREF by an ideal source |

## Use

Two commands set up and check everything on a fresh machine.

| command | does |
|---|---|
| `make` | sizes the default specification `specs/cscg_5mhz.tcl`, writes the netlists to build/cells/ and the layouts to build/gds/ |
| `make test` | runs the tcltest suites in tests/, which end with a line `N passed, N failed`, and then the pytest suite of the numpy maps |

A test that fails and is listed with its reason in tests/misses.txt is printed as a listed miss and does not fail `make test`.

Each test file runs in its own tclsh and run folder build/tests/NAME, as many at once as `nproc` gives or `make test JOBS=N` sets, and `tclsh tests/all.tcl -file sampler.test` runs one file alone.

Other targets are `make tables` (regenerates tables/ from the kit's models), `make wiring` (extracts the sampler's and the whole cell's layouts with `signoff extract` and writes their wiring tables), `make views` (copies the built netlists, cscg's included, into cells/ for committing) and `make signoff`. Two targets run the map bench outside CI through `signoff sim`: `make long` with 12 calibration levels and 512 measured updates at each corner, and `make mc RUNS=N` with N mismatch samples at each corner, each with the precision of the tt calibration reused.

The tool's commands are these.

| command | reads | writes |
|---|---|---|
| `bin/heimap tables ?CORNER ...?` | the kit's PSP and MIM models | tables/CORNER/*.tsv |
| `bin/heimap size ?SPEC?` | specification, tables | build/heimap/sizes.tcl, build/heimap/predicted.json |
| `bin/heimap netlist` | sizes | build/cells/CELL.spice |
| `bin/heimap layout` | sizes | build/layout/CELL.tcl, build/gds/CELL.gds, the whole cell after its sub-cells |
| `bin/heimap wiring CELL EXTRACTED` | an extracted netlist of the cell | tables/wiring/CELL.tsv, the wiring capacitance per pair of nets |
| `bin/heimap waveform RECORD MAP BITS ?-into FILE?` | a calibration record of the map bench | the gate waveform VNON(t) of one cycle for tent, logistic or neuron, ideal (0) or quantized to 7 or 5 bits, sharpened against the sampling window |

A bad specification stops the tool with one line before anything is written. It is refused for a missing or unknown key, a garbled dict, a value of the wrong kind, a gate range outside the tables, a window that the delay stages cannot give, a kit other than ihp-sg13g2, a timing budget that does not fit one cycle, or a VREF and swing that put PM less than 100 mV under the lowest supply or PL at or below VSS. Auto-zero with the start of the ramp takes 12.5% of the cycle and the hold 6.5%, and the remaining 81% must hold a ramp window of 1.4 times full_scale_ns followed by the sampling window window_ns. After sizing, the timing invariant holds a pulse of x = 1.10 inside the ramp window and its sample before SW_INV at every corner, with the pedestal predicted from a transient of the drawn whole cell with the wiring of its extraction.

## Sign-off

The project is signed off by `signoff`, the machine's sign-off command, which must be installed for `make signoff` and CI. `signoff run signoff/cscg.toml` checks DRC, LVS and extraction of every drawn cell, runs the benches of bench/ on the extracted netlists at tt, ss and ff, compares the locked limits of `signoff/cscg.limits.toml`, and plants the faults of tests/faults/. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

The benches ramp, supply, whole_cases and whole_release run the extracted whole cell through its own phase logic. Their plans and figures are in doc/whole_cell_benches.md, and the whole cell's note is doc/cscg.md.

The bench map calibrates each die and runs the tent, logistic or neuron map on the gate waveform that `heimap waveform` builds from the calibration. A calibration holds only at the supply and temperature at which it was taken, and the die must be calibrated again when either moves. Its precision is taken against the numpy maps of bench/maps.py, written apart from the tool's own map code. doc/precision.md gives its design and figures, and `python3 bench/plot_map.py` draws a return map from the pairs that a run leaves in its folder.

Every simulation runs on ngspice's KLU solver except the noise analyses, which ngspice 45 runs only on its sparse solver, and the comparator noise bench, which keeps the sparse solver throughout. KLU is set for signoff's runs under [spice] in signoff/cscg.toml and for the tool's runs in the start-up file that it writes beside each deck. The bench solver holds KLU against the sparse solver on the extracted whole cell in every signoff run. Two more benches have no row and run only through `signoff sim`: steps compares step controls against a fine reference, and levers measures what the wiring's RC nodes and the logic's devices cost. `tclsh bench/figures.tcl BEFORE AFTER` lists every figure of two signoff runs side by side. doc/solver.md gives the figures and the CPU budget of the map runs.

## Tools and packages

| tool or package | used for |
|---|---|
| signoff | sign-off: DRC, LVS, extraction, benches, faults, locked limits |
| Tcl 8.6 (tclsh) with tcltest | the tool and its tests |
| tcllib (json::write) | predicted.json |
| ngspice 45 with KLU | tables, benches, tests |
| IHP SG13G2 PDK 0.3.0 under PDK_ROOT | PSP models, OSDI libraries, Magic technology and device generators |
| Magic 8.3 | layout from the kit's device generators |
| Netgen, KLayout | run by signoff for LVS and DRC |
| Python 3 with numpy, pytest and matplotlib | the reference maps and precision of bench/maps.py, their tests, the return-map plot |

CI installs numpy, pytest and matplotlib with pip where python3 lacks them. The PDK must lie under PDK_ROOT (default /opt/pdk), and ngspice needs PDK=ihp-sg13g2, which the tool sets itself.
