# Corner crossings

Each block's shortest bench was run once outside CI at the crossings that the specification's ranges allow, by `make crossings SIMFLAGS=--schematic` with the corners of `benches/extra.toml`:

| Crossing | Process | Amplitude | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_3v3 | ss | 3.3 V | -40 C | high |
| ff_hot_2v0 | ff | 2.0 V | 85 C | low |
| ss_passives_low | ss | 2.0 V | -40 C | low |
| ff_passives_high | ff | 3.3 V | 85 C | high |

## What was run

The run was made on the schematic, on commit f7e3303 of 2026-12-22, with the benches ready, droop and pce. It covered the first three crossings for ready and droop and the first two for pce. The rest of the run was stopped so that the whole sign-off run of the final cells could use the machine. The cells changed after f7e3303 (the comparator's ramp fix, the on integrator at 7/24 and the drawn loop), so these figures describe that commit only. The path and calstep benches, the ff_passives_high crossing and pce at ss_passives_low were not run. They stay to be run.

## Results

| Crossing | Bench | Result |
|---|---|---|
| ss_cold_3v3 | ready | READY falls at 1.487 V, CALRDY at 1.637 V and rises at 1.698 V, as at slow_cold |
| ss_cold_3v3 | droop | droop 0.190 mV at 85 C, acquisition 102.5% |
| ss_cold_3v3 | pce | PCE 90.3% and VCR 95.7% at 3.3 V; at 3.0 V PCE 90.2%, settle 0.52 us, overshoot 7.5%, one pulse a side a cycle |
| ff_hot_2v0 | ready | READY falls at 1.283 V and CALRDY at 1.469 V, below the rows set at slow_cold, as expected at ff and 85 C |
| ff_hot_2v0 | droop | droop 0.160 mV at 85 C, acquisition 102.5% |
| ff_hot_2v0 | pce | PCE 87.3% and VCR 91.3% at 2.0 V, one pulse a side a cycle; at 3.0 V PCE 88.6%, settle 1.47 us, overshoot 22.0% on the off loops |
| ss_passives_low | ready | as at slow_cold |
| ss_passives_low | droop | droop 0.143 mV at 85 C, acquisition 102.9% |

No block stopped working at these crossings. The ready thresholds at ff_hot_2v0 lie below the limits that rows ready_fall and calrdy_fall set at slow_cold, which is where those rows apply: the comparator, driver and loops are faster at ff and 85 C, and the rectifier switches there with one pulse a side a cycle at 2.0 V. The off loops' overshoot at ff_hot_2v0 and 3.0 V is the same fault as row cal_overshoot at fast_hot on that commit, which the comparator's ramp fix addressed afterwards.
