#!/usr/bin/env python3
"""Counter logic bench"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hibtherm import model  # noqa: E402
from hibtherm.measure import SimulationError, parse_figures  # noqa: E402

PARAMETERS = ROOT / "tests" / "cases" / "model_parameters_tt.json"
COUNTER = ROOT / "rtl" / "hibtherm_counter.sv"
BENCHES = ROOT / "benches"
COUNT_MODULUS = 1 << 16

# Conversion cases as (temperature in C, slope code, trim_offset)
NEGATIVE_OFFSET = -1250
POSITIVE_OFFSET = 1875
CASES = [
    (temp_c, 32, offset)
    for temp_c in (-40.0, -10.0, 27.0, 60.0, 90.0, 110.0)
    for offset in (NEGATIVE_OFFSET, POSITIVE_OFFSET)
] + [
    (110.0, 0, NEGATIVE_OFFSET),
    (-40.0, 63, POSITIVE_OFFSET),
]
# Conversions that must end with error, as the testbenches name them
SCENARIOS = ("outage", "enable_fall", "silent", "handback_outage")
RESET_SCENARIOS = ("silent",)
RESET_CASES = [
    (27.0, 32, NEGATIVE_OFFSET),
    (110.0, 0, POSITIVE_OFFSET),
    (-40.0, 63, NEGATIVE_OFFSET),
]

# Phase step of osc against the window, a fraction of a period
# The golden ratio's fraction spreads the alignments evenly over the cases.
PHASE_STEP = (math.sqrt(5) - 1) / 2
PHASE_START = 0.1

FINISHED = re.compile(r"^case (\d+) finished: count (\d+), expected (\d+)")
SCENARIO_FINISHED = re.compile(r"^scenario (\w+) finished: error (\S+), count (\S+)")


class BenchError(RuntimeError):
    pass


def expected_count(parameters, temp_c, code, trim_offset):
    """Model count rounded to the counter's 16-bit result."""
    return math.floor(model.count(parameters, temp_c, code, trim_offset) + 0.5) % COUNT_MODULUS


def osc_period_ps(parameters, temp_c, code):
    return 1e12 / model.frequency_hz(parameters, temp_c, code)


def phase_fraction(index):
    return (PHASE_START + PHASE_STEP * index) % 1.0


def plusargs(parameters, cases):
    arguments = [f"+cases={len(cases)}"]
    for index, (temp_c, code, offset) in enumerate(cases):
        period = osc_period_ps(parameters, temp_c, code)
        arguments += [
            f"+period_ps_{index}={period:.3f}",
            f"+phase_ps_{index}={phase_fraction(index) * period:.3f}",
            f"+offset_{index}={offset}",
            f"+expected_{index}={expected_count(parameters, temp_c, code, offset)}",
        ]
    return arguments


def read_log(text, cases, figure):
    """Return the figure and the finished cases, or raise BenchError."""
    lines = text.splitlines()
    try:
        value = parse_figures(lines, [figure])[figure]
    except SimulationError as error:
        raise BenchError(str(error)) from None
    if value != int(value) or value < 0:
        raise BenchError(f"{figure} = {value} is not a count")
    finished = set()
    for line in lines:
        match = FINISHED.match(line)
        if match:
            finished.add(int(match.group(1)))
    missing = sorted(set(range(len(cases))) - finished)
    if missing:
        raise BenchError(f"cases {', '.join(map(str, missing))} did not finish")
    return int(value), finished


def check_scenarios(text, names):
    """Raise BenchError unless every named scenario finished with error set."""
    flagged = set()
    for line in text.splitlines():
        match = SCENARIO_FINISHED.match(line)
        if match and match.group(2) == "1":
            flagged.add(match.group(1))
    missing = [name for name in names if name not in flagged]
    if missing:
        raise BenchError(f"scenarios {', '.join(missing)} did not finish with error")


def compile_bench(top, source, output):
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise BenchError("iverilog is not on PATH")
    command = [iverilog, "-g2012", "-I", str(BENCHES), "-s", top, "-o", str(output),
               str(COUNTER), str(source)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {source.name}:\n{result.stdout}{result.stderr}")


def simulate(vvp_file, arguments, log_file):
    vvp = shutil.which("vvp")
    if vvp is None:
        raise BenchError("vvp is not on PATH")
    result = subprocess.run([vvp, "-n", str(vvp_file), *arguments], capture_output=True, text=True)
    log_file.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {vvp_file.name} with exit code {result.returncode}:\n"
                         f"{result.stdout}{result.stderr}")
    return result.stdout


def report_cases(text, cases):
    for line in text.splitlines():
        match = FINISHED.match(line)
        if match:
            temp_c, code, offset = cases[int(match.group(1))]
            print(f"  {temp_c:g} C, code {code}, offset {offset}: count {match.group(2)}, "
                  f"model {match.group(3)}", flush=True)
        elif line.startswith(("case ", "reset ", "scenario ")):
            print(f"  {line}", flush=True)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    parameters = model.Parameters.load(PARAMETERS)

    try:
        # Conversions against the model
        print(f"conversion testbench, {len(CASES)} cases", flush=True)
        compile_bench("counter_tb", BENCHES / "counter_tb.sv", work / "counter_tb.vvp")
        text = simulate(work / "counter_tb.vvp", plusargs(parameters, CASES), work / "counter_tb.log")
        report_cases(text, CASES)
        failures, _ = read_log(text, CASES, "failures")
        check_scenarios(text, SCENARIOS)

        # Reset at power-up and during conversions
        print(f"reset testbench, {len(RESET_CASES)} conversions", flush=True)
        compile_bench("counter_reset_tb", BENCHES / "counter_reset_tb.sv", work / "counter_reset_tb.vvp")
        text = simulate(work / "counter_reset_tb.vvp", plusargs(parameters, RESET_CASES),
                        work / "counter_reset_tb.log")
        report_cases(text, RESET_CASES)
        unknown_outputs, _ = read_log(text, RESET_CASES, "unknown_outputs")
        reset_failures, _ = read_log(text, RESET_CASES, "reset_failures")
        check_scenarios(text, RESET_SCENARIOS)
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures + reset_failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
