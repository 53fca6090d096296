# Precision of the map

The map bench measures the return map of the extracted cscg, the figure that the whole project exists for. Each run calibrates the die it simulates, builds the gate waveform of the map from that calibration, and runs the map from x = 0.3. The precision is taken against the reference maps of `bench/maps.py`, written in numpy apart from the tool's own map code in lib/heimap/waveform.tcl.

## Design

### Calibration

A calibration takes two pedestal cycles, one cycle for the floor and one cycle per calibration level, 11 cycles with the default 8 levels.

| cycles | drive | gives |
|---|---|---|
| 1 and 2 | SW_INIT at VREF - 0.2 and VREF - 0.1 swing | T0 as the intercept of the two widths, and the width per swing |
| 2 | VNON at the bottom of the gate range, read in cycle 3 | the floor, the width with the source off |
| 3 to 10 | VNON at level k, read in the next cycle | G(V) |
| all | | dt, the PWM_OUT rise within the cycle and the delay from the PWM_OUT fall to the PPM_OUT rise, read at the pins |

The levels are spread evenly in the x that the tables predict at the corner, from 0.04 to 1.10. The prediction is the source current of the tables at VREF - swing / 2, over the predicted dt, C2, Cpl and Iramp. Every one of these, the source's width too, is read from the predictions that `heimap size` writes, as a waveform table's calibration codes would be set at design time. The width that the netlist was drawn with is never read, so a drawn source that departs from the sizing shows in the reach. A level that the prediction cannot reach is held at the top of the gate range. The record is written as calibration.tcl in the run's folder.

A calibration holds only at the supply and temperature at which it was taken, and the die must be calibrated again when either moves.

The floor level is there because the extracted cell never samples x = 0. With VNON at 0.15 V the cell still samples x = 0.063 at tt, 0.060 at ss and 0.084 at ff, in the calibrations of the runs below. A probe of PL at tt, on a calibration deck of the CI run of commit 61c3457 with VNON held at 0.15 V, shows PL falling by 3.6 mV as the steering gate opens and by 3.4 mV as it closes, and rising by 1.3 mV as S2 opens. Without the floor level the lowest level read x = 0.10 to 0.12 at every corner, and every goal under it was clipped to it. In the CI run of commit 799762b one update at ff asked for x = 0.075, erred by 0.051 and set the run's precision to 6.66 bits. With the floor level the inversion reaches down to the floor, and only goals under it are clipped. The tent asks for 0.039 at least.

The state is x = (T - T0) / Tfs with Tfs the specification's full_scale_ns at every corner. A pulse of x = 1.10 therefore ends 110 ns after T0 at every corner, and the corner's own ramp slope sets only the voltage on C2.

### Waveform

`heimap waveform` inverts G by monotone cubic interpolation of V against width. Levels whose widths rise by 0.05 ns or less are merged, with the highest kept, so a dead zone below the threshold gives a function. The waveform of one cycle is VNON(t_c) = G^-1(T0 + Tfs g(x)), evaluated at the window's centre t_c = rise + T + delay + dt / 2 and clipped to the gate range. The quantized forms hold it in 2^b steps over Tfs and round it to 2^b levels between the gate levels for x = 0 and x = 1.05. A floor level is left out of that span, so that no code is spent where the source is off.

The source integrates VNON over the whole window, so the sample follows the mean of the waveform over x ± w / 2, with w = dt / Tfs. At the tent's peak that mean lies h w / 2 under the peak, 0.038 of full scale at ss, where w is 0.078. The waveform is therefore sharpened once against the window, g(x) = 2 f(x) - A f(x), with A f(x) the mean of f over x ± w / 2 at 32 points and w from the record's own dt. On a straight piece g equals f. A first-order correction leaves two thirds of the loss at the peak, since a window's mean cannot be undone exactly, and the source cannot give more than the reach.

