# Design failures

Each entry is a failure met while the circuit, its benches or its measurements were built, with its cause and the fix that is now in the sources. Where a later change replaced a fix, the entry ends with what replaced it and where.

## Kit parameters shadowed by deck parameters

A scratch deck with top-level `.param wc=... lc=...` stopped with "Undefined parameter swx_nrds". The kit's subcircuits use names such as `wc`, `lc`, `w`, `l` and `nf` for their own parameters, and a global parameter of the same name breaks their evaluation. Deck parameters now carry prefixed names (`vsupply`, `core_current`). The comparator_delay bench has since dropped `core_current` and takes its current from a copy of the degeneration resistor, and the parameters in use (`vsupply`, `ramped`, `ramp_start`, `pg_start`) follow the same rule.

## Q8 built with `mult=8`

The first core used one `sky130_fd_pr__pnp_05v5_W3p40L3p40` instance with `mult=8` for Q8. The kit's subcircuit accepts `mult` but its bipolar line does not use it, so Q8 was one unit. ΔVBE fell to 2 mV and the core ran at 0.3 uA instead of 4 uA. Q8 is now eight instances, which also gives each unit its own mismatch draw.

## MN1 in triode

With MN1 at W/L = 200/4 and the cascode MN3 at 200/0.5, MN1 had only 25 mV across it at tt. Short nfet_01v8_lvt devices have a higher threshold in this kit, so a short wide cascode does not drop VGS as far as its W/L suggests. MN1 and MN2 are now 100/8 (800 um²) and MN3 and MN4 are 400/1, which gives MN1 about 90 mV at tt. MN3 and MN4 were later resized to 800/2 with the resized mirror (Core mirror out of its operating window, attempt 2), where L = 2 um gives a lower threshold than 1 um and less DIBL from pc. MN1 and MN2 are still 100/8.

## Start-up released during the supply ramp

The first start-up sensed ng with an inverter. It switched off when ng passed 0.5 V, which happened while vdd was still near 0.9 V. The core then sat at about 60 nA and took 150 us to reach its current, because ng carries about 20 pF of gate capacitance.

The second start-up compared a one-tenth copy of the mirror current with a weak pull-up. Pulling pg down raised that copy at once, so the start-up let go before ng had charged. In the whole loop at ss_cold, where pg and pc also drive the comparator tail, it pulsed every 6 us and the oscillator first ran 16 us after the supply ramp.

The start-up now senses a one-eighth replica of the MN1 branch (MS2 on ng with its own pnp). ng integrates the forced current, so the start-up lets go only when the loop holds a real current. Its pull-down returns to that pnp's emitter, so it is fully off once the core runs. The oscillator now runs 7 us after the ramp at ss_cold, and the start-up's leakage into pg is 1.7 pA at ff and 125 C. With the larger mirror gates of the resized core the loop no longer started in time at ss_cold, and MS3 was then made 2/0.5 with its body on es (Start-up slow at ss and -40 C). The replica sensing and the pull-down's return to es are unchanged.

## Core loop read through an unloaded break

The first core_loop bench broke the loop with a 1 TH inductor and a 1 TF capacitor at the gates of MN2 and MN4. The ng node then lost the gate capacitance of MN2 and MN4, and capacitive feedthrough read -1.4 dB at 630 MHz, which failed the -3 dB row although the DC loop gain is -5.8 dB. The bench now injects a voltage and then a current at the break and combines them, so that both sides keep their real loads. The bench reads -5.8 dB at tt with the peak at DC.

## Reset latch resolving back to set

The timer that clears the reset latch was discharged directly from the latch output. The clear pulse therefore ended while q was half way down, and the latch settled back to the set state with trip low, which gave a second osc pulse 50 ns later. The timer reset is now taken from a copy of the latch output delayed by two slow inverters, so the clear input stays high until the latch has settled. The timer reset later became three NMOS in series, driven by the inverse of q, its delayed copy and the inverse of trip (Loop delay, attempt 1, in analog/reset_switch.spice). The timer is still emptied only after the delayed copy shows the latch cleared, and it is now released as soon as q rises and emptied only once trip is low.

## Trapezoidal ringing on the latch

With the trapezoidal rule and 1 ns steps, the latch nodes rang from step to step and the latch flipped with no trip, about once in 20 periods at -40 C. Every whole-loop bench now runs with Gear integration.

## Frequency from an irregular pulse train

A double pulse added one edge to a 15 us window, and the frequency read 1.72 MHz where the periods gave 1.60 MHz. The trim error at 27 C then read 25 C. The frequency is now refused when the period spread exceeds 10%.

## Time step bias

With a 2 ns step limit the loop frequency read up to 0.4% high, and the error moved from one temperature to the next. At 1 ns with Gear integration the first cut read 0.3% above a 0.25 ns run, which was taken for a gain that the trim removes. It was not a pure gain: at ngspice's default tolerances the periods wandered by up to 2 ns from one period to the next, and the trim error against temperature was not a smooth curve. The runs that feed a trim or the supply shift now use reltol 1e-4 and trtol 1, start from the core-only point and read 8 whole periods, and agree with a run at half the step within 0.007% (Frequency accuracy, Results). The osc deck, which the osc, power and mc_error benches share, still runs at the default tolerances, so their frequencies can read a few tenths of a percent high. The mc_error bench has since moved to a loop run from the sample's own operating point at the tighter tolerances (benches/mc_error.py), so the osc deck now serves only the osc and power benches.

