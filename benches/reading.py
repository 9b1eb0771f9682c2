#!/usr/bin/env python3
"""Sensor bench reading"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hibtherm.measure import SimulationError, parse_figures  # noqa: E402
from hibtherm.trim import TrimError, load_typical, temperature_c  # noqa: E402

DECK_CODE = 32


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        lines = log.read_text().splitlines()
        figures = parse_figures(lines, ["count", "raw_count", "f_window"])
        code = int(float(os.environ.get("SIGNOFF_CODE", DECK_CODE)))
        typical = load_typical()
    except (OSError, ValueError, SimulationError, TrimError) as error:
        print(f"sensor reading failed: {error}", file=sys.stderr)
        return 1

    # Read the count with the typical part's offset, where the run used its slope code
    if code != typical.slope_code:
        print(f"slope code {code} is not the typical part's code {typical.slope_code}, so no trimmed reading "
              f"is printed (make reading converts at the typical codes)", flush=True)
        return 0
    # Scale the oscillator's own count to the full window, because one count of the bench's
    # short window is a 128-count step of the full one
    if not figures["raw_count"] > 0:
        print("sensor reading failed: the counter returned no count", file=sys.stderr)
        return 1
    scale = figures["count"] / figures["raw_count"]
    full = round(figures["f_window"] * scale) + typical.offset
    counter = round(figures["count"]) + typical.offset
    print(f"typical trim: slope code {typical.slope_code}, offset {typical.offset}, from {typical.run}", flush=True)
    print(f"slope_code = {typical.slope_code}")
    print(f"offset = {typical.offset}")
    print(f"trimmed_count = {full}")
    print(f"trimmed_reading_c = {temperature_c(full):.2f}")
    print(f"counter_reading_c = {temperature_c(counter):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