We held the tent's peak at ss against the sharpening in a second set of simulations. Each started from SW_INIT at the width of an x near 0.5 and ran two cycles on the map deck of a binding run at ss, the deck of the CI run of commit 61c3457 without sharpening and the deck of `signoff sim signoff/cscg.toml map --corner tt,ss,ff --samples 0 --at map=tent --at bits=0 --at rate_mhz=5 --at reused=0` on commit 455091a with it.

| x of the first cycle | error of the next, unsharpened | error of the next, sharpened |
|---|---|---|
| 0.457 | -0.0062 | -0.0024 |
| 0.486 | -0.0191 | -0.0059 |
| 0.496 | -0.0337 | -0.0202 |
| 0.505 | -0.0302 | -0.0147 |
| 0.535 | +0.0002 | +0.0102 |

The RMS over these five starts fell from 0.022 to 0.012 of full scale. The hand figure for an unsharpened window at the peak is h w / 2 = 0.038, near the -0.034 at x = 0.496.

The bench keeps a point of the waveform only where dropping it would move the gate by more than 0.2 mV, about 38 points per cycle for the ideal tent. A PWL source makes each point a breakpoint of the transient, and ngspice cuts its step after every breakpoint. The map runs therefore drive VNON from a behavioural source, `bvnon vnon 0 v=pwl(time, ...)`, which takes the same points and sets no breakpoints, so the step control alone follows the waveform. We ran the map decks of the tt binding run and the tt 7-bit tent run from the CI run of commit 69bf872 both ways. The behavioural source took 17% fewer time points for the ideal tent and 2.5 times fewer for the 7-bit tent, whose 256 step edges had each cut the step. Over the first four map cycles of the ideal tent its widths kept within 0.19 ns of the PWL source's. Both sources lay up to 0.8 ns from the same deck at reltol 1e-5 and steps of 0.2 ns at most, since the orbit doubles every difference. The calibration holds its levels a whole cycle and keeps its PWL source. Test cycles-1.4.4 holds the behavioural source to the PWL source's level within 2 mV in one ngspice run.

### Map run and figures

The first map cycle starts from SW_INIT at the width of x = 0.3, and the waveform drives VNON in every cycle. A cycle is valid when it holds one PWM_OUT pulse that ends more than 2 ns before the ramp window's end and one PPM_OUT pulse that ends before SW_INV rises.

| figure | meaning |
|---|---|
| precision_bits | -log2 of the RMS of x(n+1) - f(x(n)) over the measured pairs, f from bench/maps.py |
| pass_5bit | 1 when precision_bits is at least 5 |
| update_rate_mhz | the clock rate times the share of valid map cycles |
| reach | the x of the top calibration level |
| rms_error, pairs | the RMS error and the pairs it was taken over |
| pedestal_ns, window_ns, delay_ns | the calibration's T0, dt and PPM delay |
| calibration_cycles, settling_updates, measured_updates | the run's counts |
| uncalibrated_precision_bits | the precision with the tt calibration without mismatch reused, on the runs of the row tent_precision_uncalibrated and under `make mc` |
| retries | runs made again after ngspice gave up on a small time step |
| cycles, cpu_per_cycle_s, cpu_seconds | every simulated cycle and its CPU |

| run | settling updates | measured updates | cycles |
|---|---|---|---|
| binding rows and the faults on them | 3 | 32 | 46 |
| the reused tt calibration at ss and ff | 3 | 32 | 46 |
| a mismatch sample | 2 | 12 | 25 |
| a stretch row | 2 | 16 | 29 |
| `make long`, 12 levels | 3 | 512 | 530 |

A mismatch sample is told apart by the header that signoff gives it. Its .lib sections end in _mismatch and SIGNOFF_SEED is set. A header with one and not the other stops the bench. The binding run is the tent map, ideal, at the specification's rate. At another rate IBIAS scales with the rate, so the full scale keeps its share of the cycle.

