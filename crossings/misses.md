## Misses

The one row missed at the crossings is listed in the table below with its
cause, and it is also in signoff/pending.

| Crossing | Row | Figure | Limit | Cause | Pending key |
|---|---|---|---|---|---|
| ff_passive_high, -40 C | dip_low_peak | 645.5 mV | at most 630 mV | not analysed yet; the start-up's supply hold (design note 42) lets Vref rise while the supply returns from 0.6 V with ff devices and high passives at -40 C, and the part settles at 597.9 mV | crossings-dip-ff |

Every trim run gave a figure at every crossing, with the TC after trim at
most 41.4 ppm/C (fs_cold) as the kit simulates it. The psrr figures are
47.97 dB at fs_hot and more elsewhere, so the misses of the earlier record
at fs_hot, ff_hot_low and ff_passive_high no longer stand with the
amplifier of design notes 45 to 47. The startup, supply, ramp, dip and
oppoint rows sweep -40 and 125 C themselves, so the cold and hot crossings
of sf and fs run the same points at those benches. supply_current_stretch
(5 uA) and tc_stretch (40 ppm/C) are missed at some crossings, 6.22 uA at
ff_hot_low and 41.4 ppm/C at fs_cold; they gate nothing.
