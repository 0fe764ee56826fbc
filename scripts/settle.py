#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# settle.py  Settling time of Vref from a wrdata file
# ------------------------------------------------------------------------------
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

BAND = 0.01


def main():
    parser = argparse.ArgumentParser(description="Print the time to the last entry into 1% of the final value, and the peak and dip.")
    parser.add_argument("waveform", help="two-column wrdata file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--name", required=True, help="figure name to print, in us")
    parser.add_argument("--origin", type=float, default=0.0, help="time origin in s")
    parser.add_argument("--until", type=float, default=None, help="ignore samples after this time in s")
    parser.add_argument("--peak", help="also print the highest value after the origin under this name, in mV")
    parser.add_argument("--low", help="also print under this name, in mV, the lowest value after the signal first reaches --reach of its final value")
    parser.add_argument("--reach", type=float, default=0.9, help="share of the final value that starts the window of --low")
    parser.add_argument("--since", type=float, default=None, help="start of the window for --peak and --low in s, the origin by default")
    parser.add_argument("--floor", type=float, default=0.3, help="final value in V below which the part never started")
    parser.add_argument("--quiet", type=float, default=50e-6, help="last span of the run in s that must move by less than a tenth of the band")
    args = parser.parse_args()

    path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), args.waveform)
    try:
        times, values = measure.read_sweep(path)
        if args.until is not None:
            kept = [(t, v) for t, v in zip(times, values) if t <= args.until]
            times, values = [t for t, _ in kept], [v for _, v in kept]
        since = args.origin if args.since is None else args.since

        # A part that never starts, or is still moving at the end, gets the
        # run's length, so that its rows fail on a figure.
        settle_s = measure.settle_time(times, values, args.origin, BAND, args.floor)
        if measure.still_moving(times, values, args.quiet, BAND / 10):
            settle_s = times[-1] - args.origin

        peak = measure.peak_after(times, values, since) if args.peak else None
        low = measure.low_after_reach(times, values, args.reach, since) if args.low else None
    except measure.MeasureError as error:
        sys.exit(f"settle: {error}")
    print(f"{args.name} = {settle_s * 1e6:.3f}")
    if args.peak:
        print(f"{args.peak} = {peak * 1e3:.2f}")
    if args.low:
        print(f"{args.low} = {low * 1e3:.2f}")


if __name__ == "__main__":
    main()
