# labrum-therm datasheet

labrum-therm measures the die temperature of a power-management chip on SKY130 (sky130A). A PTAT current from a ΔVBE core charges a 3.7 pF MIM capacitor in a relaxation oscillator, so the oscillator frequency rises with temperature, from 1.41 MHz at -40 C to 2.28 MHz at 125 C at typical process (trim bench, extracted top). The conversion control counts the oscillator pulses in a window of 128 cycles (fast mode, for thermal-shutdown polling) or 1024 cycles (fine mode, for telemetry) of a 1 MHz reference clock. You trim each part once from its codes at 0 C and 100 C, and then read the temperature from any code with the formula in the Trim section.

The IP runs from 1.7 V to 1.95 V over a die temperature of -40 C to 125 C. The analog part draws about 54 uW at 1.8 V.

## Ports

The analog top (`therm_analog`) and the conversion control (`therm_ctrl`) are separate blocks. You connect osc of the analog top to osc of the conversion control.

| Block | Port | Direction | Description |
|---|---|---|---|
| therm_analog | vdd | supply | 1.7 V to 1.95 V |
| therm_analog | vss | supply | ground |
| therm_analog | vref | in | comparator reference, 0.5 V (every bench drives it through 10 kOhm) |
| therm_analog | osc | out | oscillator output, one high pulse of about 4 to 7.5 ns each period |
| therm_ctrl | clk_ref | in | 1 MHz reference clock |
| therm_ctrl | rst_n | in | asynchronous reset, active low, released synchronously in each clock domain |
| therm_ctrl | osc | in | oscillator pulses from therm_analog |
| therm_ctrl | start | in | starts a host conversion while busy is low |
| therm_ctrl | fine | in | 1 selects 1024 cycles, 0 selects 128, sampled with start |
| therm_ctrl | watch | in | 1 runs fast conversions back to back for thermal shutdown while no host conversion runs |
| therm_ctrl | trip[9:0] | in | fast-mode code at which hot sets |
| therm_ctrl | hyst[5:0] | in | hysteresis in fast-mode codes, hot clears below trip - hyst |
| therm_ctrl | count[12:0] | out | oscillator pulses counted in the window of the last host conversion, held until the next one |
| therm_ctrl | done | out | one-cycle pulse when count is valid |
| therm_ctrl | busy | out | high from start to done |
| therm_ctrl | error | out | high with done when the oscillator did not answer, held until the next start |
| therm_ctrl | hot | out | thermal-shutdown flag |

vref must be a fixed 0.5 V, independent of vdd and temperature. The period is nearly proportional to vref, and a vref that moves with the supply or bends with temperature moves the reading with it. vref must be present whenever vdd is up, and it may rise together with vdd. If vref is absent after vdd is up, or falls to ground while the loop runs, the loop stops with the ramp at vdd and stays stopped until vdd is cycled with vref present. Conversions then end in error and hot sets.

Inside the analog top, the reset switch's toggle drives swap and swap_b to the comparator, which exchange its two NMOS loads at the start of every reset pulse (Untrimmed accuracy). They are not ports of therm_analog.

All outputs of therm_ctrl change on the rising edge of clk_ref. start, fine, watch, trip and hyst must come from logic clocked by clk_ref.

## Conversion

You assert start for one clk_ref cycle while busy is low, with fine set to the mode you want. busy rises on the next clk_ref edge. The window opens once the oscillator domain has answered the previous conversion, and stays open for exactly 128 or 1024 clk_ref cycles. The first oscillator edge that sees the window open clears the counter and counts itself. After the window closes and the oscillator domain has acknowledged it, count is loaded, done pulses for one cycle and busy falls. A start while busy is ignored. If a watch conversion is running when you assert start, busy still rises on the next edge, and your conversion begins as soon as the watch conversion ends, which adds up to one watch conversion, 137 cycles, to the times below.

| Mode | Window | Start to done | Count at 27 C (tt) | Count range over -40 C to 125 C and corners |
|---|---|---|---|---|
| fast (fine = 0) | 128 us | 135 to 138 clk_ref cycles | 228 | 145 to 372 |
| fine (fine = 1) | 1024 us | 1030 to 1033 clk_ref cycles | 1821 | 1156 to 2979 |