## Comparator output threshold against supply

A CMOS inverter after the five-transistor stage moved its threshold by about 50 mV from 1.7 V to 1.95 V, which moved the comparator delay by 1.3 to 3 ns. The output stage is now an NMOS with a pull-up current copied from pg, whose threshold moves by a few millivolts.

## Comparator resting level at ff and hot

With the input pair's n-well on the tail, the stage output rested at 0.82 V at ff and 125 C, too close to the output threshold, and the loop ran at a wrong period. The pair's n-well is now on vdd, and the body effect lifts the resting level to about 1 V. This fix was later replaced in analog/comparator.spice. The pair's n-well went back to the tail, because on vdd its body term moved f by 0.36% from 1.7 V to 1.95 V (Ramp capacitance against the supply), and the stage output moved to the reference side, where it rests low while the ramp is below vref (Loop delay, attempt 1). The resting level therefore no longer has to stay clear of the output threshold.

## Ramp capacitance

The comparator's input pair adds about 0.6 pF to the ramp node, and the loop ran at 1.60 MHz at tt with a 46 x 46 um C_ramp. C_ramp is now 43 x 43 um, and the loop runs at 1.80 MHz.

## Bench faults

The supply bench lost its first reading, because ngspice's `reset` opens a new plot and a vector from the earlier one is gone. Each reading is now printed right after its own analysis.

The convert bench took its own figure line `conversion_error = 0` for an ngspice error message. ngspice failures are now matched by their own words (a line starting with "Error", "fatal", "Timestep too small"), and a test holds figure lines apart from them.

Stretch rows listed as NAME:spec:ROW in signoff/pending were refused by the sign-off run, because nothing fails under a stretch row. They are listed under the project's own keys instead.

## Ramp capacitance against the supply

With the resized out leg, the 896/4 cascode's drain junction put about 0.34 pF on the ramp against the n-well at vdd, and it shrank as vdd rose, so the charge capacitance fell 0.21% from 1.7 V to 1.95 V at tt and the supply bench read 1.81 C on the extracted core. A small regular-VT cascode (MP7, 4/0.5, gate on vss) now sits between MP6 and the ramp and holds MP6's drain about 1 V above ground. The comparator pair's n-well moved from vdd to the tail for the same reason (its body term moved f by 0.36% over the supply), and the pair became 20/5, which loads the ramp with 131 to 367 fF in a nearly linear way. A dummy switch on the ramp takes back the reset switch's channel charge, which had left the ramp 2 mV below ground.

## Loop delay

The first cut's trim offset B was 44 ns at tt, 8% of the period, against the plan's 3%.

Attempt 1 (comparator_delay bench at each corner, schematic): the comparator's first stage got a 4I tail from a 112/2 primary on pg (224 um² of gate instead of four copies of the core unit), its stage output moved to the vref side, where it rests low, and the timer reset now lets go as soon as q rises and re-arms only when trip is low (it had given a second pulse 5 ns after every pulse at tt). The bench read 12.0 ns of delay and a 4.0 ns pulse at tt, about 3.0% of the loop period, and 2.7% and 2.6% at ss_cold and ff_hot. The NMOS load later went from 2/1 to 4/1 for the trim error above 100 C, which put the delay at 3.09%, 2.76% and 3.12% on that bench, and the model bench, which measures on the real ramp, read 3.30%, 3.20% and 3.50% at 27 C.

Attempt 2 (scratch `signoff sim` runs of the model bench at every corner, extracted core): the timer capacitor went from 1.5 x 1.5 um to 1.2 x 1.2 um. The pulse fell by 0.4 ns at tt and the loop delay to 3.23%, 3.12% and 3.44%, while the trimmed error rose from 0.72 to 0.85 C at tt and from 0.30 to 0.44 C at ss_cold (model). The pulse still held 25 Ron·C at ss, -40 C and 1.7 V. Not kept.

Attempt 3 (same runs): xsink at 4/0.5 instead of 2/0.5, for a lower output threshold. Its doubled gate on the stage output added 0.8 ns at tt, and the loop delay rose to 3.45%, 3.34% and 3.67%. Not kept.

Attempt 4 (same runs, then the whole sign-off on a clean clone): a 5I tail, with the primary and its cascode at 140 um wide. The comparator delay fell by 2.0 ns at tt and the loop delay to 2.93%, 2.87% and 3.08% at 27 C (model bench), and the trimmed error to 0.55, 0.17 and 1.45 C at tt, ss_cold and ff_hot (0.72, 0.31 and 1.45 C with 4I), for 56.1 uW of analog power. The supply bench of that run showed the price: the ramp node's charge capacitance moved by -0.053%, -0.020% and -0.073% from 1.7 V to 1.95 V against the plan's 0.05% (-0.049%, -0.024% and -0.037% with 4I), and the supply shift at ff_hot rose from 1.24 to 1.37 C. The larger tail current moves the input pair's charge on the ramp with the supply. The 4I tail was kept, because the capacitance budget serves the supply shift, which has the least margin of the rows, while the loop delay's rows (resolution and trim) are met with room. The loop delay stays listed as open at 3.30%, 3.20% and 3.50% on the real ramp, with 2.93%, 2.87% and 3.08% the best reached.

## Start-up slow at ss and -40 C

