#!/usr/bin/env python3
"""Sensor bench reading"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hibtherm.measure import SimulationError, parse_figures  # noqa: E402
from hibtherm.trim import temperature_c  # noqa: E402


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        lines = log.read_text().splitlines()
        count = parse_figures(lines, ["count"])["count"]
    except (OSError, SimulationError) as error:
        print(f"sensor reading failed: {error}", file=sys.stderr)
        return 1

    # Read the count as the counter gives it, with trim_offset at zero
    print(f"reading_c = {temperature_c(count):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