The start-to-done times come from the logic testbench with oscillators of 0.7 MHz to 4 MHz in many phases. The counts come from the model (model bench of the same clean-clone run as the electrical characteristics) and can read one higher or lower by the phase of the oscillator.

If the oscillator does not acknowledge the window's opening or closing within 16 clk_ref cycles, the conversion ends early with done, error high and count 0, about 20 cycles after start for a stopped oscillator. A stopped or late oscillator therefore never reads as a cold die. The counter saturates at 8191.

Until the oscillator has first answered after reset, the control allows 64 cycles instead of 16, because the oscillator can take up to 50 us to start after the supply ramp. A window whose opening was acknowledged after more than 16 cycles is closed and opened again, so its count still covers the whole window and the conversion takes that much longer. An oscillator that never starts gives error about 68 cycles after the first start.

## Thermal shutdown

With watch high, therm_ctrl runs fast conversions back to back on its own, one every 134 to 137 clk_ref cycles, and compares each count with trip. hot sets when a count reaches trip and clears when a count falls below trip - hyst, so the power-management chip can act on hot with no host in the loop. Watch conversions change hot and nothing else. count, done, busy and error keep the values of the last host conversion, so a code that you have not read yet is never overwritten. Host conversions update hot too, and a fine conversion compares its count with 8·trip and 8·(trip - hyst), so hot keeps working while you read telemetry.

| Port | Direction | Description |
|---|---|---|
| watch | in | 1 runs fast conversions back to back while no host conversion runs |
| trip[9:0] | in | fast-mode code at which hot sets |
| hyst[5:0] | in | hysteresis in fast-mode codes |
| hot | out | 1 from a conversion with count ≥ trip until one with count < trip - hyst |

The control takes trip and hyst at the start of each conversion, so a change applies from the next conversion on. A watch conversion that is running when watch falls runs to its end.

### Computing trip and hyst

trip is the fast-mode code at the trip temperature, N = round(128 us / P(T)), with P(T) = A·ρ(T)/T_K + B from the part's own A and B (Trim). hyst is trip minus the code at the release temperature. `python3 -m model.trim` computes both from the part's trim codes. For the part of the Trim section's example, with a trip at 110 C and a release at 100 C:

```
python3 -m model.trim --alpha 2.7011e-4 --beta 5.4654e-7 --code0 1679 --code100 2220 --window 1024e-6 --trip 110 --release 100
```

| Step | Value |
|---|---|
| P(110 C) | 450.926 ns |
| 128 us / P(110 C) | 283.86 |
| trip | 284 |
| P(100 C) | 461.261 ns |
| 128 us / P(100 C) | 277.50, rounded to 278 |
| hyst = 284 - 278 | 6 |

hot then sets at a fast count of 284 or more and clears at a count of 277 or less. The command refuses a temperature outside -40 C to 125 C, a trip code outside 1 to 1023 and a hysteresis outside 0 to 63.

### Trip-point accuracy

A fast count can read one above or below f·128 us, and trip is a rounded code, so hot sets between 1.5 counts below and 0.5 counts above the trip temperature's own code. The model bench gives the trip point at 110 C for a part trimmed from its own 0 C and 100 C frequencies (model, from the model bench of the sign-off run named in Electrical characteristics):

| Corner | trip | Trim error at 110 C (C) | hot sets between (C) | Trip-point error (C) |
|---|---|---|---|---|
| tt | 282 | 0.05 | 108.1 and 109.7 | 1.88 |
| ss_cold | 226 | 0.10 | 107.6 and 109.5 | 2.45 |
| ff_hot | 360 | 0.12 | 108.3 and 109.6 | 1.68 |

On transistors, the convert bench programs trip at the code that its own corner's trim predicts at the bench temperature and reads hot one clk_ref cycle after done. hot equals count ≥ trip at tt, ss_cold and ff_hot (hot_matches, extracted top).