With the larger mirror gates on pg and pc, the whole loop at ss_cold did not oscillate for 16 to 30 us after its 1 us supply ramp, and the osc bench saw at most one edge. MS3's source is on es, which sits near 0.8 V at -40 C, and with its body on the substrate its threshold rose so far that it pulled pg with about 0.3 uA. MS3 is now 2/0.5 with its body on es, in MS2's isolated p-well, and the loop runs at 1.197 MHz at ss_cold (osc bench, schematic). The startup bench, which ramps over 10 us, had passed throughout at 5.2 us.

## Resistor units at the minimum length

The first drawing of therm_core used res_high_po units of 0.35/0.5 um, as the schematic had them, and Magic's full rules reported one poly.1a error on each of the thirteen units while KLayout's deck found none. Magic takes 0.08 um off the body at each contact end, so a 0.5 um unit becomes a 0.34 um body that its 0.35 um width rule then fails, and the kit's own Magic generator fails the same way at its default length. The units are now 0.51 um long in the schematic, the layout and the design constants, and both decks are clean.

## Core mirror out of its operating window

At ff, 1.95 V and 125 C the first cut's core current was 4.8% above PTAT compared with 100 C, so the two-point trim read 17.6 C high at 125 C and the fast conversion 14.5 C high. About 2.4% of it was the mirror ratio. MP1 and MP3 share the primary's VSG (VSD1 + VSD3 = VSG1), and the 100/1 lvt primary's VSG of 0.19 V at ff and 125 C left MP3 at 1.9 VT, in triode, so the mirror output ran 5.5% above its input. The rest was ΔVBE rising above VT·ln 8, which the headroom bench now prints (1.2% above it at -40 C, 1.4% at 27 C and 1.8% at 125 C at every corner, a smooth rise that the trim mostly absorbs).

Attempt 1 (scratch runs of the trim bench at ff_hot on the schematic): Rb cut from 30 to 22 kOhm brought MP3 to the edge of saturation (-1 mV) and the 125 C error from 17.6 to 13.9 C, while MP1's margin at ss_cold fell from 40 to 23 mV.

