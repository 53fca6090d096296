Design review findings
======================

This note keeps the findings on the plan of the CSCG: those of the design review made before any design work, and a second set of cases found by reading the plan and the specification. It keeps each finding with its failing case, its severity, the fix taken into the design, and the test or run that covers it. A finding is marked *covered* only where that test or run exists in this repository and passes, and *later* where the part that it concerns is not built yet. The open parts are also rows of ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 28 28 30

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - With the gate at 0.85 V the source's VDSsat is near 0.5 V, while PL could fall to 0.30 V, so the source was in triode at the default specification.
     - VREF 0.75 V, swing 0.2 V and a gate range of 0.15 V to 0.70 V. The headroom rule counts the drops of S1 and the steering switch and is checked at every corner of the tables. The margin at ff and 125 C is printed by ``heimap size``.
     - *Covered.* Tests sampler-1 (the default passes), sampler-3 (one width step narrower falls just past the rule), sampler-4 (a wide swing stops the tool with status 3) and the limit cases sampler-limit-headroom. The row saturation after extraction.
   * - R2
     - serious
     - After the sample S1 returns PR to the trip point while SW_COMP is still high, so the comparator can fire again and add a second sample.
     - A PWM latch set by SW_COMP, reset at the first crossing and blocked until SW_RST. It drives S2, the ramp enable and the PPM generator.
     - *Covered.* The case one pulse of the bench whole_cases steps VREF by 0.3 LSB at 0.75 of each cycle, after the pulse and its sample, while S1 holds PM at VREF and SW_COMP is high, and the row one_pulse expects no pulse beyond one PWM_OUT and one PPM_OUT per cycle. On the extracted cell every cycle holds one pulse of each at tt, ss and ff (``signoff run`` on commit 43b616e). Tests cycles-3.1 to cycles-3.9 hold the counter on records with zero, one and two pulses per cycle, and logic-1.1 and logic-1.2 hold the latch's truth table on a transient of the schematic.
   * - R3
     - serious
     - Iramp was sized from the whole PM capacitance, which gave a full-scale width of 69 ns instead of 100 ns.
     - Iramp = C2 swing / Tfs, and the sample is Isrc dt / (C2 + Cpl).
     - *Covered* in the tool. Test ramp-1 holds Iramp against the closed-form figure, and test ramp-3 runs a transient of the ramp cell with C1, 60 fF more on PM and 20 fF on PR, whose width matches C2 swing / Iramp within 3% and misses the whole-PM figure by more than 10%. The bench ramp measures the full scale on the whole cell, and test cycles-4.7 holds the tool's Iramp within 5% of C2 swing / Tfs of the stand-in schematic at tt, where C2 + C1 would miss it. The row ramp_prediction reads 5.15%, 1.13% and 0.01% at tt, ss and ff on the extracted cell (``signoff run`` on commit 43b616e).
   * - R4
     - serious
     - The NMOS source draws from VREF, so I(VDD) alone read about 37% under the plan's total.
     - The supply figure is the mean current of VDD plus that of VREF plus IBIAS.
     - *Built.* The bench supply sums the mean currents of VDD, VREF and a bias supply of its own, and the tool's supply_ua adds the same parts. Test cycles-5.7 holds the sum on a cell of known currents in which VREF sinks, supply-5.2 holds IBIAS counted once, and cycles-5.9 holds the source's mean current against a DC sweep. On the extracted cell the row supply_current is met with 35.4 uA to 50.9 uA at 1.2 V, and supply_prediction reads 3.3%, 3.9% and 3.9% at tt, ss and ff (``signoff sim`` on commit 905820c), see W2.
   * - R5
     - serious
     - Sigma from 500 binary decisions scatters 6% to 7%, so a 10% row would fail about one run in ten.
     - The RMS spread of the crossing time over at least 1000 cycles, referred to PR through the ramp slope.
     - *Covered.* The bench comparator_noise measures the spread over 1000 cycles and prints each cycle's crossing as its offset within the cycle, since six printed digits of the absolute time would add about 30 ps. Tests comparator_noise-1.1 to 1.3 hold the estimator on synthetic records with 30, 60 and 90 ps of jitter within 3%, and comparator_noise-2.1 to 3.3 refuse a record with too few crossings or a crossing outside its ramp. The row comparator_noise_prediction after extraction.
   * - R6
     - serious
     - The precision fault shared the saturation fault's patch in the sizing code, so the build stopped and nothing was caught.
     - Two faults. The saturation fault halves the width in the sizing code. The precision fault halves it where the netlist and layout are written.
     - *Covered* for the saturation fault, half_source_width_saturation, which ``heimap size`` catches. *Covered* for half_source_width_precision since the map bench places its calibration levels by the sizing's predicted width: with the patch the top level reaches x = 0.52 to 0.58 and the map gives 1.2 to 2.0 bits at tt, ss and ff (see R12). The same patch is caught at every corner by the source reach row as the fault half_source_width_reach.
   * - R7
     - serious
     - The reserve was sized from the tt window, so a halved source still reached the tent's peak at tt and ff.
     - The source is sized on charge at every corner for a least reach of 1.2, and the reach is printed at every corner.
     - *Covered* for the sizing: test sampler-6 and the printed reach. The fault dropped_ppm_stage removes the second delay stage of the PPM generator, dt falls to about half, and the map's reach to 0.54 to 0.61, which the tent precision row catches with 1.4 to 2.7 bits. The halved source keeps a reach of 0.89 to 0.98 at tt, ss and ff, since the extracted source reaches 1.6 to 2.2 there and only the ss cold crossing sits near 1.2, so the map keeps over 6 bits (R12).
   * - R8
     - serious
     - Evenly spread calibration levels asked for samples of up to 1.9 of full scale at ss, driving PL toward VSS.
     - A search per die for the level that gives x = 1.05, and a plain failure when it lies outside the gate range.
     - *Replaced* by R11. The levels are spread in predicted x up to 1.10, and the timing budget holds x = 1.10 inside the window (R16). No search is made.
   * - R9
     - serious
     - S1 carried the whole sample current, and its drop was in no budget. A 1 um gate took PL near 0 V at ss.
     - S1 and S2 sit in the sampler cell. S1 and the steering switch are sized for drop and release together, and the headroom rule counts both drops.
     - *Covered.* The sampler bench measures the margin at the peak sample with S1 and the steering switch carrying the current, after extraction. Test sampler-10 holds the tool's drop and margin against a transient of the schematic.
   * - R10
     - serious
     - 160 runs of 82 cycles of an 80-device circuit would take 79 CPU minutes.
     - Calibration and map in one session, 8 levels and 32 measured pairs in CI, one thread per run, counts instead of time-outs.
     - *Measured, does not hold.* Each whole-cell bench prints its cycles and its CPU time per cycle, 2.9 s to 3.3 s on the extracted cell with KLU and 10.6 s to 11.7 s on the sparse solver, in the two runs of 424ec8a that doc/solver.md compares, see W3. CI prints the CPU time of every bench run. The budget of the map runs and the levers left are in doc/solver.md.
   * - M1
     - minor
     - signoff renumbers devices, so the source can't be probed by name after extraction.
     - The bench finds the source by its connections, as the device whose gate is on VNON.
     - *Covered* by the sampler bench on the extracted netlist and its tests.
   * - M2
     - minor
     - A pedestal measured at zero input may give no pulse.
     - T0 is the intercept of two small steps.
     - *Covered.* The calibration's pedestal cycles, test map-8.1 on hand-made widths and map-8.2 for steps that give no longer pulse.
   * - M3
     - minor
     - The update rate had no slack at 5 MHz.
     - The rate is the clock rate times the share of valid cycles.
     - *Covered.* Tests map-4.1 to map-4.7, one missed cycle in 35 giving 4.86 MHz among them, and the row update_rate, met at tt, ss and ff.
   * - M4
     - minor
     - The 10 MHz tent precision falls near 5.9 bits at ss because the window averages the peak.
     - The row stays a printed stretch row.
     - *Measured, not met.* The map bench at 10 MHz gave 4.7 bits and 8.9 MHz at ss, and 8.0 and 8.1 bits at tt and ff. See also case S3 below.
   * - M5
     - minor
     - The source's floor current at ff and 125 C put tent outputs below 0.12 out of reach.
     - The gate range starts at 0.15 V.
     - Partly covered. The tables hold the ff, 125 C, 1.08 V crossing and the tool prints its margin. The crossings run comes later.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Fix
     - State
   * - S1
     - A sample at the bottom of the gate range leaves C2 near zero. The next cycle starts the comparator at its trip point and may give no pulse, so no PPM pulse follows and C2 keeps its zero until SW_INIT. The sign of the comparator offset decides, so it would show in some mismatch samples only.
     - The comparator is given an offset so that a zero sample still gives a PWM pulse longer than dt at every corner and mismatch sample, and a bench holds the recovery from VNON at 0.15 V without SW_INIT.
     - Partly fixed. Part of I1's sink is switched off during auto-zero, so PR sits above the trip point afterwards by 6 mV to 19 mV over the corners. The ratio of two sinks of one length sets it, so mismatch moves it little. The tool's invariant restart follows P1 from the end of auto-zero and stops the tool unless a zero sample gives at least 1.25 times the sampling window at every corner (tests comparator-limit-inside to comparator-limit-unarmed, comparator-4 and comparator-8). The case restart of the bench whole_cases and the row restart_margin hold the recovery at tt, ss and ff. On the extracted cell the pulse after a zero sample is 20.7 ns, 26.3 ns and 17.3 ns longer than dt at tt, ss and ff, see W1. The case under mismatch samples keeps its own pending row.
   * - S2
     - The reach was sized over tt, ss and ff only. At ss, -40 C and 1.32 V the threshold stays high while the window shortens, so the calibration to x = 1.05 fails.
     - The sizing takes the reach over every corner of the tables, which now include ss at -40 C and 1.32 V with worst-case capacitors. That crossing sets the source width.
     - Fixed. Sized over tt, ss and ff only, the source was 0.85 um and a transient of the schematic at the crossing gave a reach of 0.97. Sized with the crossing it is 1.04 um, and the sampler bench measures a reach of 1.18 there after extraction. The own row source_reach_cold holds it at 1.05 or more, and test sampler-6 shows that the crossing binds. The whole-cell calibration at the crossing is a pending row of the crossings run.
   * - S3
     - At 10 MHz Tfs halves to 50 ns but dt only has to stay under 10 ns. At ss dt near 8 ns gives dt/Tfs near 0.16, and the smoothing of the tent's peak alone takes the error past what 6 bits allow.
     - Set dt from the 10 MHz precision row, near 6 ns or less at ss, before the source and switches are sized, or predistort VNON.
     - Still open and listed. The PPM generator is built and sized for 5 ns at tt. Its delay stages use a long PMOS on a PMOS capacitor, whose window grows less towards ss than that of a minimum inverter, and the tool predicts 7.61 ns at ss. The bench ppm measures 7.65 ns there after extraction, so dt/Tfs at 10 MHz is 0.15. The window sets the sampled charge, so shortening it at ss alone needs a delay that tracks the source current, or a predistorted waveform.

