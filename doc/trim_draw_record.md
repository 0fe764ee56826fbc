# unaref trim record over a second draw of samples

The trim bench runs at tt over 100 mismatch samples drawn with seed 2, which signoff names 20001 and up (`make trim-draw`, mk/draw.mk, scripts/draw_record.py). They are not the 30 fixed samples of CI, so they show whether the trim rows hold beyond those. unaref_core is simulated from its extracted layout (Magic, capacitance only) and the other cells from their xschem netlists.

This record is of the circuit of commit 7218ade: `make trim-draw DRAW_JOBS=8` ran in a scratch clone at commit 66836c0, whose circuit files are those of 7218ade. The run was stopped by hand after 84 minutes, for lack of time in the session. By then 54 samples had finished and 15 were stopped part-way. Sample 20005 had spent 74 minutes on one start at 125 C (its point 15) without finishing, so a start at 125 C can still grind (design note 87). Samples 20071 to 20100 did not start. The rows below are judged over the 70 samples that started by `python3 scripts/draw_record.py` on that run folder, and each sample that did not finish counts as a sample without a figure, so every row reads missed. Over the 54 samples that finished, tc_trimmed_mismatch lies within 59.9 ppm/C (sample 20024) and tc_silicon_mismatch exceeds 100 ppm/C at 3 samples (111.4 ppm/C at its worst). The record of the circuit before the matching work (commit 3852766, 101.5 ppm/C at sample 20039) is in the history of this file and in the trial record of the matching work.

## Rows over the draw

The rows over the samples are judged below. A row is met only when every sample gave
its figure and every figure lies within the limits.

| Row | Limit | Worst | Sample | Outside | No figure | Status |
|---|---|---:|---:|---:|---:|---|
| vref_trimmed_mismatch | at least 597, at most 603 | 601.667 mV | 20008 | 0 | 16 | missed |
| tc_trimmed_mismatch | at most 100 | 59.926 ppm/C | 20024 | 0 | 16 | missed |
| tc_silicon_mismatch | at most 100 | 111.438 ppm/C | 20024 | 3 | 16 | missed |
| untrimmed_reach_mismatch | at least 554, at most 646 | 607.944 mV | 20040 | 0 | 16 | missed |

The figures of each of the 70 samples are listed below.

