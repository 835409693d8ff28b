import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from model import vectors

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "sar_ctrl.sv"
BENCH = ROOT / "rtl" / "tb" / "sar_ctrl_tb.sv"
RESET_TEST = ROOT / "rtl" / "tb" / "sar_ctrl_reset_tb.sv"
DEFAULT_DIR = ROOT / "build" / "rtl"

# fixed seeds
RANDOM_RESET_SEED = 4103  # Verilator's draw of the values that flops hold before the first reset

FAILURE_LINES_SHOWN = 20


class BenchError(Exception):
    pass


def run(command, log, cwd):
    """Run one tool with its output in log; a missing tool or a non-zero exit is an error."""
    if shutil.which(command[0]) is None and not Path(command[0]).is_file():
        raise BenchError(f"{command[0]} not found")
    with open(log, "w") as stream:
        result = subprocess.run([str(part) for part in command], cwd=cwd, stdout=stream, stderr=subprocess.STDOUT)
    text = Path(log).read_text()
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-5:])
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode} (see {log}):\n{tail}")
    return text


def figure(text, name):
    """The one integer printed as 'name = N' in a tool's output."""
    values = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.M)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def logic_bench(directory):
    vector_file = directory / "vectors.txt"
    vectors.write(vector_file)
    objects = directory / "obj"
    shutil.rmtree(objects, ignore_errors=True)

    # The reset and release phases are real-valued delays, which Verilator cannot prove non-zero.
    run(["verilator", "--binary", "--timing", "-Wno-ZERODLY", "--timescale", "1ns/1fs",
         "--build-jobs", "1", "--x-assign", "unique", "--x-initial", "unique",
         "--top-module", "sar_ctrl_tb", "--Mdir", objects, BENCH, DESIGN],
        directory / "bench_build.log", directory)
    text = run([objects / "Vsar_ctrl_tb", f"+vectors={vector_file}",
                f"+verilator+seed+{RANDOM_RESET_SEED}", "+verilator+rand+reset+2"],
               directory / "bench.log", directory)
    failures = figure(text, "failures")
    conversions = figure(text, "conversions")
    lines = [line for line in text.splitlines() if line.startswith("fail at")]
    if len(lines) != failures:
        raise BenchError(f"bench counted {failures} failures but printed {len(lines)}")
    return failures, conversions, lines


def reset_test(directory):
    program = directory / "reset.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", program, RESET_TEST, DESIGN],
        directory / "reset_build.log", directory)
    text = run(["vvp", "-n", program], directory / "reset.log", directory)
    unknown = figure(text, "unknown_outputs")
    if figure(text, "checks") == 0:
        raise BenchError("the reset test made no check")
    return unknown, [line for line in text.splitlines() if line.startswith("unknown:")]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m giebel.rtl")
    parser.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR, else build/rtl)")
    options = parser.parse_args(arguments)
    directory = (options.out or Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_DIR)).resolve()
    directory.mkdir(parents=True, exist_ok=True)

    status = 0
    try:
        failures, conversions, lines = logic_bench(directory)
        print(f"conversions = {conversions}")
        print(f"failures = {failures}")
        for line in lines[:FAILURE_LINES_SHOWN]:
            print(f"rtl: {line}", file=sys.stderr)
        if len(lines) > FAILURE_LINES_SHOWN:
            print(f"rtl: {len(lines) - FAILURE_LINES_SHOWN} more in {directory / 'bench.log'}", file=sys.stderr)
    except (BenchError, vectors.VectorError, OSError) as error:
        print(f"rtl: logic bench: {error}", file=sys.stderr)
        status = 1

    try:
        unknown, lines = reset_test(directory)
        print(f"unknown_outputs = {unknown}")
        for line in lines:
            print(f"rtl: {line}", file=sys.stderr)
    except (BenchError, OSError) as error:
        print(f"rtl: reset test: {error}", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
