## Misses

The rows missed at the crossings, and the runs that gave no value, are
listed in the table below with their cause. Causes and figures are taken
from doc/design_notes.rst (notes 43 and 44), and every miss is also in
signoff/pending.

| Crossing | Row | Figure | Limit | Cause | Pending key |
|---|---|---|---|---|---|
| fs_hot | psrr_1khz | 34.5 dB | at least 40 dB | loop gain 52.4 dB: the lvt MQ at fs and 125 C pushes x1 to the edge of the load mirror (amplifier, note 44) | crossings-fs-hot |
| fs_hot | psrr_margin | 34.5 dB | at least 46 dB | as psrr_1khz | crossings-fs-hot |
| ff_hot_low | psrr_margin | 41.5 dB | at least 46 dB | loop gain 57.5 dB (amplifier, note 40) | crossings-ff-psrr |
| ff_passive_high | psrr_margin | 42.0 dB | at least 46 dB | loop gain 58.6 dB (amplifier, note 40) | crossings-ff-psrr |
| fs_cold, fs_hot | tc_trimmed, tc_silicon | no value (176.6 and 170.0 ppm/C with the start-up before note 42) | at most 100 ppm/C | Vref falls to 583 mV at 125 C, as psrr_1khz; this run stopped on a false state at 75 C | crossings-fs-tc |
| ss_cold, ff_hot_low, sf_cold, sf_hot | every trim row | no value | | one start of the trim bench on a false state of the core's resistors (note 43) | crossings-trim, and the unaref rows at ss_cold |

The startup, supply, ramp, dip and oppoint rows sweep -40 and 125 C
themselves, so the cold and hot crossings of sf and fs run the same points
at those benches. fs at 125 C ends every start at 579.2 mV, inside
startup_final's 550 to 650 mV but 17 mV below sf, for the reason of
psrr_1khz. supply_current_stretch (5 uA) is missed at five crossings, with
6.15 uA at ff_hot_low; it gates nothing.
