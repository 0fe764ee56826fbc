#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_bench.py  Decoder bench and reset test in Icarus
# ------------------------------------------------------------------------------
import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECODER = ROOT / "rtl" / "unaref_trimdec.sv"
MODEL = ROOT / "rtl" / "unaref_model.sv"
BENCHES = (("logic_bench", "failures"), ("logic_reset", "unknown_outputs"))
DETAIL_LINES = 20


class BenchError(Exception):
    pass


def read_figure(text, name):
    """The one count printed as 'name = N' by a bench."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if not lines:
        raise BenchError(f"no line '{name} = N' was printed")
    if len(lines) > 1:
        raise BenchError(f"'{name}' was printed {len(lines)} times")
    match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise BenchError(f"garbled line {lines[0].strip()!r}")
    return int(match.group(1))


def run_tool(command, log, timeout):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} did not finish in {timeout} s")
    output = result.stdout + result.stderr
    with open(log, "a") as stream:
        stream.write("$ " + " ".join(str(part) for part in command) + "\n" + output)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited {result.returncode}, see {log}")
    return output


def run_bench(bench, figure, model, work, timeout):
    sources = [ROOT / "tb" / f"{bench}.sv", model, DECODER]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} does not exist")

    log = work / f"{bench}.log"
    log.unlink(missing_ok=True)
    image = work / f"{bench}.vvp"
    image.unlink(missing_ok=True)
    run_tool(["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in sources], log, timeout)
    output = run_tool(["vvp", "-n", str(image)], log, timeout)
    if "$finish called" not in output:
        raise BenchError(f"the simulation stopped before $finish, see {log}")

    for line in [line for line in output.splitlines() if line.startswith(("FAIL", "UNKNOWN"))][:DETAIL_LINES]:
        print(f"{bench}: {line}", file=sys.stderr)
    return read_figure(output, figure)


def main():
    parser = argparse.ArgumentParser(description="Run the decoder bench and the reset test around the model.")
    parser.add_argument("--model", type=pathlib.Path, default=MODEL, help="real-number model of unaref")
    parser.add_argument("--work", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/logic")),
                        help="folder for images and logs ($SIGNOFF_DIR under signoff)")
    parser.add_argument("--timeout", type=int, default=300, help="limit for each tool in s")
    args = parser.parse_args()

    args.work.mkdir(parents=True, exist_ok=True)
    errors = 0
    for bench, figure in BENCHES:
        try:
            count = run_bench(bench, figure, args.model.resolve(), args.work.resolve(), args.timeout)
        except BenchError as error:
            print(f"logic_bench: {bench}: {error}", file=sys.stderr)
            errors += 1
            continue
        print(f"{figure} = {count}")
    if errors:
        sys.exit(1)


if __name__ == "__main__":
    main()
