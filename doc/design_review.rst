Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan, and a second reading added five cases. The first cut was then reviewed against its sign-off run, which added DR10 to DR16. Each finding below names its failing case, its severity, the fix taken, the test or run that covers it and its result so far. The results of the first two tables are those of the first cut, on the schematic with estimated wire loads. The results of the third table come from the sign-off run recorded in the README, on the extracted therm_core, unless a ``signoff sim`` run is named. With every row of the specification met, a third review read the plan's sections on thermal shutdown and on the whole analog top drawn, which added DR17 to DR21. Its results come from the same sign-off run, unless a run is named. That run has the comparator, the reset switch and the analog top drawn and extracted as well, so that every whole-loop row is judged on the extracted top. A fourth review read the plan's section on the untrimmed spread before the core and the comparator were resized, which added DR22 to DR25. The results of the first three tables are those of the clean-clone runs before the resizing. The results of the fourth table come from the clean-clone run that the README's Results name, on the resized and redrawn design, unless another run is named.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 25 20 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - DR1
     - At ss_cold the slow passives and the resistors' positive TC cut df/dT below the 3.9 kHz/K that both resolution rows need.
     - high
     - R is nine short res_high_po segments whose zero-TC heads hold 46% of R, plus one res_generic_po segment. C_ramp is 43 x 43 um, so the loop runs at 1.80 MHz at tt.
     - The trim bench prints the slope at 27 C and the implied LSBs; resolution_fine and resolution_fast on the model bench at every corner.
     - First cut: 4.85, 4.03 and 6.83 kHz/K at tt, ss_cold and ff_hot, a fine LSB of 0.20, 0.24 and 0.14 C. Now met on the model: 0.179, 0.218 and 0.142 C fine and 1.43, 1.74 and 1.13 C fast (slope 5.46, 4.48 and 6.90 kHz/K, clean-clone CI run before the resizing). The planted fault that draws C_ramp 60 x 60 um is caught by resolution_fine.
   * - DR2
     - At ss_cold, 1.7 V and -40 C the stacked branches run out of headroom.
     - high
     - Core devices in weak inversion, NMOS bodies on sources, wide MN3/MN4 cascodes, Rb set from the primary's saturation voltage at ss_cold.
     - ``signoff sim signoff/therm.toml headroom --corner ss_cold --schematic``
     - Open. Vds - Vdsat is 27, 22, 57, 40 and 35 mV for MN1, MN2, MN4, MP1 and MP2, all other devices over 250 mV, against the 50 mV target. At ff_hot MP3 is 33 mV inside triode, which sets the mirror output 5.7% above its input at 125 C.
   * - DR3
     - MN2's drain follows vdd and moves the core current with the supply.
     - high
     - MN3/MN4 cascodes with gates on ng.
     - supply_shift, and the supply bench's therm_core current at both supplies.
     - Open. The shift is 5.67 C at tt, and the therm_core supply current moves 2.3% from 1.7 V to 1.95 V.
   * - DR4
     - The comparator delay is a large share of the period and moves with the supply.
     - high
     - Tail of 4I from pg and pc, stage output load under 10 fF, and an output stage whose threshold sits near the stage's resting level. The output stage is an NMOS with a current pull-up from pg instead of a CMOS inverter, because the inverter's threshold moved 50 mV with the supply.
     - ``signoff sim signoff/therm.toml comparator_delay`` at each corner.
     - 12.82/12.95 ns at tt, 17.36/17.14 ns at ss_cold and 7.49/7.87 ns at ff_hot, at 1.7/1.95 V. The largest shift, 0.38 ns at ff_hot, is 0.12% of the period.
   * - DR5
     - Without a pulse former the switch releases early and leaves a supply-dependent residual on C_ramp.
     - medium
     - SR latch cleared through a timer charged by a PTAT current copied from pg. The switch is nfet_01v8 W = 8 um, 116 Ohm at ff_hot.
     - The osc bench prints the pulse width and the lowest ramp voltage of each period.
     - Pulse 13.7, 25.8 and 8.1 ns at tt, ss_cold and ff_hot, which is more than 9·Ron·C_ramp. The lowest ramp voltage is 0.21 mV at tt and 1.66 mV at ff_hot, above the 0.1 mV target, because the output leg keeps its current flowing through Ron during the pulse.
   * - DR6
     - A probe in pg opens the mirror's own diode loop and reads +45 dB on a stable core.
     - medium
     - Break at the gates of MN2 and MN4 with MN1 still diode-connected, read by voltage and current injection so that both sides keep their loads.
     - core_loop_gain
     - Met: -5.80, -5.25 and -6.29 dB at tt, ss_cold and ff_hot, with the peak at DC.
   * - DR7
     - A counter that clears on the edge after the synchronised gate rises loses the first count.
     - medium
     - The edge on which the synchronised gate is first seen high clears the counter and counts itself.
     - The logic testbench checks exact counts at 2 MHz in five phases. fast_conversion.
     - Met in the logic bench (0 failures). fast_conversion reads 1.00 C at tt with count 229 in the first cut. The planted fault in which that edge clears the counter without counting itself fails 61 checks of the logic bench and is caught by logic_bench.
   * - DR8
     - A stopped or late oscillator hangs the conversion or reads as a cold die.
     - medium
     - Acknowledgements of the gate's rise and fall. One more than 16 clk_ref cycles late ends with error and count 0.
     - Logic testbench: osc held low and high, stopped inside a window, late, 0.7 MHz in 20 phases, 4 MHz in fine mode, start while busy, reset mid-conversion.
     - Met, 0 failures and no unknown output after reset.
   * - DR9
     - Small devices make the untrimmed error too large.
     - medium
     - MN1/MN2 800 um² each, comparator pair 100 um² each.
     - mismatch_untrimmed (30 samples at tt), mismatch_start.
     - All 40 samples start at ss_cold. The untrimmed sigma is 14.5 C, because the PMOS mirror copies are 100 um² each. The stretch row is open.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or result
   * - 1
     - Signed errors held only to an upper limit let a large negative error pass.
     - high
     - convert.error_c, mc_start.trimmed_error_c, supply.shift_c and trim.error_c are printed as magnitudes, and the worst error is picked by magnitude.
     - tests/test_measure.py checks the worst of unequal values in both orders with a negative error. The model's trimmed errors (trim_fine_error_c) follow the same rule, and tests/test_model.py checks them in both orders.
   * - 2
     - One p-well for MN1-MN4 would short the sources that the schematic keeps apart.
     - high
     - MN1 and MN2 have their bodies on Q1's emitter in one p-well with a common centroid. MN3 and MN4 first shared MN3's source as body; MN4's body is now its own source, so each of them has its own p-well, in rows MN3, MN4, MN4, MN3, because MN4's drain leaked into a shared body above 100 C (design failures, Trim error above 100 C).
     - LVS of the drawn core matches the schematic's bodies, and the planted fault that draws all four in one p-well is caught by LVS (therm_core's sign-off in the clean-clone CI run).
   * - 3
     - trim_error and supply_shift are specified on the extracted core but run on the schematic.
     - high
     - Both rows stay pending until therm_core is drawn and its extracted netlist replaces the schematic in the trim and supply benches.
     - Listed in signoff/pending.
   * - 4
     - A 4-cycle acknowledgement timeout rejects a healthy 0.7 MHz oscillator at some phases.
     - medium
     - The allowance is 16 clk_ref cycles from each gate edge.
     - The logic testbench sweeps 0.7 MHz over 20 phases with no error.
   * - 5
     - A core that never starts can pass the start-up rows.
     - high
     - The startup bench takes its final current from a DC solution of the running core and fails when that lies outside 6 to 30 uA. mc_start ramps vdd from 0 V with every node discharged.
     - startup_settle is met with a worst 1.39 us, and every mismatch sample starts.

