# unaref start-up decision record

## 1. What the start-up decides

The start-up requests a start (s high) while its comparator (MC1 and MC2, a 16/2 lvt pair) sees node A no further below the replica node rr than its threshold, and lets go once the replica current through rr lifts rr above A by more than the release threshold. The threshold is set by the sink-to-tail ratio of MC4 against MCT and of MC0 against MCD, with MC5 adding hysteresis while s is high. Three states matter at ss, 1.62 V, -40 C, the corner with the least margin:

| State | rr - a | What s must do |
|---|---|---|
| No current (pg at vdd) | A stands on the push, rr at 0.15 mV | stay high |
| Dead zone (rr at 0.6 V, both PNPs off, a = rr / 0.97) | -19 mV | stay high |
| Working point (rr at 1.167 V) | 381 mV | stay low |

## 2. Run

benches/start_comparator.sp holds unaref_start alone, sets the replica current by a bisection of pg for each rr, and drives A at rr plus a slow ramp (1 mV/us) down and back up, so that each sample gives the release point and the fire point as rr - a. A state in which s never changes prints 1000. The record was made on commit 54c309b (the comparator as committed, with the push devices of that commit, which the bench does not use because it drives node A):

```
signoff sim crossings/unaref_start_offset.toml comparator --corner ss_cold --samples 200 --seed 7 -j 2 --out /tmp/runs/integ/rr4
```

It took 16.6 minutes wall and 15.4 minutes of user time. Both of its rows were met: start_release_dead 2.06 mV at worst (at least -19 mV), start_fire_work 133.56 mV at worst (at most 381 mV).

## 3. Results

The figures over the 200 samples are given below, as rr - a in mV.

| Figure | Mean | Sigma | Lowest | Highest |
|---|---|---|---|---|
| Release, no current | never releases | | | |
| Release, rr at 0.3 V | 17.93 | 5.82 | 2.39 | 34.63 |
| Release, dead zone (rr at 0.6 V) | 17.49 | 5.80 | 2.06 | 34.18 |
| Fire, dead zone | 4.54 | 5.49 | -10.31 | 19.26 |
| Fire, working point | 115.61 | 6.05 | 99.25 | 133.56 |

The margins in sigma of the threshold's own spread are given below.

| Margin | Distance of the mean | In sigma | Worst sample |
|---|---|---|---|
| Release against the dead zone (-19 mV) | 36.5 mV | 6.3 | 21.1 mV away |
| Release against the state with no current | never released in 200 samples | | |
| Fire against the working point (381 mV) | 265.4 mV | 43.9 | 247.4 mV away |
| Release against the working point | 363.5 mV | 62.7 | |

The threshold's sigma of 5.8 mV is about twice the pair's offset sigma of 2.7 mV, because MCT, MC4 and MC5 were halved in area (design note 76), which doubles the ratio's mismatch. Four sigma of it is 23 mV, inside the 36.5 mV to the dead zone.

## 4. What was not run

Sample 70080 landed on a false state of the start-up's resistor string at rr = 0.3 V (rr at 2.708 V, so its fire point there reads 1000); its dead-zone and working-point figures are normal and are kept in the table. The record covers the comparator alone at ss, 1.62 V, -40 C. The whole part's starts over the samples run in CI (rows startup_*_mismatch at tt, -40 and 125 C, and startup_*_mismatch_cold at ss_cold, -40 C). No other corner of the comparator was run over 200 samples.