Sampler landing
---------------

These cases were found by reading the sampler's first landing, its bench records and a new user's trials of the default specification with one key changed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Fix
     - State
   * - L1
     - The prediction of the noise on C2 was kT/C alone, while the kit's card for sg13_lv_pmos sets a channel noise factor of 1.85 that holds at VDS = 0. S1 and S2 conduct through their PMOS at VREF, and ktc_prediction read 25% to 36% over at every corner.
     - ``heimap tables`` measures each device's channel noise at VDS = 0 against 4kT gds at every corner. The noise on C2 is predicted as kT/C at the corner's temperature times the noise factor of S1 and S2, each gate's halves weighted by conductance and the two gates in series by resistance.
     - Fixed. Tests tables-12 and tables-13 hold the factor against .noise of an NMOS switch (1.00) and a PMOS switch (1.89), sampler-18 holds a gate's weighting at ff, and sampler-20 holds the prediction within 2% of .noise of the schematic at tt and ff. Tables-14 to tables-16, sampler-19 and sampler-21 to sampler-23 refuse missing and garbled inputs. After extraction the row ktc_prediction reads 2.1% at tt, 1.9% at ss and 2.9% at ff in the signoff run of commit 41b372a.
   * - L2
     - The injection invariant counted half the channel charge of the larger half of each switch, and a transient of the schematic released 2.3 times that from S1 at tt. An invariant that under-reads by more than a factor of 2 can pass a sizing that fails.
     - The tool runs a release transient of the sampler as drawn at every corner of the tables, in the order of the sampler bench, and judges the invariant on it with a margin of a tenth. Each finger is its own device with its drawn strips and pre_layout=0, and the wiring of the sampler's extraction is lumped per pair of nets from a committed table that CI holds equal to a fresh extraction. The channel-charge figure stays only to stop the width loop.
     - Fixed. Test sampler-24 holds every estimate at or above the extracted step of the signoff run of 41b372a at tt, ss and ff, and within 1.5 times it at tt, where the largest ratio is 1.13. Test sampler-11 still holds S1's estimate within a factor of 2 of a transient of the schematic, and sampler-12 to sampler-16 and wiring-1 to wiring-16 hold the reading of the steps, the table and the drawn devices. The figures are in the sampler's note.
   * - L3
     - A specification that no circuit can meet was accepted or crashed. ``full_scale_ns 300`` at 5 MHz and ``update_rate_mhz 50`` were sized, ``swing 0.5`` and ``gate_range {0.15 0.95}`` ended in a Tcl error from a runaway width, and ``vref 1.1`` stopped on a table lookup that named no input.
     - The specification is refused with one line naming its keys when 1.4 times the full scale plus the window exceeds the 76% of the cycle that auto-zero with the ramp's start (12.5%) and the hold (11.5%) leave, or when VREF plus the swing comes within 100 mV of the lowest VDD, or when VREF minus the swing is not above VSS. The source and the switches stop at 20 um, so a source that no width saturates stops on the saturation invariant with status 3.
     - Fixed. Tests refusals-1.1 to refusals-1.5 and refusals-budget-* for the timing budget, refusals-2.1 to refusals-2.4 and refusals-upper-* for the upper headroom, refusals-3.1 to refusals-3.3 for PL above VSS, and refusals-4.1, refusals-4.2, refusals-runaway-* and sampler-4 for the width limit. Each refusal case checks the status, the one line, and that nothing is written. ``swing 0.5`` breaks the upper headroom rule with the default VREF, so it is refused with status 1, and the runaway is covered by a swing that passes both headroom rules.
   * - L4
     - At ff, 125 C and 1.08 V the source draws 0.78 uA at the bottom of the gate range. The state moved 0.25 LSB in the 0.5 ns before the steering release, and the sampler bench stopped on its stillness check without a value.
     - Each release step is read net of a least-squares line fitted on each side. The stillness limit of 0.1 LSB now applies to the bend that a line does not explain and to the error that a change of drift inside the edge leaves.
     - Fixed. Tests bench-3.3, bench-3.4 and bench-8.1 to bench-8.14. The own rows saturation_hot and injection_hot hold the crossing.