### Response time

hot follows a step in die temperature within two fast conversions, at most 274 us. When a host conversion is waiting, the comparison after the running watch conversion comes from the host conversion, so a fine one can delay hot by up to 1.2 ms.

### Errors, reset and power-up

A conversion that ends in error sets hot, because a stopped sensor must never hide a hot die. hot then stays set until a good conversion reads below trip - hyst. Reset clears hot. Because of the 64-cycle allowance after reset (Conversion), an oscillator that starts within the 50 us of the start-up specification never raises hot at power-up. An oscillator that never starts raises hot 70 us after reset.

| Setting | Effect |
|---|---|
| hyst ≥ trip | the release level is 0, so hot stays set once it has set, until reset |
| hyst = 0 | hot clears at the first count below trip |
| trip = 0 | hot sets on every conversion |
| trip above 512 | the oscillator's 4 MHz top (512 fast counts) never reaches it, so only an error sets hot |

The start-to-done, conversion-interval and power-up times come from the logic testbench, with oscillators of 0.7 MHz to 4 MHz.

## Electrical characteristics

Every figure below comes from the clean-clone run of `.ci/run` that the README's Results name (`signoff run` on signoff/therm.toml, signoff/therm_core.toml, signoff/therm_analog.toml and signoff/therm_supply.toml). therm_core, the comparator, the reset switch and the analog top were each extracted from their layouts with their capacitance, and the whole loop ran on the flat extraction of the drawn top. The View column says where each figure comes from. The corners are tt (1.8 V, 27 C), ss_cold (slow process and passives, 1.7 V, -40 C) and ff_hot (fast process and passives, 1.95 V, 125 C). A bench that sweeps temperature or supply does so at the corner's process and passives. The figures hold at typical, slow and fast process. At skewed process the trimmed error exceeds 2 C: cold at 1.7 V with slow NMOS and fast PMOS, and hot at 1.95 V with fast NMOS and slow PMOS.

| Parameter | Condition | tt | ss_cold | ff_hot | Limit | View |
|---|---|---|---|---|---|---|
| Oscillator frequency (MHz) | at the corner's supply and temperature | 1.789 | 1.138 | 2.925 | 0.7 to 4 (1.5 to 2.1 at tt) | extracted top |
| Frequency at 27 C (MHz) | corner's supply | 1.779 | 1.426 | 2.276 | | extracted top |
| Slope at 27 C (kHz/C) | corner's supply | 5.35 | 4.28 | 6.79 | | model |
| Resolution, fine mode (C/LSB) | 27 C | 0.183 | 0.228 | 0.144 | at most 0.25 | model |
| Resolution, fast mode (C/LSB) | 27 C | 1.46 | 1.83 | 1.15 | at most 2 | model |
| Error after trim (C) | -40 C to 125 C, trimmed at 0 C and 100 C | 0.37 | 0.29 | 0.44 | at most 2 | extracted top |
| Error after trim, fine codes (C) | as above, worst quantisation and 3 sigma of the jitter estimate | 0.75 | 0.67 | 0.63 | at most 1 (stretch) | model |
| Fast conversion error (C) | trimmed at the corner's own 0 C and 100 C frequencies, counter in d_cosim | 0.27 | 0.60 | 1.22 | at most 4 | extracted top |
| Supply shift of the reading (C) | 1.7 V to 1.95 V, 27 C, before trim | 1.00 | 1.18 | 0.92 | at most 1.5 | extracted top |
| Model frequency against the loop (%) | 27 C | 0.030 | 0.033 | 0.027 | at most 1 | model and extracted top |
| Comparator jitter (ps RMS) | one ramp crossing, 27 C | 258 | 294 | 222 | | model, estimate |
| Count noise, fine mode (LSB RMS) | 27 C | 0.020 | 0.016 | 0.025 | | model, estimate |
| Loop delay (% of the period) | comparator delay and reset pulse, 27 C | 3.58 | 3.41 | 3.87 | | extracted top |
| Analog power (uW) | 1.8 V, 27 C, converting | 54.3 | | | at most 65 | extracted top |
| Start-up settling (us) | core current within 5% after a 10 us supply ramp, worst of 1.7 V, 1.95 V, -40 C and 125 C | 13.83 | 15.34 | 12.46 | at most 50 | extracted core |
| Core loop gain (dB) | largest magnitude, 1 Hz to 1 GHz | -4.86 | -4.74 | -4.96 | at most -3 | extracted core, comparator and reset switch |
| Error after each part's own trim (C) | 40 mismatch samples, -40 C, 1.7 V | | 0.42 | | at most 2 | extracted top |
| Untrimmed error, 3 sigma (C) | 30 mismatch samples, 27 C, typical constants | -8.26 to 8.79 | | | within ±10 (stretch) | extracted top |