Findings of the review after the first cut
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 25 20 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - DR10
     - At ff and 125 C the 100/1 primaries leave MP3 in triode (VSD1 + VSD3 = VSG1), and the mirror output runs 5.5% above its input.
     - high
     - MP1/MP2/MP5 70/5 (W/L 14), cascodes MP3/MP4/MP6 896/4 (16 times that W/L), Rb two units of R's segment, MN3/MN4 800/2, and MN4's body on its own source so that its drain leakage stays in its branch.
     - ``signoff sim signoff/therm.toml headroom`` at each corner (extracted core); trim_error and fast_conversion.
     - MP3 has 4.8 VT at ff, 125 C and either supply. The mirror ratio moves -0.17% to +0.34% from its 27 C value over -40 to 125 C, against 0.3% planned, and VSD(MP1) - VSD(MP2) spans -3.7 to +1.9 mV, against 0.3 mV. The cold window is 48 mV short: MN4 has 2.2 VT at ss, -40 C and 1.7 V. These are the best reached (design failures, Core mirror out of its operating window), and trim_error and fast_conversion are met at every corner (1.45 C and 1.39 C worst, at ff_hot).
   * - DR11
     - The supply moves f by 1.6% through cascode DIBL and primaries near their knee.
     - high
     - L = 4 um cascodes, primaries at 5 to 6 VT, MN3/MN4 at L = 2 um, and a second cascode (MP7) at the ramp.
     - supply_shift; the supply bench prints each cause's share of the frequency change.
     - Met: 1.35, 1.33 and 1.24 C at tt, ss_cold and ff_hot. At tt the shares are 0.23% core current (0.15% planned), 0.09% out-leg ratio, 0.05% ramp capacitance and 0.02% delay and reset.
   * - DR12
     - The out-leg cascode's drain junction and the comparator pair's body term move the ramp capacitance with the supply.
     - medium
     - MP7 (4/0.5, gate on vss) keeps MP6's drain off the ramp. The comparator pair's n-well is on its tail.
     - The supply bench's charge capacitance at 1.7 V and 1.95 V; the model bench measures C as charge on the real ramp at both supplies; model_agreement.
     - Met its budget: the charge capacitance moves by -0.049%, -0.024% and -0.037% at tt, ss_cold and ff_hot, against 0.05% (supply bench), and by -0.054%, -0.025% and -0.042% on the model bench's cycles. The model's frequency agrees with the whole loop within 0.025% at every corner.
   * - DR13
     - A 1 ns step reads 0.3% off, and the trim error against temperature is not smooth.
     - high
     - reltol 1e-4 and trtol 1, runs that start from the core-only point with the supply up, and a window of 8 whole periods after 4 settling periods.
     - ``make step-check`` (Frequency accuracy, Results).
     - The trim error at tt is a smooth curve (+0.28, +0.12, 0, -0.11, -0.22, -0.25, 0 and +0.72 C from -40 to 125 C). The whole of CI took 21 minutes on a clean clone.
   * - DR14
     - The loop delay is 8% of the period and drifts with temperature.
     - medium
     - Faster comparator stage with a 4I tail, output on the vref side, shorter reset pulse with a dummy switch. The NMOS load went from 2/1 to 4/1 afterwards, so that the pair stays saturated along the ramp when hot; that cost 1.7 ns of delay at tt.
     - ``signoff sim signoff/therm.toml comparator_delay`` at each corner; trim_error.
     - 3.09%, 2.76% and 3.12% of the period at tt, ss_cold and ff_hot at 1.7 V (3.16% at ff_hot and 1.95 V) on the comparator_delay bench, whose stand-in ramp is lighter than the loop's. The model bench measures it on the real ramp at 27 C: 3.30%, 3.20% and 3.50%. Both are against 3%, and the budget is listed as open, while trim_error and both resolution rows, which it serves, are met. The delay and pulse move f by at most 0.06% from 1.7 V to 1.95 V.
   * - DR15
     - Mirror mismatch reaches ΔVBE as about 1.8 times the PMOS pair's ΔVT.
     - high
     - MP1/MP2 350 um² each.
     - mismatch_accuracy (40 samples at ss_cold).
     - Met: all 40 samples start, and the worst reading at -40 C after each sample's own trim is 0.88 C (extracted core).
   * - DR16
     - Benches that include a child block keep simulating the schematic after the core is drawn, and the flat extraction merges ng with the MN2/MN4 gates.
     - high
     - therm_core has the port ngb, core_loop and headroom instantiate therm_core alone, and therm_core has its layout key in signoff/therm.toml.
     - tests/test_bench_structure.py fails when a bench includes or instantiates a child of a drawn cell; every locked row runs on the extracted core.
     - Met. core_loop_gain reads -5.60, -5.44 and -5.76 dB at tt, ss_cold and ff_hot on the extracted core.