Whole-cell benches
------------------

These cases were found by running the whole-cell benches by hand on a stand-in schematic of the cell, assembled from the tool's four cells and the prototypes of the logic, the init switch and the bias copy, and then on the extracted cell.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Fix
     - State
   * - W1
     - At the crossing S1 closes while S2 is still opening, so PL follows PM only partly as S1 pulls PM back to VREF. The state keeps about -14 mV into the sample at tt, the step across S2's opening reads 3.1 LSB at tt, 2.7 LSB at ss and 4.4 LSB at ff, and the pulse after a zero sample, which the residue likely shortens, is 0.30 ns shorter than dt at ss.
     - S1 closes and settles PM before S2 opens. The logic opens S2 one delay stage after the crossing, sized by the tool for the settling through S1 and S2 at tt, ss and ff, and the PPM generator starts at the fall of SAMPLE, which follows S2.
     - *Fixed for the restart.* On the extracted cell the pulse after a zero sample is 20.7 ns, 26.3 ns and 17.3 ns longer than dt at tt, ss and ff, and the row restart_margin is met. Tests logic-1.3 and logic-1.3.1 hold the order and the delay against the tool. The release across S2 could not be read on the extracted cell, since the state still settles when S2 opens, so the row injection_own is a stretch row and listed in ``signoff/pending``.
   * - W2
     - The comparator draws 17.2 uA at tt, 12.5 uA at ss and 36.2 uA at ff, where the tool predicted 9.6, 7.9 and 12.8 uA. I1 conducts while the ramp runs and during the hold, and the restoring inverter conducts during auto-zero. The switching estimate left out the crowbar current and read 1.02 uA at tt against 1.71 uA.
     - The comparator's supply follows I1 and both restoring inverters phase by phase over each of the bench's cycles, with finger widths and the bias line's excursion counted, and the switching current takes the delay stages' charge from the tables and a measured factor for the logic. The tool now predicts 16.9, 11.9 and 36.4 uA for the comparator, and the supply of the stand-in schematic within 1.1%, 2.6% and 0.2% at tt, ss and ff. Tests supply-2.1 to supply-5.3 hold the weighting, the logic's factor and the comparator against a transient of the cell alone.
     - *Fixed.* On the extracted cell the row supply_prediction reads 3.3%, 3.9% and 3.9% at tt, ss and ff (``signoff sim`` on commit 905820c). The logic's factor was measured on its prototype, not on the sized cell.
   * - W3
     - One cycle of the extracted cell cost 10.5 s to 11.4 s of CPU, some 30 times the 0.35 s of the plan's probe, so the CI budget of R10 does not hold for the map runs.
     - Every simulation but the noise analyses runs on KLU, 2.9 s to 3.3 s per cycle. The step study kept the step control. The map runs would still take 115 minutes on two cores, and the levers left, the wiring's RC nodes and the logic's devices, are measured in doc/solver.md.
     - Open. The rows solver_agreement and the benches steps and levers measure it.
   * - W4
     - With ngspice's default reltol of 1e-3 the floating plates lost enough charge at the cell's edges to shorten the pulse after a zero sample from about 6.5 ns to between 3.7 ns and 4.2 ns at tt.
     - The whole-cell decks set reltol=1e-4, a longest step of 1 ns and gear integration. Over four cycles each pulse then lies within 0.43 ns of a run with reltol 1e-5 and 0.2 ns steps.
     - Fixed in ``bench/cycles.tcl``. The bench steps holds the departure at tt, ss and ff.
   * - W5
     - ngspice 45 refuses a noise analysis under KLU, and with KLU the comparator noise bench's trnoise transient stopped at tt on a time step too small, and read 2.3% low at ss.
     - Each noise analysis switches to the sparse solver, and the comparator noise bench keeps the sparse solver throughout.
     - *Covered* by the rows ktc_prediction and comparator_noise_prediction in every signoff run.
   * - W6
     - The extraction numbers the RC pieces in a new order in each run. With the benches' steps that order alone moves a PWM_OUT width by up to 0.2 ns over three cycles, and the sparse solver stopped at ff with some orders.
     - The binding solver row compares the solvers with fine steps. The scatter is counted in the benches' accuracy.
     - Open. The stretch row solver_agreement_bench prints it.
   * - W7
     - The notes started PPM_OUT at the PWM_OUT fall, claimed the SW_INIT settling of an ideal PM for the cell, and left out the cold crossing and a calibration's drift.
     - The notes were corrected.
     - Documents only. The crossing stays listed.