At slow transistors the supply moves the reading most with fast passives, whose shorter period weighs the loop's delays more. From 1.7 V to 1.95 V at 27 C it shifts the reading by 1.36 C with fast passives and 1.25 C with typical passives (supply bench on signoff/therm_supply.toml in the same run, extracted top), against the same 1.5 C.

Every one of 40 mismatch samples at ss_cold and -40 C starts and oscillates from a supply ramp. The jitter and count noise are estimates: ngspice has no periodic noise analysis and its devices make no noise in a transient run, so the model takes the comparator's noise from a `.noise` run at its threshold (the stage output's RMS noise from 1 kHz to 10 GHz over its gain, divided by the ramp slope) and treats the crossings of successive periods as independent.

The conversion control was placed and routed with the PDK's stock OpenROAD flow on sky130hd (685 cells). With a 1 MHz clk_ref, a 4 MHz osc and a 5% derate, the worst setup slack is 243.3 ns and the worst hold slack 0.148 ns over the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, with no routing violation. The flow's own LVS target does not run as installed and was not used.

## Trim

The oscillator period follows

P = A·ρ(T)/T_K + B, with ρ(T) = 1 + α(T - 30) + β(T - 30)²,

where T is in C, T_K = T + 273.15, and ρ is the temperature coefficient of the core's resistor, α = 2.7011e-4 /K and β = 5.4654e-7 /K². A holds the resistor, the ramp capacitance and vref of each part, and B holds the loop delay. You find both from two codes, and α and β are the same for every part.

1. Read a fine-mode code N0 at 0 C and N100 at 100 C.
2. Compute the periods P0 = t_gate/N0 and P100 = t_gate/N100, with t_gate = 1024 us in fine mode and 128 us in fast mode.
3. Solve A = (P0 - P100)/(g0 - g100) and B = P0 - A·g0, where g0 = ρ(0)/273.15 and g100 = ρ(100)/373.15.
4. For a code N, compute P = t_gate/N and solve A·β·u² + (A·α - (P - B))·u + A - (P - B)·303.15 = 0 for u = T - 30. The root between -60 C and 160 C is the temperature.

You store A and B for each part. model/trim.py holds this computation, and `python3 -m model.trim` runs it from the command line.

For example, a part at tt reads N0 = 1679 and N100 = 2220 in fine mode.

| Step | Value |
|---|---|
| ρ(0), ρ(100) | 0.992389, 1.021586 |
| g0, g100 | 3.633127e-3, 2.737735e-3 /K |
| P0, P100 | 609.887 ns, 461.261 ns |
| A, B | 1.65989e-4 s·K, 6.826 ns |
| A code N = 1831 gives P | 559.257 ns |
| Quadratic in u | 9.0720e-11·u² - 5.0760e-7·u - 1.4800e-6 = 0 |
| Roots | u = -2.91 and u = 5598 |
| Temperature | 30 - 2.91 = 27.09 C |

The command `python3 -m model.trim --alpha 2.7011e-4 --beta 5.4654e-7 --code0 1679 --code100 2220 --code 1831 --window 1024e-6` prints the same reading. The gain-and-offset trim takes out the resistor's spread and any constant loop delay exactly. What it leaves is the curvature of the core's current and of the loop delay, which reaches its largest error at -40 C or 125 C (see the curves below). A linear trim on the count, instead of the period, would leave about 5 C at -40 C.