Attempt 2 (headroom bench at tt, ss_cold and ff_hot on the schematic, about twenty sizings): the primaries became 70/5 (350 um², W/L 14), the cascodes MP3/MP4 896/4 (16 times the primaries' W/L, so VSD1 = VT·ln 16 + I·Rb/n, about 5 to 6 VT), Rb two units of R's segment, and MN3/MN4 800/2. An op probe showed why the narrower-only sizings were not enough: at W/L 21 and 5.7 uA the lvt primary is in moderate inversion (VSG 0.31 V against VTH 0.17 V at ff and 125 C), so at 4 VT of VSD it sits near its knee and the ratio moved 0.27% per mV of VSD difference. MP3 now has 4.8 VT at ff, 1.95 V and 125 C, and the mirror ratio moves -0.17% to +0.49% from its 27 C value over -40 to 125 C at every corner (extracted core), against 0.3% planned. The cold window is short by about 48 mV: at ss, -40 C and 1.7 V, MN4 has 2.2 VT with MN2 at 4.4 VT. Wider primaries lower VSG1 at the cold end, but MP3 then loses its margin at the hot end, and both ends move together with W/L. The remaining ratio drift comes from VSD(MP1) - VSD(MP2), which moves by 3 to 4 mV over temperature because MP4's drain (ng) falls by about 0.8 V from -40 to 125 C while MP3's (pg) rises by about 0.3 V, and L = 4 cascodes reach only about 300 of gain in weak inversion. A ratio drift of 1% shaped like this one leaves about 0.3 C after the two-point trim (model/trim.py on the bench's figures), so the trim rows are not bound by it.

Attempt 3 (Trim error above 100 C, attempt 3): with MN4's body moved to its own source, the mirror ratio moves -0.17% to +0.34% from its 27 C value (headroom bench at each corner, extracted core); the cold window and the VSD difference are unchanged. The three sizings tried for the core's supply share (Core current against the supply) moved MN4 at ss, -40 C and 1.7 V from 2.26 VT to 1.50, 2.23 and 2.09 VT on the schematic. This stays the best reached, and the window stays listed as open.

## Trim error above 100 C

After attempt 2 the trimmed error was 2.09 C at tt and 2.91 C at ff_hot, both at 125 C, while from -40 C to 100 C it stayed within 1.3 C at every corner (extracted core, sign-off run of the resized core). The frequency rose faster than the trim's form only above 100 C.

Attempt 3 (scratch `signoff sim` runs of the trim bench: schematic variants at ff_hot and tt, then the extracted core at every corner). The period was split into the core's own current (its core-only operating points at each temperature, which the trim bench already solves) and the rest of the loop. At ff_hot the core current alone left 1.4 C at 125 C on the extracted core and 2.8 C on the schematic, and the loop added about 1.5 C more.

- The core's part was junction leakage. Setting the junction areas of MN1 to MN4 to zero in the schematic took the 125 C error at ff_hot from 4.34 C to 2.07 C, and the extracted core, whose fingers share their diffusions, had less of it. MN4's drain junction on pc leaked into its body, which was d1, so the leak left the MN2 branch for Q1 and raised the ratio that sets ΔVBE; it grows about tenfold from 100 C to 125 C. With MN4's body on its own source d2 the leak stays in its branch: 2.20 C (MN2's body on s2 as well changed nothing more). MN3 and MN4 are now drawn in separate isolated p-wells, in rows MN3, MN4, MN4, MN3.
- The loop's part was the comparator's load on the ramp. With the 2/1 NMOS load the diode node sat high enough for xinp to leave saturation near the bottom of the ramp when hot, and the ramp's charge grew faster than linearly above 100 C. A 4/1 load took ff_hot from 2.08 C to 1.39 C with the loop delay at 3.1% of the period; 8/1 gave 1.10 C at 3.5%; a pair of 10/5 instead of 20/5 gave 1.74 C. The 4/1 load was kept, and the loop delay stays listed against the plan's 3%.
- MP3, MP4 and MP6 at L = 8 um halved VSD(MP1) - VSD(MP2) at 125 C but moved the ff_hot error by 0.1 C only, and were not kept. A comparator tail of 8I made it worse (4.6 C).

On the extracted core with both changes the trim bench read 0.68 C at tt, 0.31 C at ss_cold and 1.40 C at ff_hot in scratch runs, and 0.72, 0.31 and 1.45 C in the clean-clone CI run after the wide devices were redrawn with fewer, wider fingers. The row is met.

## Supply shift of the first cut

From 1.7 V to 1.95 V at tt, MN1's current rises 2.1%, MN2's 1.2% and the output leg's 1.7% (operating points of therm_core at 27 C). The mirror ratio moves 0.9% because MP1 and MP2 sit 104 mV from the rail, near the knee of weak-inversion saturation, and the MP4 cascode lets x2 follow vdd by 4 mV more than x1. The ratio change reaches the PTAT current through ΔVBE and the MN1/MN2 offset. The row was open at 5.67 C. The resized mirror, the L = 4 cascodes and MP7 at the ramp (review case DR11) brought it under its limit, and it has been met since.

## Model ramp charged from a DC start

The first model bench charged the ramp once, from 0 V with the whole analog top at its DC solution, and took the charge capacitance, the comparator delay and the reset pulse from that one cycle. Its frequency read 1.04% above the whole loop at tt and 27 C (scratch `signoff sim` run of the model bench, extracted core). The delay and the pulse agreed with the loop's within 0.01 ns, but the loop's charge time was 5.6 ns longer. After every reset the comparator's tail node, whose n-well carries the pair, falls with the ramp and takes about 5.5 mV back from it in the first 50 ns, which a cycle from DC never sees. The bench now runs two cycles from the empty ramp and measures the second, and the model then agreed with the loop within 0.025% at every corner.

The first noise estimate also read the stage noise as the square root of ngspice's onoise_total and the gain as the square root of the spectra's ratio. ngspice gives onoise_total as an RMS voltage and both spectra in V/sqrt(Hz), so the estimate came out 66 times too large (15 ns of jitter at tt). A trapezoidal sum of the squared spectrum confirmed the units.

## Core current against the supply

The supply bench splits the frequency change from 1.7 V to 1.95 V at 27 C by cause. The core current's share is 0.23% at every corner against the plan's 0.15%, while the whole reading shift is met (1.35 C at tt against 1.5 C). The core current moves through the DIBL of the cascodes: MN4's drain is pc, which follows the supply, and MN4 has only 2.3 VT at ss, -40 C and 1.7 V, so the pair below it sees part of that movement (Core mirror out of its operating window). Each attempt below is a scratch `signoff sim` run of the supply bench at tt and of the headroom bench at ss_cold and ff_hot, on the schematic, against the unchanged schematic (core share 0.232%, shift 1.34 C, MN4 2.26 VT cold, MP3 4.76 VT hot). Devices wider than the kit's 1010 um model bin were built as two in parallel.

Attempt 1: MN3 and MN4 at L = 4 um and twice the width. The core share fell to 0.168% and the shift to 1.12 C, but MN4 dropped to 1.50 VT at ss, -40 C and 1.7 V, because the longer cascode needs more VGS in a stack that has no room left.

Attempt 2: MP3, MP4 and MP6 at L = 8 um and twice the width. The core share fell to 0.185%, the out-leg ratio's share from 0.093% to 0.058% and the shift to 1.05 C, with MP3 at 4.99 VT hot and MN4 at 2.23 VT cold.

Attempt 3: Rb as three units instead of two, which moves MP1 and MP2 further from their knee. The core share fell only to 0.221% (shift 1.26 C), and both MN4 (2.09 VT) and MP3 (4.58 VT) lost margin.

None reached 0.15%. The best share, attempt 1's, takes the cold window further from the plan, and attempt 2 needs the widest devices of the layout redrawn for a row that is already met. Neither was kept, and the budget stays listed as open at 0.23% (0.168% best reached, on the schematic).

## Reference model of hot out of step with the controller

The first logic testbench with the shutdown cases reported five conversions as errors that the controller had ended well, and hot then disagreed with the model for thousands of cycles. The model read the window's length in its own block on the gate's fall, alongside the block that records the fall time, and Icarus ran them in either order, so it sometimes used the previous window's fall. The model now takes the length from the current time at the fall. A second mismatch came from trip changed a cycle before the gate rose, which the controller had already taken at the conversion's start while the model took it at the gate's rise. The testbench now changes trip and hyst inside a window while watching.

## Planted fault lost with a comment

The whole sign-off stopped with an error in its faults check after the comment above C_ramp in analog/therm_analog.spice was corrected: the ramp-capacitor fault patch carried the old comment as context and no longer applied. The patch was made again against the corrected file. After an edit to a file that a patch touches, run `git apply --check` on every patch in tests/faults/.

## Comparator delay on the drawn cell

The first drawn comparator took every net to a met3 trunk at the cell's edge, and the comparator_delay bench read 19.4 ns at tt against 13.7 ns on the schematic with its estimated loads (4.0% of the bench's period). stage carried 10.5 fF and outb 9 fF, and each fF cost about 0.55 ns on stage and 0.4 ns on outb (hand-edited copies of the extraction). stage, diode, outb and out now run on short local risers, and the pair's and the loads' drain strips are contacted over their lowest 1 um only, because a contact along a 10 um drain put about 2 fF between stage and inn. That gave 14.5 ns at tt with the reset switch drawn. xpull and xout_p then moved beside the NMOS ring, level with xsink, so that outb became one met2 track of about 7 um, which took outb from 3.80 to 1.90 fF and the delay to 13.7 ns at tt, 17.6 ns at ss_cold and 9.1 ns at ff_hot (comparator_delay bench, both blocks extracted; 12.7, 16.5 and 8.0 ns with the comparator as a schematic without wire loads).