The reused calibration runs under the stretch row tent_precision_uncalibrated, whose runs have the parameter reused = 1 and do nothing else. It runs the same netlist on a header rewritten to the typical sections, 27 C and the nominal supply, and its x is read with the tt T0. The row is judged at ss and ff only. Under `make mc` each sample runs the reused calibration after its own, with a mismatch sample's counts. The binding runs leave it out, so that the faults' runs of the binding row do not pay for it at two corners. At tt without mismatch the reused calibration is the run's own, so the figure is the calibrated one.

### Solver settings

The decks keep the benches' step control and add an absolute current tolerance of 10 pA. With the default 1 pA, 5 of 40 mismatch samples at tt stopped on a time step too small at a piece of VSS under the ramp's mirror, and 10 pA ran all five, moving the calibration widths at tt by 0.11 ns at most. With 10 pA, 2 of 120 samples still stopped in their map runs. A run that stops there is run again with 100 pA, which ran both. In the next CI run two samples at ff stopped in their calibration at 58 ns and 61 ns with 10 pA, 100 pA and the sparse solver alike, and half the relative tolerance (5e-5), 1 nA and a longest step of 0.5 ns each ran both. The fallbacks are therefore 100 pA, half the relative tolerance, 1 nA and last the sparse solver, tried in that order. The stopped attempt's CPU and the cycles it reached are counted with the rest.

signoff writes each parameter of the row into the header, the map's name too, and ngspice stops on `.param map=tent`. The decks therefore include a copy of the header without parameters that are not numbers.

## Results

### Binding rows

The binding rows were measured on the compact whole cell in two runs. The first is the clean-clone `.ci/run` of commit 61c3457 on all eight cores, before the floor level and the sharpening. The second is `signoff sim signoff/cscg.toml map --corner tt,ss,ff --samples 0 --at map=tent --at bits=0 --at rate_mhz=5 --at reused=0` on commit 455091a, with both. The uncalibrated figures come from the first run alone.

| figure | tt | ss | ff |
|---|---|---|---|
| precision_bits, 61c3457 | 7.66 | 6.47 | 8.04 |
| precision_bits, 455091a | 7.68 | 7.68 | 7.86 |
| uncalibrated_precision_bits, 61c3457 | 7.66 | 1.98 | 3.24 |
| update_rate_mhz, both | 5 | 5 | 5 |
| reach, 455091a | 1.058 | 1.112 | 1.008 |
| floor (x), 455091a | 0.063 | 0.060 | 0.084 |
| pedestal_ns, 455091a | 18.30 | 27.24 | 10.51 |
| window_ns, 61c3457 | 5.06 | 7.77 | 3.49 |
| cpu_seconds, 455091a | 206 | 179 | 309 |
| cycles, 455091a | 50 | 46 | 65 |

The rows update_rate and tent_precision are met at tt, ss and ff in both runs. Without its own calibration a die at ss or ff loses 4 to 6 bits.

- At ss in the first run six of the 32 pairs lay within 0.02 of the tent's peak, where the window's mean took 0.012 to 0.039 off the next x. Without those six the run held 7.7 bits. The sharpened waveform of the second run kept every pair near the peak within 0.009.
- At tt and ff two pairs of the second run asked for x under 0.10, and erred by 0.007 to 0.013. At ff the floor of 0.084 lies above the tent's least value of 0.039.
- The cycles above 46 are runs made again after ngspice gave up on a small time step, one at tt and two at ff.
- The reach falls short of 1.05 at ff, since the tables predict a little more current than the extracted source gives, and the bench runs on the clipped waveform. The tent needs x = 0.98 at most, and 1.00 with the sharpened peak at ss.

The remaining sections come from the clean-clone `.ci/run` of commit fd923c5, on the first floor plan, held to six cores (taskset) while a two-core run of the same commit took the other two.

### Return map

The plot and the error budget below come from an earlier run, `signoff sim signoff/cscg.toml map --corner tt,ss,ff -j 6` on commit 4a38e61, whose map runs drove VNON from a PWL source. It gave 7.59, 7.92 and 8.53 bits at tt, ss and ff.

