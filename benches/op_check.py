#!/usr/bin/env python3
"""Operating points reached without the transient fallback"""

import os
import sys
from pathlib import Path

FALLBACK = "transient op started"


def transient_ops(lines):
    return sum(1 for line in lines if FALLBACK in line.lower())


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        lines = log.read_text().splitlines()
    except OSError as error:
        print(f"operating point check failed: {error}", file=sys.stderr)
        return 1
    if not any(line.startswith("No. of Data Rows") for line in lines):
        print(f"operating point check failed: {log} holds no analysis", file=sys.stderr)
        return 1
    print(f"transient_ops = {transient_ops(lines)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
