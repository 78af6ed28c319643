Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan, and a second reading added five cases. Each finding below names its failing case, its severity, the fix taken, the test or run that covers it and its result so far. Every result is from the schematic with estimated wire loads, in the sign-off run recorded in the README unless a ``signoff sim`` run is named.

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
     - The trim bench prints the slope at 27 C and the implied LSBs. The model rows follow with the model.
     - 4.85, 4.03 and 6.83 kHz/K at tt, ss_cold and ff_hot, which imply a fine LSB of 0.20, 0.24 and 0.14 C and a fast LSB of 1.61, 1.94 and 1.14 C. The model rows are pending.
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
     - Met in the logic bench (0 failures). fast_conversion reads 1.00 C at tt with count 229.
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
     - tests/test_measure.py checks the worst of unequal values in both orders with a negative error. The model's trimmed error will follow the same rule.
   * - 2
     - One p-well for MN1-MN4 would short the sources that the schematic keeps apart.
     - high
     - MN1 and MN2 have their bodies on Q1's emitter, and MN3 and MN4 on MN3's source, from the first schematic. Each pair gets its own p-well and common centroid in the layout.
     - The body connections are in analog/ptat_core.spice. The layout is pending.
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