![Return map of the tent](precision/tent.png)

The plot is drawn by `python3 bench/plot_map.py --map tent --out doc/precision/tent.png doc/precision/tent_tt.txt doc/precision/tent_ss.txt doc/precision/tent_ff.txt` from the pairs of the three binding runs of that commit, copied from their run folders with the run named in each file.

### Error budget

| source | budget (% of full scale) | measured |
|---|---|---|
| inversion between calibration levels | 0.2 | within the rest below |
| dt smoothing of the tent's peak | 0.6 | RMS 0.83%, 0.68% and 0.18% at tt, ss and ff over the pairs within 0.06 of x = 0.5 (6, 6 and 2 pairs) |
| comparator noise and kT/C | 0.1 | not in the map runs, which simulate without noise; 137 uV and 125 uV at tt from their benches, 0.07% and 0.06% of the 0.2 V swing |
| injection, settling and memory | 0.6 | RMS 0.42%, 0.32% and 0.28% over the other pairs, with a mean of -0.34%, -0.19% and -0.14% |
| total | 0.77 | 0.52%, 0.41% and 0.27% |

The budget is that of the heimap architecture (Budgets, Precision at 6 bits). The measured total lies under it at every corner. Part of the rest is a constant offset, the map's mean falling 0.14% to 0.34% under f. The peak is worst at tt, where one pair at x = 0.50 lay 1.8% under the tent's 0.98.

The peak's share depends on how near x = 0.5 the orbit's pairs fall. In the CI run of commit 61c3457 the six ss pairs within 0.02 of the peak gave an RMS of 2.4%, four times the budget, which is why the waveform is now sharpened against the window.

### Mismatch

| corner | samples with a figure | passing 5 bits | least precision (bits) | mean (bits) |
|---|---|---|---|---|
| tt | 40 of 40 | 40 | 6.44 | 7.72 |
| ss | 40 of 40 | 40 | 6.13 | 7.33 |
| ff | 40 of 40 | 40 | 5.56 | 7.40 |

These are from the CI run of commit 61c3457, on the compact floor plan and before the floor level and the sharpening. In the CI run of commit fd923c5, on the first floor plan, every sample passed as well, with 7.00, 5.93 and 7.38 bits least. Of that run's 150 map runs, 4 were run once more and 3 twice after ngspice gave up on a small time step, and all gave a figure.

### Faults

The halved source of half_source_width_precision was at first planted where the bench also read the width, so the calibration placed its levels for the halved source and the map kept 5.8 to 8.5 bits. In the faults stage of the CI run of commit 56c0f38 it passed the tent precision row at every corner, and in that of commit fd923c5 it failed at ff alone, by the orbit's luck. The bench now takes the width from the sizing's predictions. `signoff sim signoff/cscg.toml map --corner tt,ss,ff --samples 0` with the patch applied, on commit 3f04651, gave 1.56, 2.02 and 1.24 bits with a reach of 0.55, 0.58 and 0.52. dropped_ppm_stage gave 1.4 to 2.7 bits with a reach of 0.54 to 0.61 in both CI runs.

`make long CORNERS=tt` on commit 99a0708 gave 8.11 bits over 512 measured pairs, 5 MHz and a reach of 1.045, with 12 calibration levels. Its map run stopped once at 14.7 us on a time step too small, without mismatch, and ran again with 100 pA. It took 43.5 minutes on one core. That commit counted 2,202 s of CPU and 529 cycles and left out the stopped attempt's, which the bench now counts.

`make mc RUNS=3 CORNERS=ss` on commit 99a0708 printed the reused calibration beside each sample. The three samples gave 8.50, 6.95 and 8.90 bits calibrated and 2.12, 2.11 and 2.41 bits with the tt calibration, and the corner run 8.32 and 2.45 bits.

### Stretch rows

