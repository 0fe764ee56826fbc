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
    parser = argparse.ArgumentParser(description="Print the time to the last entry into 1% of the final value.")
    parser.add_argument("waveform", help="two-column wrdata file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--name", required=True, help="figure name to print, in us")
    parser.add_argument("--origin", type=float, default=0.0, help="time origin in s")
    parser.add_argument("--until", type=float, default=None, help="ignore samples after this time in s")
    args = parser.parse_args()

    path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), args.waveform)
    try:
        times, values = measure.read_sweep(path)
        if args.until is not None:
            kept = [(t, v) for t, v in zip(times, values) if t <= args.until]
            times, values = [t for t, _ in kept], [v for _, v in kept]
        settle_s = measure.settle_time(times, values, args.origin)
    except measure.MeasureError as error:
        sys.exit(f"settle: {error}")
    print(f"{args.name} = {settle_s * 1e6:.3f}")


if __name__ == "__main__":
    main()
