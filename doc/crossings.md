# Crossing corners

The sign-off corners pair slow process with cold and fast process with hot. The crossings below pair them the other way, or pair the passives against the transistors, and each block's shortest bench (headroom, comparator_delay, osc) runs once at each. You run them with `make crossings`, which reads crossings/therm_crossings.toml (the sign-off configuration plus these four corners) and leaves every run's output in build/crossings/summary.txt. CI does not run them.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_fast_rc | ss | 1.7 V | -40 C | fast (low R and C) |
| ff_hot_1v7_slow_rc | ff | 1.7 V | 125 C | slow (high R and C) |
| ss_hot_1v7 | ss | 1.7 V | 125 C | typical |
| ff_cold_1v95 | ff | 1.95 V | -40 C | typical |

## Results

The figures come from one `make crossings` run on the design with the faster output and idle inverters and the wider timer detector (design failures, Supply shift at slow transistors with fast passives), with every block drawn and extracted: headroom on therm_core, comparator_delay on the comparator and the reset switch, and osc on the flat extraction of the analog top. The headroom bench sweeps -40, 27 and 125 C at 1.7 V and 1.95 V at each crossing's process and passives, so its cold and hot columns are read at those temperatures. The comparator_delay bench runs at the crossing's temperature and gives its figures at 1.7 V, against the bench's own period.

| Crossing | MN4 at -40 C, 1.7 V | MP3 at 125 C | Mirror ratio from its 27 C value | Comparator delay, reset pulse | Loop delay | osc frequency |
|---|---|---|---|---|---|---|
| ss_cold_fast_rc | 1.5 VT | 9.6 VT | -0.09% to +0.19% | 15.6 ns, 5.8 ns | 3.9% | 1.794 MHz |
| ff_hot_1v7_slow_rc | 9.8 VT | 4.3 VT | -0.10% to +0.20% | 11.2 ns, 4.8 ns | 2.9% | 1.844 MHz |
| ss_hot_1v7 | 1.9 VT | 9.3 VT | -0.10% to +0.27% | 12.5 ns, 5.3 ns | 4.0% | 2.288 MHz |
| ff_cold_1v95 | 9.3 VT | 4.6 VT | -0.10% to +0.19% | 15.7 ns, 5.2 ns | 2.9% | 1.420 MHz |

Every block works at every crossing. The loop oscillates within the 0.7 to 4 MHz that the counter takes, the comparator trips, the reset switch empties the ramp on every period, and the comparator's loads swap exactly once in every period of the osc bench's settled window (rows load_swap_every_period and load_swap_once).

Three figures fall short of the plan, and all stay on the list of open items. Two belong to the core mirror's window, which the design failures record (Core mirror out of its operating window). At ss and -40 C with 1.7 V, MN4 has 1.5 VT with fast passives (2.2 VT at ss_cold), because the fast passives raise the core current and with it VSG1. At ff and 125 C with 1.7 V and slow passives, MP3 has 4.3 VT against the 4.5 VT rule. The loop delay reaches 3.9% of the period at ss_cold with fast passives and 4.0% at ss_hot_1v7, against the plan's 3%. None of them stops the loop. The mirror ratio stays within 0.3% of its 27 C value at every crossing.

The osc runs at ss_hot_1v7 and ff_cold_1v95 end with exit 1, because `signoff sim` also judges the osc_typical row there, which the specification sets at the typical corner only (1.5 to 2.1 MHz at tt, 1.8 V and 27 C). The frequencies of 2.288 and 1.420 MHz are those of a die at 125 C and -40 C, so that miss is no fault of the blocks.

An earlier drawing of the top gave a second reset pulse every sixth or seventh period at ff_cold_1v95 (design failures, Second reset pulse at ff and -40 C). The run above has one pulse in every period at every crossing.

The supply shift is held at one more crossing in CI, slow transistors at 27 C with fast and with typical passives (signoff/therm_supply.toml), where the logic along the loop moves the period most with the supply.