## Reset pulse on the drawn timer

The first drawn reset switch gave a 4.9 ns pulse at tt against 4.0 ns on the schematic, 23% longer at every corner. The timer node extracted at 3.7 fF against the 1 fF estimate, at about 0.25 ns per fF, and the running and expired nets, taken to trunks, at 8.6 and 8.8 fF, which the weak detector turned into another 0.8 ns. running, expired and idle became short local links and the timer's track moved beside its devices (4.9 ns), and the timer capacitor went from 1.5 x 1.5 um to 1.0 x 1.0 um, the smallest MIM, which gave 4.2, 6.1 and 3.1 ns at tt, ss_cold and ff_hot (comparator_delay bench, both blocks extracted). The pulse still holds 9·Ron·C_ramp at ff_hot (2.3 ns), and the project's reset_pulse row holds it there.

## Mismatch start judged on a short window

On the first sign-off run with the drawn top, mismatch sample 27 at ss_cold was reported as not oscillating. It oscillated at 1.066 MHz, steadily, but the cold run stopped at 40 us and needed 13 edges after 28 us, which only a loop faster than 1.08 MHz gives. The drawn top runs about 4% slower than the schematic top (ramp wiring and the extraction's count over C_ramp), so the slowest samples fell below that. The stop time now follows the counter's slowest frequency, 0.7 MHz (48 us), and the run still halts at its last edge, so only a slow sample runs longer. A test holds the window against the frequency range.

## Supply shift on the drawn top

With the top drawn, supply_shift rose from 1.35, 1.33 and 1.24 C at tt, ss_cold and ff_hot (schematic top with estimated loads) to 1.42, 1.44 and 1.40 C (supply bench, extracted top), against 1.5 C. The core, out-leg and ramp-capacitance shares hardly moved. The loop delay's share of the frequency change rose from 0.02 to 0.06% at tt, because the delay now fell by 0.29 ns from 1.7 V to 1.95 V, against 0.10 ns on the schematic top without wire loads. Hand-edited copies of the extracted netlist found the cause at tt. Without trip's 23 fF the shift read 1.32 C, without idle's 13 fF 1.40 C, without the comparator's own wiring 1.41 C, and without the reset switch's, trip's and osc's together 1.17 C. trip is driven by the comparator's small output inverter, and the time that it takes to reach the latch's set threshold falls with the supply.

Attempt 1 (supply bench at each corner, extracted top): trip lost its full-height trunk in the reset switch for a short strap where xset and xtrip meet it, and the reset switch moved beside the comparator, so that trip crosses from the comparator's output on 27 um of met4 instead of climbing over both cells. trip went from 23.2 to 11.4 fF, and the shift to 1.38, 1.42 and 1.37 C, with the loop delay's share at 0.056, 0.080 and 0.034% against the plan's 0.1%. The ramp's couplings did not change. Kept.

## Second reset pulse at ff and -40 C

After trip was shortened, the osc bench at the crossing corner ff, 1.95 V and -40 C (make crossings) refused the loop's pulse train: every sixth or seventh period a second pulse followed 22 ns after the first. trip stays high for about 17 ns after a pulse there, while outb recovers, and when it falls the timer re-arms and expired falls. qb's track ran beside expired's, with 1.41 fF between them, and that edge pulled qb down far enough to set the latch again with trip already low. A copy of the extraction without that capacitor ran clean, and one without q's 0.71 fF to running did not. The latch row's lower tracks now run qb, idle, expired, so that idle, which is still at that moment, lies between them. qb's coupling to expired fell to 0.83 fF, and the crossing runs at 1.385 MHz with no second pulse (scratch signoff sim runs of the osc bench on the extracted top).

## Curves refused the progress lines

`make plots` stopped on the first sign-off run with the drawn top, at an unparsed line "ngspice: loop.sp, run 1 at -40 C, 3.7 us simulated" in the trim bench's log. The whole-loop benches print such progress lines while ngspice runs, and the command logs keep them between the figures. doc/plots.py now skips them as it skips the "running" lines, and still refuses any other line, and its test holds both kinds.

## Comparator delay with swapped loads

The first drawing of the swapped loads read 15.54, 20.60 and 9.50 ns at tt, ss_cold and ff_hot against 13.26, 17.74 and 7.75 ns on the schematic (comparator_delay bench, both blocks extracted), so the drawn cell added 2.3 ns at tt where the cell before it added 1.2 ns. stage carried 4.43 fF of wiring against 3.35 fF. Of the difference, 0.4 fF came from diode, whose riser stood on the switches' outer strip 0.56 um from stage's riser, and 0.4 fF from swap and swap_b. drain_a and drain_b each carried 1.6 fF, 0.6 to 0.7 fF of it to diode, partly from a diode track that ran beside theirs below the devices. The switches' outer strips now step out past their gate heads on met1 to the loads' gate track, diode's riser stands over xload_b's gates, and no diode track runs below the devices. A first version of that also gave up the empty slot between outb and vss, which put 0.2 fF more on outb, and the slot was kept. That gave 15.03, 19.86 and 9.30 ns (2.57%, 2.20% and 2.51% of the bench's period). The loads then went from 4 x 1 um to 4 x 0.5 um (Fine-mode error at ff_hot, attempt 2), which gave 13.50, 18.12 and 8.45 ns (2.33%, 2.01% and 2.30%).

## idle on the drawn toggle

The first drawn toggle gave idle a track on each side of its row and ran clock beside one of them, which put idle's wiring at 22.2 fF against 13.9 fF before the toggle (1.9 fF of it to clock, which swings against idle). The clock inverters now have their gates above like the transmission gates, idle takes one track three pitches from clock's, and clock takes a strap of its own instead. idle carries 19.7 fF. trip, q, qb, running, expired and the timer read as before within 0.02 fF.

## inp above C_ramp

The toggle's row lifted the level at which trip enters the reset switch by 11 um, and the comparator, whose top sits just under that level, with it. inp then lay 7 um above C_ramp's top and the top's script stopped on its check that inp is level with C_ramp. The ramp now leaves C_ramp on met4 level with its top and rises on met4 at inp's trunk, and swap and swap_b cross to the comparator at least 2 um above the ramp's highest point.

## Capacitors of the drawn R

With R's 65 segments beside the pnp, the pnp's met4 lanes to the trunks crossed every segment head, and the extracted top held 649 wiring capacitors against 293 with the nine-segment R. The pnp now sits next to the trunks and R's few tracks cross it on lanes instead, which leaves 540.

## Start-up bench on the trapezoidal rule

With the resized primaries (210 x 15 um) the startup bench read 63.0 us at ff, -40 C and 1.95 V and 47.1 us at tt, -40 C and 1.95 V, against 1.8 and 2.3 us before (scratch `signoff sim --schematic` runs). Every node had settled by 30 us, yet the supply current still crept up by 0.36 uA over the next 70 us toward the value of the DC solution. The trapezoidal rule, the deck's default, had left a spurious current in the primaries' wide drain junctions after the start-up's surge, which decayed over about 150 us. Without the drain areas, or with Gear integration, the current matched the DC solution. The startup and core_current decks now use Gear integration, as the whole-loop decks already did. The startup bench then read 14.6 us at worst (ss_cold, -40 C, 1.7 V), within the 50 us of startup_settle, the price of the primaries' larger gates.

## Comparator loads against their offset

The comparator's NMOS loads gave 5.2 C of the 9.8 C split of the untrimmed spread. Three times their area at the same W/L (7 x 1.75 um) added 4.1 ns of delay at tt (comparator_delay bench, schematic: 16.55 against 12.46 ns), more than comparator_share has room for at ff_hot. The loads therefore keep their size and are swapped on alternate periods by four switches, driven by a toggle in the reset switch, so that their offset raises the threshold in one period and lowers it in the next.

## Load switches against the supply

The first swap switches were regular nfet_01v8 of 0.42 x 0.15 um. Their resistance depends on the gate drive, which is the supply, and at ss_cold the comparator delay moved by 0.10% of the period from 1.7 V to 1.95 V (0.023% without the switches), so that the supply bench read 1.57 C at ss_cold against 1.5 C (scratch runs, schematic). nfet_01v8_lvt switches of 1 x 0.15 um move it by 0.033% and add 0.8 ns at tt. 2 um switches moved it by 0.031% and added another 1.4 ns.

## Toggle flip-flop toggled back

The first toggle flipped swap at the start of a reset pulse and, about every second period, back at its end (osc bench at tt, schematic). At each edge of idle the clock inverter leaves the master's and the slave's transmission gates both on for an inverter's delay, and the new value ran from the master through the slave in that time. master_b is now driven by a slow inverter (0.42 x 1 um), which holds the path for about 1 ns. The osc bench's settled window now has one swap in every period at every corner and crossing, which the rows load_swap_every_period and load_swap_once hold. Only the first periods after the supply ramp, when the pulse is shorter than 1.5 ns, can still miss one.

## Fine-mode error at ff_hot

trim_fine_model read 1.37 C at ff_hot on the drawn top before the resizing (model bench, clean-clone CI run), against 1 C, and the transistors' own trimmed error was 1.28 C at 125 C there. The resizing alone moved it the wrong way: on the schematic the model bench read 1.55 C at ff_hot. A split of the model's period at ff_hot on that schematic (P = C vref / I_leg + t_d, with each term held at its 27 C value in turn) gave 0.68 C at 125 C from the core current, 0.75 C from the loop delay's change with temperature and 0.12 C from the ramp capacitance. Core-only operating points with the junction areas of chosen devices set to zero put 0.35 C of the core's part on MN2's drain junction, which the fourfold pair had doubled, and about 0.43 C on the pnp pair, which has no lever.

Attempt 1 (kept): MN2's body moved from e1 to its own source s2. Its drain junction had leaked from the MN2 branch into Q1's emitter. The trim bench at ff_hot on the schematic went from 1.52 to 1.27 C at 125 C, and at tt from 1.17 to 0.85 C. MN1 and MN2 now sit in separate isolated p-wells. The core current's supply change rose from 0.272% to 0.308% at ss and 27 C (core-only operating points), because MN2 loses the body term that followed e1.

Attempt 2 (kept): the comparator's loads went from W/L 4 (4 x 1 um) to W/L 8 (4 x 0.5 um), which lowers the diode node, so that xinp stays saturated at the bottom of the ramp when hot. The model bench at ff_hot on the schematic went from 1.54 to 1.19 C, and the loop delay from 3.27% to 2.95% of the period, since the loads' gates halved. Other loads read 1.46 C (4 x 0.7 um), 1.34 C (6 x 0.75 um), 1.18 C (6 x 0.5 um, 0.1% more loop delay) and 1.34 C (2.8 x 0.35 um). The loads' larger offset is swapped out. On the drawn and extracted top the model bench read 0.92 C at ff_hot, 0.47 C at ss_cold and 0.40 C at tt, and the trim bench 0.74, 0.17 and 0.18 C (scratch `signoff sim` runs of the redrawn top). The row is met.

## Mismatch start read while the core settled

mc_start took each sample's -40 C frequency from the supply-ramp run, counted from 28 us. With the primaries' larger gates the core settles more slowly at ss_cold, and in three samples a window from 12 to 20 us read 6 to 7% above the same sample's run from its operating point (1.157 to 1.262 against 1.085 to 1.188 MHz). The -40 C reading now comes from a run of its own that starts at the operating point and passes the drift check, and the ramp run only shows that the sample starts and oscillates in the counter's range. That also cut mc_start's time by about a fifth on the top as drawn before the resizing (86 to 90 s a sample against 111 s).


## Untrimmed spread

mismatch_untrimmed read -32.0 to +30.4 C at tt before the resizing (sigma 10.4 C over 30 samples, mc_error bench of the clean-clone CI run before the resizing), against ±10 C. The split of the plan put 6.1 C on R, 5.3 C on the mirror primaries, 5.2 C on the comparator loads and 1.3 C on the NMOS pair.

Attempt 1 (kept): R from 65 res_high_po units of 2.85 x 0.51 um and one res_generic_po of 2 x 42 um, MP1, MP2 and MP5 at 210/15 (nine times their area at the same W/L), MN1 and MN2 at 200/16, the comparator loads swapped on alternate periods (Comparator loads against their offset), and the typical constants fitted again at tt. On the schematic, 10 mc_error samples went from a sigma of 12.0 C to 2.99 C (scratch `signoff sim --schematic` runs of 10 samples). On the drawn and extracted top the mc_error bench reads -7.19 to +8.37 C (mean +0.59 C, sigma 2.59 C, clean-clone CI run of commit 9e7f4eb), and -8.26 to +8.79 C (mean +0.27 C, sigma 2.84 C) after the loop's logic was resized for the supply shift (clean-clone CI run of commit adaad29, named in the README's Results). The row is met.

## Irregular-oscillation check on swapped loads

The whole-loop benches refused a run as irregular when its periods spread by more than 10% of their median. With the loads swapped every period, a sample's load offset lengthens one period and shortens the next: in eight mc_start samples at ss_cold (samples 1 to 8 of the interrupted clean-clone CI run of commit e5d88f5) the single periods of a settled window spread by 2.5% to 7.8%, so a sample near three sigma of the loads' offset would have been refused although it oscillated correctly. The check now takes whole pairs of periods, whose spread was at most 0.06% in the same windows, and still refuses a double pulse or a missed reset, which moves one pair by far more.

## CI time on the resized design

The first clean-clone CI run of the resized design (commit e5d88f5) was stopped after 12 minutes, when its mc_start samples were seen to take 467 to 516 s of CPU time each with eight running at once (the supply-ramp run to 37.5 us and three runs of 13 periods from the operating point). Forty samples would have taken about 40 minutes of the 30 on their own. The same sample run alone took 106 s for the ramp run and 178 s for the other three, so eight simulations at once run each about 1.7 times slower than one alone.

Attempt 1 (kept): the convert bench's fast conversion at reltol 1e-3, which matched reltol 1e-4 at tt (count 229, error 0.2202 C) and simulated about 1.7 times faster (Frequency accuracy, Tolerances and time step).

Attempt 2 (kept): mc_start's start window from 16 us instead of 30 us, and its runs from the operating point over four periods instead of eight, after one settling pair instead of two. The windows that this leaves out were read on the eight samples above: from 16 us the pairs of periods spread by at most 2.5%, and four periods read within 4 ppm of eight. Run alone, the sample took 51 s for the ramp run and 107 s for the other three with four settling periods. In the next clean-clone CI run (commit 8fd8816) the samples took 198 to 263 s each, and the sign-off's simulations took 53 minutes of wall time in all (3188 s), against 30 minutes for the whole of CI. That run also found the latch left half set (below).

Attempt 3 (kept in part): mc_error's run over the same four periods after one settling pair, and the convert bench listed first in the sign-off configuration, so that its three fast conversions, the longest single runs, could start before the mismatch samples. The sign-off still started startup and mc_start first, so the listing was moved back. The next clean-clone CI run (commit 9e7f4eb) passed all three sign-offs and took 57 minutes of wall time and 362 CPU-minutes: mc_start 148.6 CPU-minutes (194 to 257 s a sample), convert 66.1 (1184 to 1446 s a corner), trim 35.9 and mc_error 24.7 (42 to 69 s a sample, 85 to 97 s before). CI stays over its 30 minutes, and signoff/pending holds it with these figures. What is left would take fewer samples or fewer devices: every resistor segment, finger and dummy of the extracted top is a device that each time point evaluates.

The faster loop logic for the supply shift at slow transistors with fast passives (below) added the supply bench at two more corners (signoff/therm_supply.toml), which runs beside the other sign-offs. In the first clean-clone CI run of that design (commit f1c68ad) the fast conversions at tt and ff_hot ran past the sign-off's default 30 minutes of wall time (tt had reached 127 of its 150 us), and the sign-off of therm.toml ended in error. The convert bench now has a 60-minute time-out. The next clean-clone run (commit adaad29) passed all four sign-offs in 83 minutes of wall time, with the conversions at 1662 to 2035 s of CPU time a corner and mc_start at 207 to 279 s a sample.

## Latch left half set by the initial solution

In a clean-clone CI run (commit 8fd8816), mismatch_start's sample 27 at ss_cold did not oscillate in its 0 C run from the operating point: the initial solution, reached through gmin stepping, had left the reset latch half set, with osc at 1.49 V of 1.7 V, the switch on and the ramp held near 53 mV, and the loop stayed there for the whole 16 us of the run. The same sample started and oscillated from its supply ramp. Rerun alone from the same deck with the latch held cleared for the initial solution, its 0 C run oscillated, and its -40 C and 100 C runs gave the same frequencies within 1 ppm (scratch ngspice runs of the CI deck). The next CI run started and read all 40 samples. The whole-loop decks had held only the ramp and the core's gates for the initial solution and left the latch to the solver, as the model's cycle runs did not. Every run from the operating point now holds the latch cleared (q at 0 V, qb at the supply) for its initial solution, and a ramped run starts it discharged. The half-set state held in the transient, so the loop has an equilibrium with the switch on. Every supply-ramp start of the 40 mc_start samples oscillates, and a stopped oscillator ends a conversion in error and sets hot, but no run has checked whether a disturbance after start-up can reach that state.

## Supply shift at slow transistors with fast passives

The supply bench ran only at tt, ss_cold and ff_hot, and at slow transistors with fast passives the reading moved by 1.71 C from 1.7 V to 1.95 V at 27 C, and by 1.53 C with typical passives, against 1.5 C (`signoff sim` of the supply bench at both corners of signoff/therm_supply.toml, extracted top, before the fix). The core current's share was 0.26% there against 0.24% at ss_cold, but the logic along the loop shortened the period by about 0.66 ns over the supply step at ss with either passives, the comparator delay by 0.48 ns and the reset pulse by 0.17 ns. That is 0.15% of the 439 ns period that fast passives give, against 0.10% of ss_cold's 699 ns. Every node of the loop recorded at both supplies (scratch ngspice runs on the flat extraction at ss with fast passives) put the largest step in the comparator's output inverter (0.18 ns), then 0.05 to 0.07 ns in each gate of the latch, the idle inverter and the osc buffer. The comparator's first stage and the timer's charge hardly moved, because their currents come from the core.

The fixes were tried on hand-edited copies of that extraction, each against the period's change from 1.7 V to 1.95 V, which was -2.26 ns:
- The output inverter at twice its width gave -2.19 ns, and at three times, with the changes below, another 0.06 ns less. Its larger gate on outb adds delay that rises with the supply, because outb falls from vdd while the sink's current does not move.
- The idle inverter at twice its width took about 0.1 ns off the fall.
- The detector's PMOS at 1.4 and 2.8 um instead of 0.7 um made the timer's time rise by 0.10 and 0.28 ns over the step instead of 0.02 ns, and lengthened the pulse by 0.55 and 1.6 ns. A longer detector NMOS did little (0.04 ns at 1 um).
- The timer sources at 16/4 um instead of 4/1 um made it worse (-0.17 ns), and tripled the pulse, because their gates took the charge of the switched supply.

Kept: the output inverter at 3/1.5 um, the idle inverter at 2/1 um, the detector's PMOS at 2.8 um and the timer sources at 5/1 um, which hold the reset pulse at ss_cold under 8 ns (-1.77 ns in the copy). The supply bench then read 1.36 C with fast passives and 1.25 C with typical passives, and 1.00, 1.18 and 0.92 C at tt, ss_cold and ff_hot (`signoff sim` runs, extracted top). The price is a longer loop delay. The reset pulse at ss_cold rose from 5.96 to 7.35 ns against the 8 ns of reset_pulse, and comparator_share at ff_hot from 2.30 to 2.55% (comparator_delay bench, extracted blocks). signoff/therm_supply.toml now holds the shift at both crossings. In the clean-clone CI run of commit adaad29 the loop delay rose by about 0.3 points of the period at each corner (3.58%, 3.41% and 3.87% at tt, ss_cold and ff_hot), the trimmed error at tt from 0.18 to 0.37 C (at -40 C) and trim_fine_model at tt from 0.40 to 0.75 C against its stretch limit of 1 C, while the trimmed error at ff_hot fell from 0.74 to 0.44 C.
