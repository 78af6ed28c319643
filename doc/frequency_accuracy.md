# Frequency accuracy

The trim, supply, convert and mc_start benches read the oscillator frequency from transient runs of the whole analog loop. Every frequency that feeds a trim or the supply shift must be within 0.05% of the circuit's own value, which is 0.15 C at 27 C.

## Measurement

Each run that feeds a trim starts from the operating point of the core. A separate deck solves therm_core alone at the run's temperature and supply, with iramp held at 0.25 V (mid-ramp), and the loop deck sets pg, pc and ng to that point with `.ic`. The loop deck also holds the ramp at 0.25 V for its own initial solution. The comparator and the reset switch then load the core by their gates only, so the loop starts at the core-only point. The supply is at its DC value from the start.

mc_start needs that point for one mismatch sample. A separate deck cannot give it, because a deck of therm_core alone draws its mismatch in another order. The -40 C, 0 C and 100 C runs of mc_start therefore take the point inside the sample's own run, from the initial solution with the ramp held at mid-ramp. In a scratch run of the first-cut schematic at tt and 27 C, that solution matched the separate deck's pg, pc and ng to all ten printed digits. A fourth run, in a deck of its own at reltol 1e-3, ramps the supply from a discharged circuit and only shows that the sample starts and oscillates, over four whole periods after four more from 16 us. Its frequency is not read, because at ss_cold the loop closes on its final period slowly after the start-up's overshoot: in three samples a window from 12 to 20 us read 6 to 7% above the same sample's run from its operating point (design failures, Mismatch start read while the core settled). mc_start's runs from the operating point settle for one pair of periods and read two: in eight samples the first pair from the operating point was within 15 ppm of the last, and four periods read within 4 ppm of eight (design failures, CI time on the resized design). mc_error takes its one run at 27 C the same way, from the sample's own initial solution with the ramp held at mid-ramp.

| Setting | Value |
|---|---|
| Integration | Gear, reltol = 1e-4, trtol = 1, KLU solver |
| Maximum time step | 1 ns |
| Start | supply at DC, pg, pc and ng at the core-only point, ramp at 0.25 V |
| Settling | 4 periods (2 in mc_start) |
| Window | 8 whole periods (4 pairs), from a rising osc edge to a rising osc edge (4 periods in mc_start) |
| Edge time | linear interpolation at vdd/2 between the simulator's own time points |
| End of run | halt right after the last edge of the window |

The simulator's time points lie a few picoseconds apart on an osc edge, so the interpolation adds no error that matters. The run halts on every osc edge and is resumed, which moved the edge times by less than 0.0002% over a window in a scratch comparison with an uninterrupted run.

The comparator's loads swap at every reset, so its offset lengthens one period and shortens the next. Every window therefore holds whole pairs of periods, and the drift check compares pairs. A bench refuses a window that could give a wrong frequency. The run fails when it has fewer edges than the window needs, when the pairs of periods spread by more than 10% of their median (a double pulse or a missed reset), when the mean period of the window's second half differs from that of its first half by more than 200 ppm, or when the reset pulse spans fewer than two time steps.

## Tolerances and time step

At ngspice's default tolerances (reltol = 1e-3, trtol = 7) the frequency depends on the maximum time step by tenths of a percent, and not smoothly. With reltol = 1e-4 and trtol = 1 it hardly depends on the step at all. The table shows scratch runs of the first-cut schematic at tt and 27 C, each over 20 periods, against a reference at reltol = 1e-5 and a 0.25 ns step (1.791669 MHz).