| map | bits | tt | ss | ff |
|---|---|---|---|---|
| tent | 0 at 10 MHz | 7.15, 10 MHz | 5.17, 8.89 MHz | 8.20, 10 MHz |
| tent | 7 | 8.14 | 7.85 | 7.99 |
| tent | 5 | 6.70 | 6.59 | 6.40 |
| logistic | 0 | 7.14 | 6.74 | 8.38 |
| logistic | 7 | 6.45 | 6.39 | 6.41 |
| logistic | 5 | 6.33 | 5.37 | 6.90 |
| neuron | 0 | 8.42 | 7.51 | 8.20 |
| neuron | 7 | 8.42 | 8.08 | 8.13 |
| neuron | 5 | 7.12 | 7.49 | 6.52 |

The table is from `signoff sim signoff/cscg.toml map --corner tt,ss,ff --samples 0 -j 8` on commit 455091a, with the floor level and the sharpened waveform. The same run gave 7.72, 7.33 and 7.58 bits on the binding rows, on an extraction of its own, and 2.44 and 3.33 bits with the tt calibration reused at ss and ff. Every stretch row but the two at 10 MHz is met. At 10 MHz and ss, 2 of 18 map cycles were not valid and the precision fell to 5.2 bits, against 4.9 bits in the CI run of commit 61c3457. The window of 7.7 ns is 0.15 of the 50 ns full scale there, and the sample after the longest pulses leaves little of the shorter hold. The Lyapunov exponent of the 5-bit logistic map is not built, and its row stays listed.

### One point against a second simulation

The study map_check (`signoff sim signoff/cscg.toml map_check --corner tt`, on commit 6df22ca) calibrates, runs 18 map cycles, and takes the cycle nearest x = 0.25. It starts two cycles from that width with SW_INIT, with VNON held at the level that the waveform had at that cycle's window centre.

| figure | value |
|---|---|
| chosen PWM_OUT width, map run | 44.13 ns |
| the same width started from SW_INIT | 44.03 ns |
| gate level at the window's centre | 0.4485 V |
| next width, map run | 64.64 ns |
| next width, gate held | 64.89 ns |
| next width, transfer record between its levels | 65.40 ns |

The held gate lands 0.25 ns from the map's next width, and the straight line between calibration levels 0.52 ns from the held gate. Both are well under the 20 ns that the next width moved by, so a factor of 2, a swapped edge or a wrong sense of the waveform would show.

## CPU

In the CI run of commit fd923c5 the 150 map runs simulated 3,896 cycles in 15,211 s of CPU, from 3.06 s to 5.81 s per cycle with all eight cores busy. The 7-bit waveforms took 3.3 s to 4.1 s per cycle there, where the PWL source had cost 5.7 s to 6.3 s in the CI run of commit 69bf872. In the CI run of commit 61c3457 on the compact floor plan, the 152 map runs simulated 4,254 cycles in 19,610 s of CPU, 4.6 s per cycle. The floor level adds one cycle to each calibration, about 4% more cycles. Held to two cores, the map runs alone need over two hours, far over the 100 minutes allowed, and the per-cycle cost of the extracted cell is what must come down.

## Known weaknesses

- Each extraction of the whole cell names and splits its nets a little differently, and the chaotic orbit doubles every difference. Two CI runs of the same netlist therefore give different orbits and precision figures, 7.61 and 7.74 bits at tt in the runs of commits fd923c5 and 56c0f38. A figure near its limit can pass in one run and fail in the next.
- Within one run too, a near-periodic orbit can sit at one feature of the map. At ss in the CI run of commit 61c3457, 6 of 32 pairs lay at the tent's peak and took the run to 6.47 bits.
- The cell samples x = 0.06 to 0.08 with the source off, so the tent's values under that floor are out of reach at every corner.
- The sharpened waveform leaves two thirds of the window's loss at the tent's peak, up to 0.02 of full scale at ss.
- The tables predict the top level's x about 5% high at tt, so the top level reached 1.045 where 1.10 was asked.
- The tent precision at 10 MHz and ss misses, as finding M4 of the design review expected.
