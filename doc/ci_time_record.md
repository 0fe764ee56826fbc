# unaref CI time record

`.ci/run` ran on a clean clone of commit 32a2e94 with an empty HOME on this machine (8 cores). It took 32 min 16 s of wall time, 203.0 minutes of user time and 2.4 minutes of system time; for its first minutes a `signoff sim` of the loop bench at three corners and two copies of one loop deck ran beside it. The run of commit 8466989 took 22 min 32 s and 143.8 core-minutes on the same machine, so this one took 1.41 times its core time, mostly in the trim bench, whose sample takes 248 s on average against 166 s then. The run of commit ac38cef took 58 min 52 s and 293.2 core-minutes while a trim run over the second draw shared the machine for 32 minutes, and the run of commit 04eece0 shared it with the second draw for most of its length.

The tables below were written by `python3 scripts/bench_times.py build/signoff/unaref` from the run of commit 32a2e94.

The table below gives the wall time of every bench run of the signoff run in build/signoff/unaref, summed for each bench, from the file times of each run folder (creation of the log to its newest file). Benches of a planted fault are listed under the fault.

| Group | Bench | Runs | Wall sum (min) | Share (%) | Mean (s) | Longest (s) |
|---|---|---:|---:|---:|---:|---:|
| spec | trim | 33 | 136.2 | 62.3 | 247.6 | 290.8 |
| spec | startup | 96 | 23.7 | 10.8 | 14.8 | 20.8 |
| spec | openpins | 6 | 8.7 | 4.0 | 86.7 | 203.7 |
| spec | amp | 30 | 8.5 | 3.9 | 17.0 | 21.1 |
| spec | model | 3 | 7.5 | 3.4 | 149.3 | 188.2 |
| spec | supply | 7 | 7.1 | 3.2 | 60.5 | 65.3 |
| fault sel_pins_exchanged | model | 3 | 4.8 | 2.2 | 95.5 | 100.3 |
| spec | dip | 6 | 4.2 | 1.9 | 41.7 | 46.6 |
| spec | loop | 3 | 4.0 | 1.8 | 80.5 | 86.3 |
| spec | ramp | 6 | 3.0 | 1.4 | 30.4 | 34.9 |
| fault amp_inputs_swapped | startup | 6 | 2.9 | 1.3 | 28.8 | 48.4 |
| spec | oppoint | 8 | 2.8 | 1.3 | 20.7 | 26.8 |
| spec | linestep | 3 | 1.7 | 0.8 | 34.7 | 37.0 |
| spec | flow | 1 | 1.6 | 0.7 | 98.1 | 98.1 |
| spec | psrr | 3 | 1.3 | 0.6 | 25.0 | 28.7 |
| fault bias_leg_wide | supply | 1 | 0.8 | 0.4 | 46.9 | 46.9 |
| spec | logic | 1 | 0.0 | 0.0 | 2.1 | 2.1 |
| fault trimdec_bits_exchanged | logic | 1 | 0.0 | 0.0 | 1.1 | 1.1 |
| all | | 217 | 218.7 | 100.0 | | |

signoff's own time for each check is given in the next table (report.json).

| Check | Wall (s) |
|---|---:|
| spec | 1703 |
| faults | 190 |