Findings of the third review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 25 20 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - DR17
     - Once the analog top is drawn, the whole-loop command benches would still paste its schematic body from analog/therm_analog.spice, so the locked rows would be judged on a schematic top without its wire loads, and nothing would fail.
     - high
     - The benches list therm_analog in their cells and take it from the configured netlist, a deck whose netlist lacks therm_analog fails, and inner-net probes use the flat extraction's names. The structure test also scans the Python that writes decks.
     - Every locked row on the extracted top; a test that fails when a whole-loop deck is built without therm_analog from the netlist.
     - Met. trim, supply, convert, model, mc_start and mc_error list therm_analog in their cells, and every whole-loop deck takes it from the configured netlist, which holds the flat extraction of the drawn top. The paste is gone, a deck built from a netlist without therm_analog stops with "holds no therm_analog subcircuit" (test of the whole-loop decks), and the latch's initial conditions name xrst_q and xrst_qb. The structure test reads the bench modules that the commands import and finds the former paste. Every locked row is met on the extracted top.
   * - DR18
     - Once drawn, the comparator and the reset switch must drop their estimated wire capacitors, and the benches that use them alone would then run a schematic with no wire loads. The structure test would also refuse the core-only benches, since therm_core becomes a child of a drawn cell.
     - medium
     - The comparator and the reset switch are drawn as cells of their own, each with its layout, DRC, LVS and row. The structure test accepts a child that is itself a drawn, listed cell.
     - comparator and reset switch rows on their extractions; the structure test on the core-only benches.
     - Met. The comparator (46.3 x 59.4 um) and the reset switch (26.6 x 49.6 um) are drawn as cells of their own, their schematics carry no wire loads, and signoff/therm_analog.toml passes DRC, LVS and extraction for both and for the top. On their extractions the comparator's delay is 2.33, 1.97 and 2.37% of the bench's period (at most 3%) and the reset pulse 4.23, 6.13 and 3.11 ns (2.3 to 8 ns) at tt, ss_cold and ff_hot. The structure test accepts therm_core, the comparator and the reset switch below the drawn top, still refuses their own children, and passes on core_loop, headroom and startup.
   * - DR19
     - Watch conversions would overwrite the host's telemetry, pulse done and clear error, and a host reading a fine code byte by byte could read about +24 C.
     - medium
     - Watch conversions update hot only. count, done, busy and error belong to host starts, and a host start during a watch conversion is served when it ends.
     - Logic bench: a host code and a host error left unread while watch conversions run, and start with fine high or low while watching.
     - Met. Over five watch conversions the unread fine code 2048 and an unread error stay as they were, with no done and busy low. A start during a watch conversion gives exactly one done with the fine or fast count of its own window (logic bench, RTL in Icarus).
   * - DR20
     - An error sets hot, and an oscillator that starts more than about 16 us after reset, within startup_settle's 50 us, would raise a spurious shutdown at power-up.
     - medium
     - Until the first rise acknowledgement after reset the control allows 64 clk_ref cycles. A window acknowledged after more than 16 cycles is closed and opened again, so that its count covers the whole window.
     - Logic bench: oscillator starting 45 us after reset with watch high, at 2.0 MHz and 0.7 MHz; a host start with the oscillator 45 us late; an oscillator that never starts.
     - Met. hot stays low through 700 cycles in both power-up cases, the late host conversion reads the full-window count 256 without error, and with no oscillator hot rises 70 us after reset (logic bench, RTL in Icarus).
   * - DR21
     - The transistor check of hot could not fail: with trip below the bench temperature, a trip read as 0 or a stuck hot also gives 1, the printed figure had no row, and hot was read on done's fall.
     - medium
     - trip at the code that the corner's own trim predicts at the bench temperature, hot read one clk_ref cycle after done, and a row of the project's own, hot_matches, at every corner. A planted fault in the shutdown logic is caught by the logic bench.
     - hot_matches at tt, ss_cold and ff_hot; the planted fault (release level at trip instead of trip - hyst).
     - Met. hot_matches is 1 at tt, ss_cold and ff_hot (extracted core), and the planted fault fails logic_bench.

