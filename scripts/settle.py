#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# settle.py  Settling time of Vref from a wrdata file
# ------------------------------------------------------------------------------
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Print the time to the last entry into 1% of the final value, and the peak and dip.")
    parser.add_argument("waveform", help="two-column wrdata file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--name", required=True, help="figure name to print, in us")
    parser.add_argument("--origin", type=float, default=0.0, help="time origin in s")
    parser.add_argument("--until", type=float, default=None, help="ignore samples after this time in s")
    parser.add_argument("--peak", help="also print the highest value after the origin under this name, in mV")
    parser.add_argument("--low", help="also print under this name, in mV, the lowest value after the first rise through --level")
    parser.add_argument("--level", type=float, default=0.3, help="rise level for --low in V")
    parser.add_argument("--since", type=float, default=None, help="start of the window for --peak and --low in s, the origin by default")
    args = parser.parse_args()

    path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), args.waveform)
    try:
        times, values = measure.read_sweep(path)
        if args.until is not None:
            kept = [(t, v) for t, v in zip(times, values) if t <= args.until]
            times, values = [t for t, _ in kept], [v for _, v in kept]
        settle_s = measure.settle_time(times, values, args.origin)
        since = args.origin if args.since is None else args.since
        peak = measure.peak_after(times, values, since) if args.peak else None
        low = measure.low_after_rise(times, values, args.level, since) if args.low else None
    except measure.MeasureError as error:
        sys.exit(f"settle: {error}")
    print(f"{args.name} = {settle_s * 1e6:.3f}")
    if args.peak:
        print(f"{args.peak} = {peak * 1e3:.2f}")
    if args.low:
        print(f"{args.low} = {low * 1e3:.2f}")


if __name__ == "__main__":
    main()