A fast-mode code carries up to one LSB of quantisation (1.2 C to 1.8 C), so take both trim codes in fine mode. You can then read in either mode with the same A and B.

The specification asks for a degeneration resistor of res_high_po and res_generic_po in series whose first-order temperature coefficients cancel near 27 C. In this kit's ngspice models both have a positive first-order coefficient, +514 ppm/K for res_high_po and +892 ppm/K for res_generic_po, so no series mix of the two cancels. R is built for a low slope instead. Its 65 short res_high_po segments, 2.85 um wide, hold 57% of R in their heads, which have no temperature coefficient, and the whole resistor, with its res_generic_po segment, has α = 2.70e-4 /K. This is a departure from the specification. The trim takes ρ(T) as a known curve, with the same α and β for every part.

## Curves

Each plot is drawn by doc/plots.py from the trim and model benches of the sign-off run named above.

The frequency against temperature at each corner, from the trim bench (points, extracted top) and the model (lines):

![Frequency against temperature](frequency.png)

The error after the two-point trim at each corner, from the trim bench (points, extracted top), the model from frequencies (lines) and the model from fine-mode codes with their worst quantisation (dotted):

![Error after trim](trim_error.png)

The code in both modes at each corner (model):

![Codes](codes.png)

## Error and noise model

The model (model/error.py) computes the period as P = C·vref/I_leg(T) + t_d(T), with I_leg = m(T)·(VT·ln 8 + V_os)/R(T). The model bench (benches/model.py) takes each parameter from block runs at the corner. The core alone is solved at each temperature with its output held at mid-ramp, which gives the out-leg current I_leg and the drop across Rb, and copies of R and Rb give their resistances, so the core current, its offset V_os and the out-leg ratio m follow. The ramp node's capacitance C is measured as charge, I_leg·t/vref, on the real ramp, together with the comparator delay and the reset pulse. The analog top runs through three cycles from an empty ramp, and the last two are measured, because after each reset the comparator's tail takes some charge back from the ramp, which a first cycle from DC does not see, and because the comparator's loads swap between the two (Untrimmed accuracy), so that only a pair of cycles holds the mean threshold. The model then interpolates each parameter between the eight temperatures with a cubic spline, and adds the count quantisation and the jitter estimate. It fits nothing to the whole loop. A separate whole-loop run at 27 C, 8 periods after 4 settling periods, checks its frequency. Every frequency that a bench or the model measures is taken over whole pairs of periods.

## Untrimmed accuracy

Before its own trim, a part reads its temperature with the typical constants A = 1.657234e-4 s·K and B = 10.170 ns (model/design.py, fitted at tt on the extracted top), and mismatch then sets the error. Over 30 mismatch samples at tt and 27 C the untrimmed reading is -8.26 to +8.79 C (mean +0.27 C, sigma 2.84 C) (mean ± 3 sigma, mc_error bench, extracted top), against ±10 C. Use it only where a part has not been trimmed; the two-point trim removes it.

The spread was split by device on 100 of the kit's mismatch samples of the extracted core and comparator (`make mismatch-split`, doc/mismatch_split.md), and each group was sized against its budget:

| Group | Devices | Sigma before the resizing (C) | Sigma now (C) | Budget (C) |
|---|---|---|---|---|
| Degeneration resistor R | 65 res_high_po 2.85/0.51 and one res_generic_po 2/42 | 6.19 | 0.91 | 1.5 |
| Mirror primaries | MP1, MP2, MP5, pfet_01v8_lvt 210/15 | 5.19 | 1.70 | 1.8 |
| Comparator loads | xload_a, xload_b, nfet_01v8_lvt 4/0.5, swapped every period | 4.82 | 0.03 | 0.8 |
| NMOS pair | MN1, MN2, nfet_01v8_lvt 200/16 | 1.26 | 0.62 | 0.7 |
| Everything else | | 0.80 | 0.76 | 0.8 |
| Total of the fit | | 10.33 | 2.03 | 2.8 |

