# Crossing corners

The sign-off corners pair slow process with cold and fast process with hot. The crossings below pair them the other way, or pair the passives against the transistors, and each block's shortest bench (headroom, comparator_delay, osc) runs once at each. You run them with `make crossings`, which reads crossings/therm_crossings.toml (the sign-off configuration plus these four corners) and leaves every run's output in build/crossings/summary.txt. CI does not run them.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_fast_rc | ss | 1.7 V | -40 C | fast (low R and C) |
| ff_hot_1v7_slow_rc | ff | 1.7 V | 125 C | slow (high R and C) |
| ss_hot_1v7 | ss | 1.7 V | 125 C | typical |
| ff_cold_1v95 | ff | 1.95 V | -40 C | typical |

## Results

The figures come from one `make crossings` run on the extracted therm_core, with the comparator and the reset switch as schematics. The headroom bench sweeps -40, 27 and 125 C at 1.7 V and 1.95 V at each crossing's process and passives, so its cold and hot columns are read at those temperatures. The comparator_delay bench runs at the crossing's temperature and gives its figures at 1.7 V, against the bench's own period.

| Crossing | MN4 at -40 C, 1.7 V | MP3 at 125 C | Mirror ratio from its 27 C value | Comparator delay, reset pulse | Loop delay | osc frequency |
|---|---|---|---|---|---|---|
| ss_cold_fast_rc | 1.4 VT | 9.6 VT | -0.22% to +0.32% | 13.4 ns, 4.3 ns | 3.3% | 1.925 MHz |
| ff_hot_1v7_slow_rc | 10.0 VT | 4.2 VT | -0.17% to +0.43% | 6.7 ns, 3.8 ns | 1.8% | 1.867 MHz |
| ss_hot_1v7 | 1.8 VT | 9.3 VT | -0.17% to +0.40% | 8.8 ns, 3.9 ns | 2.9% | 2.415 MHz |
| ff_cold_1v95 | 9.6 VT | 4.5 VT | -0.23% to +0.39% | 13.6 ns, 4.0 ns | 2.4% | 1.445 MHz |

Every block works at every crossing. The loop oscillates within the 0.7 to 4 MHz that the counter takes, the comparator trips and the reset switch empties the ramp on every period.

Two figures fall short of the plan's window, and both belong to the core mirror's window that doc/failures.md records. At ss and -40 C with 1.7 V, MN4 has 1.4 VT with fast passives (2.2 VT at ss_cold), because the fast passives raise the core current and with it VSG1. At ff and 125 C with 1.7 V and slow passives, MP3 has 4.2 VT against the 4.5 VT rule. Neither stops the loop, and both stay listed with the window in signoff/pending.

The osc runs at ss_hot_1v7 and ff_cold_1v95 end with exit 1, because `signoff sim` also judges the osc_typical row there, which the specification sets at the typical corner only (1.5 to 2.1 MHz at tt, 1.8 V and 27 C). The frequencies of 2.415 and 1.445 MHz are those of a die at 125 C and -40 C, so that miss is no fault of the blocks.
