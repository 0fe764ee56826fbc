# unaref CI time record

`.ci/run` ran on a clean clone of commit 8466989 with an empty HOME on this machine (8 cores), while a `make crossings` run and simulations of other work shared it at the lowest priority. It took 22 min 32 s of wall time, 143.8 minutes of user time and 3.2 minutes of system time. In that run the model bench stopped at once with a type error at its three corners and under the planted fault sel_pins_exchanged (design note 82), so the run is about 10 core-minutes short of a whole one: in the run of commit 3c8f671 those benches took 6.1 and 4.2 minutes of wall-time sum. The run of commit 2240263 took 34 min 28 s and 163.4 core-minutes while other work shared the machine at normal priority for its first 12 minutes.

`.ci/run` on a clean clone of commit bfaa98f, on the same machine with three other simulations running, took 97 min 58 s of wall time and 415.2 minutes of user time. The core time of commit 8466989 is 0.35 of it (143.8 against 415.2 minutes), and about 0.37 with the model benches added back.

The tables below were written by `python3 scripts/bench_times.py build/signoff/unaref` from the run of commit 8466989.

The table below gives the wall time of every bench run of the signoff run in /work/ci_final3/main/build/signoff/unaref, summed for each bench, from the file times of each run folder (creation of the log to its newest file). Benches of a planted fault are listed under the fault.

| Group | Bench | Runs | Wall sum (min) | Share (%) | Mean (s) | Longest (s) |
|---|---|---:|---:|---:|---:|---:|
| spec | trim | 33 | 91.3 | 56.3 | 165.9 | 209.4 |
| spec | startup | 96 | 26.2 | 16.1 | 16.4 | 66.5 |
| spec | openpins | 6 | 7.4 | 4.6 | 74.3 | 86.4 |
| spec | amp | 30 | 7.1 | 4.4 | 14.3 | 20.8 |
| spec | supply | 7 | 6.7 | 4.2 | 57.9 | 86.6 |
| spec | dip | 6 | 6.3 | 3.9 | 62.5 | 81.3 |
| spec | loop | 3 | 4.5 | 2.7 | 89.0 | 92.7 |
| spec | ramp | 6 | 3.5 | 2.1 | 34.5 | 38.6 |
| fault amp_inputs_swapped | startup | 6 | 2.9 | 1.8 | 28.8 | 50.0 |
| spec | psrr | 3 | 2.0 | 1.2 | 40.2 | 82.0 |
| spec | oppoint | 8 | 1.5 | 0.9 | 11.2 | 15.7 |
| spec | flow | 1 | 1.4 | 0.9 | 87.0 | 87.0 |
| spec | linestep | 3 | 0.9 | 0.6 | 18.5 | 20.9 |
| fault bias_leg_wide | supply | 1 | 0.3 | 0.2 | 20.6 | 20.6 |
| spec | model | 3 | 0.1 | 0.0 | 1.3 | 1.6 |
| fault sel_pins_exchanged | model | 3 | 0.0 | 0.0 | 0.9 | 0.9 |
| spec | logic | 1 | 0.0 | 0.0 | 1.3 | 1.3 |
| fault trimdec_bits_exchanged | logic | 1 | 0.0 | 0.0 | 0.8 | 0.8 |
| all | | 217 | 162.1 | 100.0 | | |

signoff's own time for each check is given in the next table (report.json).

| Check | Wall (s) |
|---|---:|
| spec | 1233 |
| faults | 91 |
