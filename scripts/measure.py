# ------------------------------------------------------------------------------
# measure.py  Figures from ngspice output
# ------------------------------------------------------------------------------
import math
import os
import re
import sys


class MeasureError(Exception):
    pass


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_figures(text, names):
    """Last value printed as 'name = number' for each name; every one must be there."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{match.group(1)} is not a number: {match.group(2)}")
            if not math.isfinite(value):
                raise MeasureError(f"{match.group(1)} is not finite: {match.group(2)}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("not printed: " + ", ".join(missing))
    return found


def read_sweep(path):
    """Two columns from ngspice wrdata: sweep value and signal."""
    try:
        with open(path) as stream:
            lines = [line for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    xs, ys = [], []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected two columns, got {len(fields)}")
        x, y = number_pair(fields, f"{path}:{number}")
        xs.append(x)
        ys.append(y)
    if len(xs) < 3:
        raise MeasureError(f"{path}: {len(xs)} points, need at least 3")
    return xs, ys


def number_pair(fields, where):
    """Two finite numbers from two text fields."""
    try:
        x, y = float(fields[0]), float(fields[1])
    except ValueError:
        raise MeasureError(f"{where}: not a number: {' '.join(fields)}")
    if not (math.isfinite(x) and math.isfinite(y)):
        raise MeasureError(f"{where}: not finite: {' '.join(fields)}")
    return x, y


def box_tc_ppm(temps, values, start, stop):
    """Box-method TC over [start, stop]: (max - min) / (value at 27 C * span)."""
    if len(temps) != len(values):
        raise MeasureError("temperature and value lists differ in length")
    if min(temps) > start + 1e-6 or max(temps) < stop - 1e-6:
        raise MeasureError(f"sweep covers {min(temps)} to {max(temps)} C, not {start} to {stop} C")
    inside = [(t, v) for t, v in zip(temps, values) if start - 1e-6 <= t <= stop + 1e-6]
    nominal = interpolate(temps, values, 27.0)
    if nominal <= 0:
        raise MeasureError(f"value at 27 C is {nominal}, not positive")
    span = [v for _, v in inside]
    return (max(span) - min(span)) / (nominal * (stop - start)) * 1e6


def interpolate(xs, ys, x):
    pairs = sorted(zip(xs, ys))
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= x <= x1:
            if x1 == x0:
                return y0
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise MeasureError(f"{x} lies outside the sweep")


def settle_time(times, values, origin, band=0.01, floor=None):
    """Time from origin to the last entry into +-band of the final value.

    With floor given, a final value below it is a part that never started,
    and the run's length from origin is returned, so that the row fails on a
    figure instead of a missing value."""
    if len(times) != len(values) or len(times) < 3:
        raise MeasureError("need matching time and value lists of three points or more")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("time is not monotonic")
    if times[-1] <= origin:
        raise MeasureError(f"the run ends at {times[-1]:g} s, not after the origin {origin:g} s")
    final = values[-1]
    if floor is not None and final < floor:
        return times[-1] - origin
    if final <= 0:
        raise MeasureError(f"final value {final} is not positive")
    limit = band * final
    last_out = None
    for index, (time, value) in enumerate(zip(times, values)):
        if time < origin:
            continue
        if abs(value - final) > limit:
            last_out = index
    if last_out is None:
        return 0.0
    t0, v0 = times[last_out], values[last_out]
    t1, v1 = times[last_out + 1], values[last_out + 1]
    edge = final + limit if v0 > final else final - limit
    entry = t0 + (t1 - t0) * (edge - v0) / (v1 - v0) if v1 != v0 else t1
    return entry - origin


def still_moving(times, values, span, share):
    """True when the signal moves by more than share of its final value, peak
    to peak, over the last span of the run."""
    if len(times) != len(values) or not times:
        raise MeasureError("time and value lists differ in length or are empty")
    if times[-1] - times[0] < span:
        raise MeasureError(f"the run lasts {times[-1] - times[0]:g} s, shorter than the quiet span {span:g} s")
    tail = [value for time, value in zip(times, values) if time >= times[-1] - span]
    return max(tail) - min(tail) > share * abs(values[-1])


def check_range(xs, values, window, what):
    """Every value must lie inside window; name the first point that does not."""
    low, high = window
    for x, value in zip(xs, values):
        if not low <= value <= high:
            raise MeasureError(f"{what} = {value:g} at {x:g} lies outside {low:g} to {high:g}")


def parse_pairs(text, tag):
    """Lines 'tag x y' in printed order; at least three are needed."""
    xs, ys = [], []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            if len(fields) != 3:
                raise MeasureError(f"garbled {tag} line: {line.strip()}")
            x, y = number_pair(fields[1:], f"garbled {tag} line")
            xs.append(x)
            ys.append(y)
    if len(xs) < 3:
        raise MeasureError(f"{len(xs)} {tag} lines, need at least 3")
    return xs, ys


def window(times, values, origin, until=None):
    """Samples from origin on, and up to until when it is given."""
    if len(times) != len(values):
        raise MeasureError("time and value lists differ in length")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("time is not monotonic")
    kept = [(t, v) for t, v in zip(times, values) if t >= origin and (until is None or t <= until)]
    if len(kept) < 3:
        raise MeasureError(f"{len(kept)} points between {origin:g} and {until} s, need at least 3")
    return kept


def peak_after(times, values, origin, until=None):
    """Largest value from origin on."""
    return max(v for _, v in window(times, values, origin, until))


def low_after_reach(times, values, share, origin, until=None):
    """Lowest value after the signal first reaches share of its final value,
    from origin on. The final value is the last sample of the window."""
    if not 0 < share < 1:
        raise MeasureError(f"share {share:g} lies outside 0 to 1")
    kept = window(times, values, origin, until)
    final = kept[-1][1]
    level = final - (1 - share) * abs(final)
    first = next(index for index, (_, value) in enumerate(kept) if value >= level)
    return min(value for _, value in kept[first:])


def signoff_environment(bench, numbers):
    """Values of the named SIGNOFF_ numbers, after checking that signoff set
    the header, netlist and run folder; any fault ends the bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"] + list(numbers)
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"{bench}: missing " + ", ".join(missing) + " (run it from signoff)")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            sys.exit(f"{bench}: {name} names no file: {os.environ[name]}")
    values = []
    for name in numbers:
        try:
            values.append(float(os.environ[name]))
        except ValueError:
            sys.exit(f"{bench}: {name} is not a number: {os.environ[name]}")
    return values

