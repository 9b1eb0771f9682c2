"""Stand-in runs of bench decks"""

import re
import shutil
import subprocess

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", re.IGNORECASE | re.MULTILINE)


def run_stub(directory, text):
    """Run a deck whose block is replaced by ideal sources, and return the figures it prints."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    (directory / "stub.sp").write_text(text)
    result = subprocess.run([ngspice, "-b", "stub.sp"], cwd=directory, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    print(f"stub figures: {figures}")
    return figures
