# unaref trial of the 16/80 mirror legs on the fast loop

## 1. Change

Design note 61 proposed mirror legs of two stacks of four 8/20 in series (16/80 a leg, 1280 um2 of gate on pg, four times today's 320 um2) to halve the current mismatch of the legs for the trimmed TC over mismatch. On the loop of the time (Miller compensation, about 30 kHz at tt) the larger gate load took the phase margin at ff_hot to 46.6 deg and the start peak to 660 to 752 mV. This trial puts the same legs on the cascode-compensated amplifier and the fast start-up of commit 54c309b. It is recorded and not kept: the committed core keeps two stacks of two 4/20.

## 2. Commands

The committed legs were run on the core's schematic (the trial needs a netlist change that the drawn core does not have):

```
signoff sim signoff/unaref.toml loop startup supply --corner tt,ss_cold,ff_hot --samples 0 --schematic -j 3 --out /tmp/runs/integ/leg_base
```

For the trial each run folder's deck and cells were copied, the six mirror stacks in cells.spice were rewritten as four pfet_01v8_lvt 8/20 in series (scratch script /tmp/runs/integ/tools/legs1680.py, not committed), and each copy was run with signoff's own ngspice settings:

```
SPICE_USERINIT_DIR=/tmp/runs/integ/leg_base/spice ngspice -b run.sp
python3 scripts/settle.py startup_vref.txt --name settle_us --origin 1e-6 --peak peak_mv --low low_mv
```

## 3. Results

The figures of the loop at the three corners and of the start at 1.62 V, both temperature ends, are given below (committed legs / 16/80 legs). The peak row of the project is 630 mV and the phase-margin row 50 deg.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| DC gain at 1 Hz | 93.8 / 93.8 dB | 91.0 / 91.2 dB | 87.8 / 87.7 dB |
| Unity-gain frequency | 63.2 / 62.8 kHz | 52.3 / 53.6 kHz | 71.4 / 71.4 kHz |
| Phase margin | 88.8 / 77.7 deg | 93.3 / 84.9 deg | 86.3 / 70.7 deg |
| Start settling, -40 C | 64.9 / 71.3 us | 84.2 / 78.6 us | 48.8 / 60.7 us |
| Start settling, 125 C | 47.6 / 67.7 us | 62.8 / 77.2 us | 38.0 / 57.8 us |
| Start peak, -40 C | 599.3 / 733.5 mV | 599.9 / 599.9 mV | 598.7 / 738.4 mV |
| Start peak, 125 C | 599.7 / 788.7 mV | 600.4 / 749.9 mV | 598.9 / 798.6 mV |

## 4. What it shows

The loop carries the larger legs. The unity-gain frequency is set by the cascode compensation and not by the gate load on pg, so it does not move, and the phase margin keeps 20 deg or more above its row at every corner. The start does not carry them: five of six starts overshoot to 734 to 799 mV, against 599 to 600 mV with the committed legs. The start-up's kick, push and bias floor were sized for the committed legs, and with four times the gate area on pg the core current runs behind pg, so the loop takes over late and overshoots. The matching work that takes the larger legs must scale the start-up with them (the kick detector and the bias floor, as design note 63 did for the slower loop) and show the peak rows again.

Not run for the trial: the supply bench (restart after pd), the ramp and dip, the operating point, the trim bench and the samples.
