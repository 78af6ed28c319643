# Split of the untrimmed spread

Before its own trim, a part reads its temperature with the typical constants of model/design.py, and mismatch sets its error. The stretch row mismatch_untrimmed judges that error on the whole loop (mc_error bench, 30 samples at tt and 27 C on the extracted top). This note splits the same spread by device, so that each device can be sized against its share.

## Bench

`make mismatch-split` runs the mismatch_split bench (benches/mismatch_split.py, configured in split/therm_split.toml) on 100 of the kit's mismatch samples at tt, 1.8 V and 27 C, on the extracted core and comparator. It is not part of CI. In one deck for each sample it reads:

- the ramp current of the core alone, with its output held at mid-ramp (0.25 V);
- the comparator's static threshold: the inp level at which out crosses vdd/2, on the core's bias, found by DC sweeps each finer than the last down to 0.05 mV. On the resized comparator it reads the threshold with swap high and with swap low and takes the mean, as a count over whole pairs of periods does;
- every MOSFET finger's threshold draw (delvto) and every resistor segment's draws (head and body of res_high_po, the whole of res_generic_po), as the kit's mismatch set gives them;
- the same circuit with the kit's mismatch switched off, against which each draw and each figure is taken.

The reading error then follows from the trim's period formula, with the charge time scaled by threshold over ramp current and the loop delay held. The kit's mismatch set moves only each MOSFET's threshold and each resistor segment, so these draws are the whole of the spread that the bench sees; the pnp and the MIM capacitor draw nothing.

benches/split_fit.py maps each extracted finger to its schematic device (by type, gate and unordered drain and source; resistor segments by their place in the series chain), and fits the readings by least squares on:

- each MOSFET's threshold shift, its fingers' draws weighted by their widths;
- the summed draws of like resistor units within one instance (same model and length), since the reading follows the resistor's total and identical units enter it with one coefficient. R's 65 units thus give one head column and one body column, and its res_generic_po segment a third.

Dummies, whose terminals share one net, are left out. Each group's share is the sigma over the samples of the sum of its columns' fitted terms. The shares are not independent in the fit, so they need not add in quadrature to the total.

## Results

Both runs are `signoff sim` runs of the mismatch_split bench with the samples of seeds 1 to 100. The run before the resizing is of the layout at the last commit before it (the drawn top with the plain comparator), with the group table naming that design's devices (xr1 to xr9 and xrg for R, xdiode and xload for the loads); the bench and the fit were otherwise the same. The run after is `make mismatch-split` on the resized and redrawn design.

| Group | Before: devices | Before (C) | After: devices | After (C) | Budget (C) |
|---|---|---|---|---|---|
| Degeneration resistor R | nine res_high_po 0.35/0.51 and one res_generic_po 0.4/7 | 6.19 | 65 res_high_po 2.85/0.51 and one res_generic_po 2/42 | 0.91 | 1.5 |
| Mirror primaries | MP1, MP2, MP5, pfet_01v8_lvt 70/5 | 5.19 | MP1, MP2, MP5, pfet_01v8_lvt 210/15 in ten fingers | 1.70 | 1.8 |
| Comparator loads | xdiode, xload, nfet_01v8_lvt 4/1 | 4.82 | xload_a, xload_b, nfet_01v8_lvt 4/0.5, swapped every period | 0.03 | 0.8 |
| NMOS pair | MN1, MN2, nfet_01v8_lvt 100/8 | 1.26 | MN1, MN2, nfet_01v8_lvt 200/16 | 0.62 | 0.7 |
| Everything else | the comparator's pair, tail and output stage, the cascodes, the start-up and Rb | 0.80 | the same, and the four swap switches | 0.76 | 0.8 |
| Fit total | | 10.33 | | 2.03 | 2.8 |
| Samples' own sigma | | 10.34 | | 2.07 | |

| Figure | Before | After |
|---|---|---|
| Columns of the fit | 48 | 36 |
| Mean of the readings (C) | +2.13 | -0.15 |
| Residual sigma (C) | 0.42 | 0.41 |
| Ramp current, sigma over the samples (uA) | | 0.024 (nominal 3.864) |
| Threshold, sigma over the samples (mV) | | 1.27 (nominal 495.51) |

The largest devices after the resizing are MP1 (1.48 C), R's res_high_po units together (0.83 C), MP2 (0.71 C), MP5 (0.59 C), the comparator's xinn (0.52 C), MN2 (0.49 C), xinp (0.47 C) and MN1 (0.43 C). The loads' share falls from 4.82 to 0.03 C because the mean of the two load states holds no first-order term of their offset. What is left of the comparator is its input pair, in the rest.

The plan's split on the schematic gave 6.1, 5.3, 5.2, 1.3 and 0.8 C (9.8 C in total), which the run before the resizing repeats on the drawn cells within 0.4 C for every group. The whole-loop row agrees with the split after: mc_error reads a sigma of 2.59 C over its 30 samples (clean-clone CI run of commit 9e7f4eb named in the README's Results, extracted top) against the split's 2.07 C over 100. The two use different samples and count the loop's own delay and capacitance, which the split holds.

A sample took 158 s of CPU time on average after the resizing (88 to 254 s) and 55 s before, with six to eight samples and other runs sharing the machine's eight cores. The comparator's two load states double the threshold search, and the netlist is larger. The run of 100 samples after the resizing took 60 minutes on five cores (`-j 5`).