| Tolerances | Maximum step | f (MHz) | Difference |
|---|---|---|---|
| reltol 1e-3, trtol 7 | 1 ns | 1.799985 | +0.464% |
| reltol 1e-3, trtol 7 | 0.5 ns | 1.798667 | +0.391% |
| reltol 1e-3, trtol 7 | 0.25 ns | 1.793132 | +0.082% |
| reltol 1e-3, trtol 7 | 0.125 ns | 1.792236 | +0.032% |
| reltol 1e-4, trtol 7 | 1 ns | 1.794405 | +0.153% |
| reltol 1e-3, trtol 1 | 1 ns | 1.792927 | +0.070% |
| reltol 1e-4, trtol 1 | 2 ns | 1.791889 | +0.012% |
| reltol 1e-4, trtol 1 | 1 ns | 1.791816 | +0.008% |
| reltol 1e-4, trtol 1 | 0.5 ns | 1.791793 | +0.007% |
| reltol 1e-4, trtol 1 | 0.25 ns | 1.791718 | +0.003% |

At the default tolerances the periods also alternated or wandered by up to 2 ns from one to the next, which is why the trim error against temperature was not a smooth curve.

The step is held at 1 ns although 2 ns read within 0.005% of it at tt and at ff_hot. mc_start, which runs only at ss_cold where the reset pulse is 4.6 ns or longer, uses 1.5 ns: two mismatch samples read within 0.004% of the same samples at 1 ns (trimmed errors 0.8249 and 0.1120 C against 0.8280 and 0.1158 C) and cost 5 to 15% less. A larger step saves less than its ratio, because most time points sit at the osc edges and the reset pulse: a fast conversion at ff_hot took as long at 2 ns as at 1 ns. On the current extracted core, reltol 1e-3 with trtol 1 took 42% less time and read the trim frequencies at ff_hot within 0.025% of reltol 1e-4, but at tt its periods jumped by about 1 ns from one to the next, and the drift check refused the -40 C run (509 ppm). The benches keep reltol 1e-4 for every frequency that they read. Two decks that read no frequency run at reltol 1e-3 with trtol 1: mc_start's supply-ramp run, which only shows that a sample starts and oscillates, and the convert bench's fast conversion, whose figure is a whole count over 128 us, where jumps of about 1 ns from one period to the next average out over its 145 to 373 periods. In scratch runs side by side at tt on the resized top, the conversion at reltol 1e-3 gave the same count (229) and error (0.2202 C) as at reltol 1e-4 and simulated about 1.7 times faster. The reset pulse of the current reset switch is about 5.3 ns at tt, and in an earlier extracted netlist a 5 ns step cut a 7.5 ns pulse short and gave a second pulse in every period. The KLU solver saves 15 to 20% of the time. It can resolve a half-set latch in the initial solution differently from the default solver, which moved one frequency by 0.007% (100 C at tt) through the settling and left the others within 1 ppm.

## Settling

A run from the core-only point settles to the loop's own load within a few periods. In a 40-period scratch run of an earlier extracted netlist at tt and 27 C, the first period was 325 ppm short of the settled one, the fourth 96 ppm and the eighth 17 ppm, and from the ninth on the periods stayed within 10 ppm. When the initial solution left the reset latch half set (it needed gmin stepping then, and osc started between 1.5 V and 1.7 V), the core settled more slowly: in an earlier run the 100 C run started 450 ppm short and was still 60 ppm short in its seventh period, and its window read 0.007% above the same run with the latch resolved the other way. In one mismatch sample at 0 C the half-set latch held the switch on and the ramp empty for the whole run (design failures, Latch left half set by the initial solution). Every run from the operating point now holds the latch cleared for its initial solution, as the model's cycle runs already did. The drift limit of 200 ppm bounds any error of a slow settling near 0.02%.

## Results

`make step-check` runs the trim bench at tt and then reruns its eight temperatures at half the time step, from the same core-only points. The run below is on the flat extraction of the resized and redrawn top, before its loop's logic was resized for the supply shift, and it was not run again after that. It was run before the runs from the operating point held the reset latch cleared. The trim bench of the clean-clone CI run of commit 9e7f4eb reads the same eight frequencies at 1 ns within 59 ppm of this table (1.787632 against 1.787738 MHz at 27 C, the largest difference). The error columns are the reading after the two-point trim at 0 C and 100 C, each column trimmed with its own frequencies.

