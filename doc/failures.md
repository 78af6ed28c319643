# Design failures

Each entry is a failure met while the circuit, its benches or its measurements were built, with its cause and the fix that is now in the sources.

## Kit parameters shadowed by deck parameters

A scratch deck with top-level `.param wc=... lc=...` stopped with "Undefined parameter swx_nrds". The kit's subcircuits use names such as `wc`, `lc`, `w`, `l` and `nf` for their own parameters, and a global parameter of the same name breaks their evaluation. Deck parameters now carry prefixed names (`vsupply`, `core_current`).

## Q8 built with `mult=8`

The first core used one `sky130_fd_pr__pnp_05v5_W3p40L3p40` instance with `mult=8` for Q8. The kit's subcircuit accepts `mult` but its bipolar line does not use it, so Q8 was one unit. ΔVBE fell to 2 mV and the core ran at 0.3 uA instead of 4 uA. Q8 is now eight instances, which also gives each unit its own mismatch draw.

## MN1 in triode

With MN1 at W/L = 200/4 and the cascode MN3 at 200/0.5, MN1 had only 25 mV across it at tt. Short nfet_01v8_lvt devices have a higher threshold in this kit, so a short wide cascode does not drop VGS as far as its W/L suggests. MN1 and MN2 are now 100/8 (800 um²) and MN3 and MN4 are 400/1, which gives MN1 about 90 mV at tt.

## Start-up released during the supply ramp

The first start-up sensed ng with an inverter. It switched off when ng passed 0.5 V, which happened while vdd was still near 0.9 V. The core then sat at about 60 nA and took 150 us to reach its current, because ng carries about 20 pF of gate capacitance.

The second start-up compared a one-tenth copy of the mirror current with a weak pull-up. Pulling pg down raised that copy at once, so the start-up let go before ng had charged. In the whole loop at ss_cold, where pg and pc also drive the comparator tail, it pulsed every 6 us and the oscillator first ran 16 us after the supply ramp.

The start-up now senses a one-eighth replica of the MN1 branch (MS2 on ng with its own pnp). ng integrates the forced current, so the start-up lets go only when the loop holds a real current. Its pull-down returns to that pnp's emitter, so it is fully off once the core runs. The oscillator now runs 7 us after the ramp at ss_cold, and the start-up's leakage into pg is 1.7 pA at ff and 125 C.

## Core loop read through an unloaded break

The first core_loop bench broke the loop with a 1 TH inductor and a 1 TF capacitor at the gates of MN2 and MN4. The ng node then lost the gate capacitance of MN2 and MN4, and capacitive feedthrough read -1.4 dB at 630 MHz, which failed the -3 dB row although the DC loop gain is -5.8 dB. The bench now injects a voltage and then a current at the break and combines them, so that both sides keep their real loads. The bench reads -5.8 dB at tt with the peak at DC.

## Reset latch resolving back to set

The timer that clears the reset latch was discharged directly from the latch output. The clear pulse therefore ended while q was half way down, and the latch settled back to the set state with trip low, which gave a second osc pulse 50 ns later. The timer reset is now taken from a copy of the latch output delayed by two slow inverters, so the clear input stays high until the latch has settled.

## Trapezoidal ringing on the latch

With the trapezoidal rule and 1 ns steps, the latch nodes rang from step to step and the latch flipped with no trip, about once in 20 periods at -40 C. Every whole-loop bench now runs with Gear integration.

## Frequency from an irregular pulse train

A double pulse added one edge to a 15 us window, and the frequency read 1.72 MHz where the periods gave 1.60 MHz. The trim error at 27 C then read 25 C. The frequency is now refused when the period spread exceeds 10%.

## Time step bias

With a 2 ns step limit the loop frequency read up to 0.4% high, and the error moved from one temperature to the next. At 1 ns with Gear integration the frequency reads 0.3% above a 0.25 ns run at -40, 27 and 100 C alike, which the trim takes out as a gain.

## Comparator output threshold against supply

A CMOS inverter after the five-transistor stage moved its threshold by about 50 mV from 1.7 V to 1.95 V, which moved the comparator delay by 1.3 to 3 ns. The output stage is now an NMOS with a pull-up current copied from pg, whose threshold moves by a few millivolts.

## Comparator resting level at ff and hot

With the input pair's n-well on the tail, the stage output rested at 0.82 V at ff and 125 C, too close to the output threshold, and the loop ran at a wrong period. The pair's n-well is now on vdd, and the body effect lifts the resting level to about 1 V.

## Ramp capacitance

The comparator's input pair adds about 0.6 pF to the ramp node, and the loop ran at 1.60 MHz at tt with a 46 x 46 um C_ramp. C_ramp is now 43 x 43 um, and the loop runs at 1.80 MHz.

## Bench faults

The supply bench lost its first reading, because ngspice's `reset` opens a new plot and a vector from the earlier one is gone. Each reading is now printed right after its own analysis.

The convert bench took its own figure line `conversion_error = 0` for an ngspice error message. ngspice failures are now matched by their own words (a line starting with "Error", "fatal", "Timestep too small"), and a test holds figure lines apart from them.

Stretch rows listed as NAME:spec:ROW in signoff/pending were refused by the sign-off run, because nothing fails under a stretch row. They are listed under the project's own keys instead.

## Open: core current above 100 C at ff

At ff, 1.95 V and 125 C the core current is 4.8% above PTAT compared with 100 C, so the two-point trim reads 17.6 C high at 125 C and the fast conversion 14.5 C high. Of that, about 2.4% is the mirror ratio: MP3 is 33 mV inside triode, and the mirror output (MP4) runs 5.7% above its input (MP3) at 125 C against 3.3% at 100 C. The rest is ΔVBE rising 1.3% above Vt·ln 8, which follows the pnp's base current at the low current density of the Q8 units. MP1 and MP3 share the primary's VSG (VSD1 + VSD3 = VSG1), and at ff and 125 C that VSG is too small for both saturation voltages with the Rb that ss_cold needs.

Attempt 1 (scratch runs of the trim bench at ff_hot on the schematic): Rb cut from 30 to 22 kOhm brought MP3 to the edge of saturation (-1 mV) and the 125 C error from 17.6 to 13.9 C, while MP1's margin at ss_cold fell from 40 to 23 mV. The row stays open.

## Open: supply shift

From 1.7 V to 1.95 V at tt, MN1's current rises 2.1%, MN2's 1.2% and the output leg's 1.7% (operating points of therm_core at 27 C). The mirror ratio moves 0.9% because MP1 and MP2 sit 104 mV from the rail, near the knee of weak-inversion saturation, and the MP4 cascode lets x2 follow vdd by 4 mV more than x1. The ratio change reaches the PTAT current through ΔVBE and the MN1/MN2 offset. The row stays open at 5.67 C.