| Sample | code | vref_mv | tc_ppm | tc_silicon_ppm | vref_untrimmed_mv | Reason for no figure |
|---:|---:|---:|---:|---:|---:|---|
| 20001 | 17 | 600.219 / 600.223 / 600.23 | 44.559 | 101.244 | 597.085 |  |
| 20002 | 17 | 600.172 / 600.172 / 600.178 | 35.636 | 86.957 | 596.986 |  |
| 20003 | 15 | 599.265 / 599.241 / 599.226 | 39.09 | 5.512 | 602.402 |  |
| 20004 | 16 | 600.274 / 600.231 / 600.194 | 22.658 | 76.195 | 600.231 |  |
| 20005 |  |  |  |  |  | no figure printed |
| 20006 | 15 | 598.512 / 598.547 / 598.582 | 25.486 | 29.675 | 601.647 |  |
| 20007 | 14 | 599.402 / 599.372 / 599.35 | 46.372 | 8.837 | 605.729 |  |
| 20008 | 16 | 601.667 / 601.612 / 601.562 | 32.438 | 82.317 | 601.612 |  |
| 20009 | 17 | 598.991 / 598.937 / 598.897 | 33.291 | 88.076 | 595.818 |  |
| 20010 | 15 | 600.495 / 600.496 / 600.499 | 30.964 | 22.04 | 603.643 |  |
| 20011 | 16 | 598.928 / 598.87 / 598.819 | 14.887 | 42.966 | 598.87 |  |
| 20012 | 16 | 601.292 / 601.25 / 601.215 | 17.398 | 63.226 | 601.25 |  |
| 20013 | 16 | 598.963 / 598.953 / 598.952 | 20.976 | 69.863 | 598.953 |  |
| 20014 | 14 | 599.639 / 599.577 / 599.527 | 33.852 | 11.876 | 605.965 |  |
| 20015 | 16 | 600.786 / 600.693 / 600.62 | 15.205 | 47.062 | 600.693 |  |
| 20016 | 15 | 598.635 / 598.674 / 598.714 | 16.137 | 48.982 | 601.871 |  |
| 20017 | 16 | 601.428 / 601.486 / 601.543 | 21.281 | 70.697 | 601.486 |  |
| 20018 | 17 | 600.223 / 600.215 / 600.215 | 46.7 | 99.47 | 597.066 |  |
| 20019 | 17 | 599.624 / 599.694 / 599.726 | 28.034 | 81.852 | 596.524 |  |
| 20020 | 15 | 600.486 / 600.439 / 600.401 | 13.455 | 47.456 | 603.641 |  |
| 20021 | 16 | 601.419 / 601.366 / 601.319 | 17.899 | 66.388 | 601.366 |  |
| 20022 | 16 | 598.411 / 598.435 / 598.463 | 16.903 | 59.787 | 598.435 |  |
| 20023 | 14 | 599.397 / 599.382 / 599.368 | 42.134 | 6.461 | 605.84 |  |
| 20024 | 17 | 599.381 / 599.43 / 599.482 | 59.926 | 111.438 | 596.313 |  |
| 20025 | 16 | 598.49 / 598.463 / 598.438 | 15.798 | 59.39 | 598.463 |  |
| 20026 | 15 | 598.776 / 598.757 / 598.745 | 29.425 | 20.536 | 601.977 |  |
| 20027 | 16 | 599.446 / 599.494 / 599.533 | 14.194 | 43.852 | 599.494 |  |
| 20028 | 15 | 599.725 / 599.719 / 599.718 | 12.774 | 52.121 | 602.919 |  |
| 20029 | 17 | 600.133 / 600.18 / 600.23 | 44.31 | 99.677 | 597.096 |  |
| 20030 | 16 | 601.285 / 601.279 / 601.276 | 14.363 | 52.54 | 601.279 |  |
| 20031 | 14 | 598.529 / 598.478 / 598.433 | 53.023 | 10.612 | 604.824 |  |
| 20032 | 16 | 600.112 / 600.13 / 600.146 | 19.935 | 68.362 | 600.13 |  |
| 20033 | 14 | 598.851 / 598.833 / 598.822 | 53.053 | 12.093 | 605.176 |  |
| 20034 | 17 | 601.055 / 601.039 / 601.027 | 40.425 | 90.038 | 597.847 |  |
| 20035 | 16 | 600.243 / 600.254 / 600.264 | 19.658 | 66.774 | 600.254 |  |
| 20036 | 17 | 599.177 / 599.172 / 599.178 | 23.204 | 74.722 | 596.05 |  |
| 20037 | 16 | 601.06 / 601.009 / 600.965 | 16.961 | 62.425 | 601.009 |  |
| 20038 | 16 | 599.8 / 599.771 / 599.75 | 17.006 | 62.745 | 599.771 |  |
| 20039 | 16 | 599.955 / 599.902 / 599.86 | 14.346 | 55.448 | 599.902 |  |
| 20040 | 14 | 601.582 / 601.559 / 601.547 | 43.523 | 8.644 | 607.944 |  |
| 20041 | 16 | 600.353 / 600.393 / 600.425 | 22.5 | 71.936 | 600.393 |  |
| 20042 | 15 | 599.076 / 599.114 / 599.153 | 31.208 | 19.148 | 602.301 |  |
| 20043 | 15 | 600.818 / 600.682 / 600.563 | 12.905 | 42.756 | 603.883 |  |
| 20044 | 15 | 598.914 / 598.907 / 598.905 | 22.546 | 30.487 | 602.1 |  |
| 20045 | 17 | 601.385 / 601.342 / 601.305 | 25.025 | 72.881 | 598.174 |  |
| 20046 | 16 | 600.713 / 600.68 / 600.657 | 19.059 | 68.199 | 600.68 |  |
| 20047 |  |  |  |  |  | no figure printed |
| 20048 |  |  |  |  |  | no figure printed |
| 20049 |  |  |  |  |  | no figure printed |
| 20050 |  |  |  |  |  | no figure printed |
| 20051 |  |  |  |  |  | no figure printed |
| 20052 |  |  |  |  |  | no figure printed |
| 20053 |  |  |  |  |  | no figure printed |
| 20054 | 17 | 601.427 / 601.411 / 601.404 | 29.365 | 81.789 | 598.318 |  |
| 20055 | 17 | 598.461 / 598.533 / 598.603 | 33.537 | 90.505 | 595.378 |  |
| 20056 | 15 | 599.863 / 599.809 / 599.769 | 12.873 | 57.013 | 603.016 |  |
| 20057 | 15 | 599.31 / 599.255 / 599.212 | 22.007 | 30.914 | 602.451 |  |
| 20058 | 18 | 600.674 / 600.737 / 600.801 | 47.063 | 106.877 | 594.481 |  |
| 20059 | 17 | 599.898 / 599.911 / 599.914 | 24.6 | 77.923 | 596.821 |  |
| 20060 | 16 | 598.747 / 598.837 / 598.92 | 21.102 | 69.046 | 598.837 |  |
| 20061 | 17 | 601.207 / 601.147 / 601.102 | 23.279 | 73.589 | 598.058 |  |
| 20062 |  |  |  |  |  | no figure printed |
| 20063 | 16 | 601.507 / 601.429 / 601.357 | 12.949 | 43.076 | 601.429 |  |
| 20064 |  |  |  |  |  | no figure printed |
| 20065 |  |  |  |  |  | no figure printed |
| 20066 |  |  |  |  |  | no figure printed |
| 20067 |  |  |  |  |  | no figure printed |
| 20068 |  |  |  |  |  | no figure printed |
| 20069 |  |  |  |  |  | no figure printed |
| 20070 |  |  |  |  |  | no figure printed |
draw_record: vref_trimmed_mismatch missed
draw_record: tc_trimmed_mismatch missed
draw_record: tc_silicon_mismatch missed
draw_record: untrimmed_reach_mismatch missed