Findings of the fourth review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 25 20 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - DR22
     - CI runs out of time. Every finger and resistor segment is a device that each whole-loop run evaluates, so larger primaries as series stacks and many more resistor units would slow every whole-loop run by about a third, past the 30 minutes of CI.
     - high
     - A CPU budget per bench. Each primary is one long device (210/15 in ten fingers of 21 um), R is 65 wide res_high_po units of 2.85 um rather than many more of today's, mc_start's cold frequency comes from a run at the operating point and its ramp run stops after four whole periods at looser tolerances.
     - Each bench's CPU time in the README; CI wall time on a clean clone.
     - Open. CI on a clean clone took 83 minutes (commit adaad29) against 30 minutes and 163 CPU-minutes, although all four sign-offs pass. mc_start took 163.3, convert 91.3, trim 41.3 and mc_error 30.5 CPU-minutes (README, CPU time). Three attempts are recorded (design failures, CI time on the resized design), and signoff/pending holds ci_time.
   * - DR23
     - Growing the comparator loads until their offset fits its budget puts so much gate on the diode node that comparator_share fails at ff_hot.
     - high
     - The loads do not grow: three times their area at the same W/L added 4.1 ns at tt. They are now 4/0.5 nfet_01v8_lvt (W/L 8, half their former area), which keeps xinp saturated at the bottom of the ramp when hot (design failures, Fine-mode error at ff_hot), and the two loads are swapped on alternate periods by four lvt switches driven from a toggle in the reset switch, which flips at the start of every reset pulse while the ramp is held empty. Every bench and the model count whole pairs of periods.
     - comparator_share at every corner on the extracted comparator; the osc bench's swap count in every settled period (load_swap_every_period, load_swap_once); the split bench.
     - Met. comparator_share reads 2.47, 2.12 and 2.55% of the bench's period at tt, ss_cold and ff_hot (at most 3%), and the osc bench counts exactly one swap in every settled period at every corner. In the split the loads' share fell from 4.82 to 0.03 C (100 samples at tt, extracted core and comparator, doc/mismatch_split.md).
   * - DR24
     - The spread budget did not close on the row's own statistic: the row is mean ± 3 sigma of 30 samples read with typical constants fitted on the old top, so a few ns more loop delay would move the mean by about -2 C.
     - medium
     - The split's total is held against the 2.8 C budget group by group, the NMOS pair has four times its area (200/16), and model/design.py's typical constants were fitted again at tt on the resized extracted top.
     - mc_error at tt; the split bench (``make mismatch-split``).
     - Met. The split's total is 2.03 C against 2.8 C, with every group within its budget (R 0.91, primaries 1.70, loads 0.03, NMOS pair 0.62, the rest 0.76 C), and the samples' own sigma is 2.07 C. mc_error reads -8.26 to +8.79 C (mean +0.27 C, sigma 2.84 C over 30 samples) on the extracted top, against ±10 C. The constants were fitted from a ``signoff sim`` run of the trim bench at tt on the same design, whose 0 C and 100 C frequencies the run reproduces exactly.
   * - DR25
     - mc_start's cold run counted from a fixed time chosen for a faster settling mode. With nine times the primaries' gate the core settles more slowly, and the window would read fast with no drift check to see it.
     - medium
     - The -40 C, 0 C and 100 C frequencies come from runs that start at the sample's own operating point with the ramp held at mid-ramp, and the drift check covers each. A separate ramp deck only shows that the sample starts and oscillates, counted from 30 us over four whole periods.
     - mc_start at ss_cold, 40 samples, with the cold run's drift printed.
     - Met. All 40 samples start from the supply ramp and oscillate (1.176 to 1.229 MHz over the window from 16 us, about 5% above the settled frequency). The cold frequencies from the operating point read 1.1129 to 1.1723 MHz with a drift of -4.2 to +4.6 ppm across their windows, and the worst reading after each sample's own trim is 0.42 C against 2 C.


Findings at the crossed corners
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 25 20 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - C1
     - Supply shift at ss with fast passives read 1.71 C.
     - high
     - Faster output and idle inverters, and a wider detector PMOS, whose pulse grows with the supply.
     - Supply bench on signoff/therm_supply.toml.
     - Met: 1.36 C with fast passives, 1.25 C typical.