| T (C) | f at 1 ns (MHz) | f at 0.5 ns (MHz) | Difference (%) | Difference (C) | Error at 1 ns (C) | Error at 0.5 ns (C) |
|---|---|---|---|---|---|---|
| -40 | 1.414914 | 1.414878 | -0.0025 | -0.0063 | 0.0605 | 0.0591 |
| -20 | 1.528358 | 1.528304 | -0.0035 | -0.0095 | 0.0226 | 0.0201 |
| 0 | 1.640048 | 1.639996 | -0.0032 | -0.0094 | 0 | 0 |
| 27 | 1.787738 | 1.787659 | -0.0044 | -0.0147 | -0.0248 | -0.0264 |
| 50 | 1.910432 | 1.910342 | -0.0047 | -0.0170 | -0.0663 | -0.0667 |
| 75 | 2.040727 | 2.040622 | -0.0051 | -0.0203 | -0.0635 | -0.0629 |
| 100 | 2.167694 | 2.167565 | -0.0060 | -0.0257 | 0 | 0 |
| 125 | 2.291443 | 2.291298 | -0.0063 | -0.0292 | 0.1833 | 0.1847 |

The difference in C is the frequency difference over the local slope df/dT. Every trim frequency holds to 0.0063% (0.029 C), within the 0.05% (0.15 C) rule. The drawn top before the resizing gave 0.0066% (0.031 C), and the extracted core with the schematic comparator and reset switch 0.0069% (0.033 C). On an earlier extracted netlist the former trim bench, at the default tolerances, read 0.02 C at 75 C between -0.89 C at 50 C and 0 at 100 C. A rerun of an earlier trim run at half the step and at reltol = 1e-5 differed by at most 0.0045% (0.019 C) at any temperature, and at ff_hot the trim temperatures at 2 ns and at 1 ns differed by at most 0.0021% (0.011 C).

## Cost

Each of these benches prints its CPU time, the simulator included, as `cpu_s`. The figures below come from the clean-clone CI run of commit adaad29 that the README's Results name, on the flat extraction of the resized and redrawn top with its faster loop logic, with eight or more simulations running at once. Each of them then runs about 1.7 times slower than alone: one mc_start sample of the run before took 106 s for its supply-ramp run and 178 s for its three runs from the operating point alone, against 467 to 516 s in CI.

| Bench | Runs | CPU time (s) |
|---|---|---|
| trim | core-only points, 8 loop runs | 812 at tt, 896 at ss_cold, 769 at ff_hot |
| supply | core-only points, 4 loop runs | 431, 466 and 355 |
| convert | core-only points, 2 loop runs, one fast conversion of 128 us at reltol 1e-3 | 1780, 1662 and 2035 |
| mc_start, each sample | a supply-ramp run at reltol 1e-3 and a 2 ns step that stops four whole periods after four more from 16 us, 3 loop runs of 4 periods after 2 at a 1.5 ns step | 207 to 279 |
| mc_error, each sample | one loop run of 4 periods after 2 from the sample's initial solution | 48 to 66 |

The extracted top's devices set the cost: every finger, dummy and resistor segment is one device that each time point evaluates, and the top has 354 MOSFETs, 76 resistors and 540 wiring capacitors against 299, 14 and 293 before the resizing. The fast conversion takes most of the convert bench. In mc_start the supply-ramp run takes about a third.

## Running the check

Run `make step-check` from the project's root. It runs the trim bench at tt into build/step_check, reruns it at half the step, and fails when any temperature moves by more than 0.05% or 0.15 C. It is not part of CI. To compare with tighter tolerances as well, run `python3 benches/step_check.py build/step_check/spec/trim/tt --reltol 1e-5` afterwards.