Map bench
---------

These findings come from the plan's review of the map bench's calibration and budget, and R16 from measuring the extracted cell. The figures are those of the precision note, from ``signoff sim signoff/cscg.toml map --corner tt,ss,ff`` on commit 4a38e61.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Finding
     - Failing case
     - Fix
     - State
   * - R11
     - Levels spread evenly in gate voltage fell where the source is off, and the inversion error exceeded its share.
     - The levels are spread evenly in the x that the tables predict, from 0.04 to 1.10. One more level at the bottom of the gate range reads the cell's floor with the source off. The quantized waveforms span the levels for x = 0 and x = 1.05 above that floor.
     - *Covered.* Tests map-7.1 to map-7.3 hold the spread and the floor level, the waveform tests hold the inversion on a straight line, a cubic and a dead zone and the span above a floor level, and the tent rows are met at tt, ss and ff.
   * - R12
     - A halved source or a dropped PPM stage would stop the calibration, a crash and no catch.
     - The bench prints the reach, clips the waveform to the gate range, runs the map and prints its precision, and exits non-zero only when a simulation fails or its input is garbled.
     - *Covered* for the bench: test map-10.1 prints the reach of 1.040 and a precision and exits 0, map-10.3 and map-10.4 stop on a garbled header and record. In the faults stage of the CI run of commit fd923c5 the tent precision row caught dropped_ppm_stage with 1.4 to 2.7 bits at every corner, and half_source_width_precision at ff only, by the orbit's luck, while the bench still read the drawn width. It now reads the predicted width, see R6. heimap size leaves out the pairs of a wiring table that a cell without the dropped stage no longer holds, so that the fault builds (tests pedestal-1.8 and pedestal-1.9).
   * - R13
     - The CI budget left out runs and met 60 minutes only on eight cores.
     - Every simulated cycle is counted and printed. The reused calibration runs under its own stretch row at ss and ff and under make mc, so the faults' runs leave it out. The map's gate is a behavioural source without breakpoints.
     - *Measured, does not hold on two cores.* In the CI run of commit fd923c5 the map runs cost 3.1 s to 5.8 s per cycle with all cores busy, 15,211 s of CPU for 3,896 cycles, so two cores need well over 100 minutes. The CI times are in the closing figures of each landing.
   * - R14
     - The plan's switch currents at ss and ff were stale.
     - The reach rule per corner.
     - *Covered* by the rows source_reach and source_reach_cold.
   * - R15
     - The bifurcation sweep was too coarse for the period-3 window.
     - Steps of 0.001 with 30 settling and 32 recorded updates.
     - *Later.* The sweep is not built, and its row stays listed.
   * - R16
     - The timing budget did not close at ss after extraction: the tent's peak ended its window after SW_INV.
     - The ramp window runs to 175 ns and the hold from 185 ns. The tool predicts the pedestal from three cycles of the whole cell as drawn with the wiring of its extraction, and its timing invariant holds x = 1.10 and its sample inside the budget at every corner.
     - *Covered.* Tests pedestal-* hold the check just inside and past both limits and the prediction against the extracted pedestal. The row pedestal_prediction reads 0.5%, 1.9% and 1.0%, and update_rate is met at ss, where the sample after x = 1.10 ends 6.0 ns before SW_INV.

