# unaref trim-coverage yield record

The yield comes from the real-number model of unaref (`rtl/unaref_model.sv`)
through its numpy twin (`scripts/model_twin.py`), whose agreement with the
SystemVerilog model is held by `tests/test_model.py` to 0.1 uV at six points
of code, temperature and supply. Every figure below is a model figure unless
it is marked as a transistor figure.

## 1. Method

The nominal parameters are those of the model bench at tt, from its own
block decks and whole-part starts (`make model-params`, which runs
`signoff sim signoff/unaref.toml model --corner tt --samples 0 -j 2` and keeps
`model_params.json` under `build/model/tt/`). Each sample draws the kit's
device mismatch as the error budget states it (sections 2 and 4), as listed
below.

| Element | Drawn as | Sigma |
|---|---|---|
| R2a, R2b, R3 | each chain, 4.64 % um over sqrt(W L) of its segments | 0.071 %, 0.071 %, 0.10 % |
| R1 string | each of the 31 tap segments and R1B on its own | 1.1 % a segment, 0.24 % R1B |
| Q1, Q2 | Is and xti = 5 (1 + mm_is) from one draw, beta apart; Q2 the mean of eight units | Is 0.22 %, beta 2.5 % |
| Mirror legs A, B, OUT | current of each leg, 10.89 mV um over sqrt(320 um2) at 4.5 /V | 0.27 % |
| Amplifier offset | pair 180/8 (0.41 mV), fold sinks (0.33 mV), load mirror (0.43 mV) | 0.68 mV |
| Offset drift | linear in temperature | 0.13 mV RMS from -40 to 125 C |

Each sample is trimmed at 27 C and 1.8 V to the code nearest 600 mV, then
judged on 600 ± 3 mV at 1.62, 1.8 and 1.98 V (27 C) and on the box-method TC
from -40 to 125 C on a 5 C grid, once with the resistors as ngspice simulates
them (kit TC) and once with the kit's res_xhigh_po tc1 and tc2 (silicon TC).
Process corners are not drawn.

## 2. Result

The command below draws 100,000 samples with seed 1 in about 70 s.

```
make yield TRIM_SAMPLES=/tmp/runs/trim30/spec/trim
```

It ran on the model branch, whose circuit is that of commit f8121f5. The fractions of the samples that meet each row are given below.

| Row | Limit | Fraction |
|---|---|---|
| untrimmed Vref (code 16) within the reach of the codes | 554 to 646 mV | 100.000 % |
| trimmed Vref at 27 C, 1.62 to 1.98 V | 600 ± 3 mV | 100.000 % |
| kit TC after trim | 100 ppm/C | 99.793 % |
| kit TC after trim (stretch) | 40 ppm/C | 73.474 % |
| silicon TC after trim | 100 ppm/C | 89.006 % |
| silicon TC after trim (stretch) | 40 ppm/C | 26.340 % |

The trimmed output misses no sample, because the largest untrimmed error
(577.2 to 623.1 mV) stays well inside the reach and the chosen codes run from
9 to 24, never an end code. The accuracy rows and the TC rows are therefore
met together exactly where the TC row is met. The TC rows set the yield, and
the silicon TC misses 100 ppm/C in 11 % of the samples.

## 3. Against the transistor samples

The transistor figures come from the trim bench over 30 fixed-seed samples
at tt (`signoff sim signoff/unaref.toml trim --corner tt --samples 30`), of
which 29 gave figures. Sample 10 stopped on a false state of the behavioural
resistors at 100 C and is left out. The statistics are compared below.

| Figure | Model mean | Model sigma | Transistor mean | Transistor sigma | Transistor range |
|---|---|---|---|---|---|
| untrimmed Vref, code 16 | 599.33 mV | 5.26 mV | 600.40 mV | 3.87 mV | 594.7 to 608.8 mV |
| kit TC after trim | 34.6 ppm/C | 14.8 ppm/C | 37.7 ppm/C | 23.3 ppm/C | 14.2 to 105.0 ppm/C |
| silicon TC after trim | 61.8 ppm/C | 29.6 ppm/C | 58.4 ppm/C | 34.6 ppm/C | 12.3 to 141.8 ppm/C |

The fractions above the TC limits are compared below.

| Row | Model | Transistors |
|---|---|---|
| kit TC above 100 ppm/C | 0.2 % | 1 of 29 (3.4 %) |
| kit TC above 40 ppm/C | 26.5 % | 7 of 29 (24 %) |
| silicon TC above 100 ppm/C | 11.0 % | 3 of 29 (10.3 %) |
| silicon TC above 40 ppm/C | 73.7 % | 17 of 29 (59 %) |

The means agree within 1.1 mV and 3.4 ppm/C. The model's untrimmed spread is
1.36 times that of the transistors. Most of the excess is the amplifier
offset, whose error-budget sigma of 0.68 mV is above the 0.52 mV that the amp
bench gives over its 30 samples. With 0.52 mV the model gives 4.60 mV
(20,000 samples, same seed). The TC spreads go the other way: the model
gives 0.64 (kit) and 0.86 (silicon) of the transistor sigma, so the model's
offset drift (0.13 mV RMS, linear) understates the drift of the amplifier
samples. The silicon fraction above 100 ppm/C agrees (11.0 % against 3 of
29), while 29 samples cannot tell 0.2 % from 3.4 % for the kit TC. Above
40 ppm/C the model counts more silicon misses (73.7 % against 59 %). The
30-sample transistor run is the binding check. The model's yield is an
estimate of the rates behind it.

The box grids differ: the trim bench takes seven temperatures (-40, -10, 27,
50, 75, 100, 125 C) and the model 34, which can only give the model the
larger box.