The comparator's two NMOS loads set its threshold through their offset. Four small lvt switches connect each load's drain either to the diode node or to the stage output, and a toggle in the reset switch flips them at the start of every reset pulse, while the ramp is held empty. The threshold is then vref plus the offset in one period and vref minus it in the next, so a count over whole pairs of periods holds the mean, and the fast window holds at least 70 pairs and the fine window at least 580. In a part whose loads are offset, the period therefore alternates from one period to the next, and a count over whole pairs does not see it.

## Layout

The analog top is drawn in 222.0 x 473.5 um by layout/therm_analog.py. It places therm_core, the comparator and the reset switch as cells of their own, and draws C_ramp and every wire between them. therm_core fills the lower part. Above it run the supply tracks and the pg, pc and vref tracks, and above those sits C_ramp, with the comparator to its right and the reset switch on top of it. The core's out leg rises through the track channel onto C_ramp's top plate, and the comparator's input and the reset switch's drain drop onto the same plate within a few um, so that the ramp wire is short and crosses no switching net. trip runs from the comparator's output to the reset switch, and swap and swap_b from the reset switch's toggle to the comparator's load switches, clear of the ramp and of osc. vdd, vss, vref and osc are pins on the cell's left edge.

| Cell | Size (um) | Script | Matching |
|---|---|---|---|
| therm_analog | 222.0 x 473.5 | layout/therm_analog.py | C_ramp, 43 x 43 um MIM, top plate on the ramp and bottom plate on vss |
| therm_core | 220.8 x 356.4 | layout/therm_core.py | pnp units in a 3 x 3 common centroid with Q1 in the centre; R's 65 res_high_po units in chain order along rows with a dummy at each end of every row, its res_generic_po segment above them, and Rb beside them with a dummy each side; each PMOS mirror array (MP1, MP2 and MP5 in ten fingers of 21 um each) and each NMOS pair in a common-centroid order with dummies, MN1 and MN2 in isolated p-wells of their own in deep n-well |
| comparator | 48.3 x 60.6 | layout/comparator.py | input pair as four 10 um fingers in the order xinp, xinn, xinn, xinp with a dummy at each end, in an n-well of its own on the tail; each load in two 2 um fingers with a dummy on its outer side and the four swap switches between the loads, so that the two halves that swap are mirror images about the stage strip; every row in its own tap ring and the cell closed by a ring at vss |
| reset_switch | 29.1 x 62.9 | layout/reset_switch.py | switch in two halves on either side of its charge-compensating dummy, in a ring of its own; the 1 x 1 um timer capacitor and the load toggle inside the cell |

R and Rb are no longer interleaved as they were before the resizing: R's units are now 2.85 um wide and Rb's 0.35 um, so they share no unit, and Rb only sets the cascodes' bias, which the PTAT current does not follow.

Each cell passes the kit's KLayout DRC deck and Magic's full rules with no error and matches its schematic in LVS, and each is extracted with its capacitance for every bench that uses it (the README's Results name the run). The pictures are generated by layout/render.py (`make layout-png`) from the GDS that `make layout` writes.

The extraction counts about 157 fF between met4 and met3 inside C_ramp, although the capacitor's top plate lies between the two metals and the device model already holds the capacitance between the plates. The simulated loop therefore runs about 4% slower than the drawn circuit would, 1.789 MHz at tt (extracted top, the run of Electrical characteristics) against 1.855 MHz with those 157 fF taken off a copy of the extraction (scratch ngspice run of the osc deck of the same design on the edited copy). The gain-and-offset trim takes out any constant ramp capacitance, and the resolution rows are judged on the slower loop.

![Analog top layout](therm_analog_layout.png)

![therm_core layout](therm_core_layout.png)

## Open items

Both stretch rows are met on the extracted top: the untrimmed error over mismatch (Untrimmed accuracy) and the fine-mode error after trim. Three budgets of the design plan are not reached, although the rows they serve are met: the core mirror's operating window, the core current's share of the supply shift and the loop delay. signoff/pending lists each with its figures, and the extraction's count inside C_ramp.
