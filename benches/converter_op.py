#!/usr/bin/env python3
"""Converter operating-point bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hibtherm import mismatch  # noqa: E402
from hibtherm.measure import SimulationError, parse_figures  # noqa: E402

DECK = ROOT / "benches" / "converter_op.sp"
MARKER = "* mirror device margins"
CODES = (0, 32, 63)
DECK_FIGURES = ("tap_error_max_mv", "ladder_error_max_pct")

# A device whose margin could not be read keeps this value, which no real margin reaches
UNREAD_MV = -1e9

_MARGIN = re.compile(r"^margin (\d+) (\S+) (\S+)$")


def mirror_devices(subcircuits):
    """Main and cascode transistors of every output leg of pmos_mirror, as (name, model) pairs.

    A leg is either one main device from vdda straight to its port, or main devices under
    cascodes that reach the port. The bias branch feeds no port and is left out.
    """
    cell = mismatch.subcircuit(subcircuits, "pmos_mirror")
    vdda, gate = cell.ports[0], cell.ports[2]
    transistors = [device for device in cell.devices if device.model in mismatch.MOS_MATCHING]
    found = []
    for port in cell.ports[3:]:
        direct = [device for device in transistors if device.gate == gate and device.channel == {vdda, port}]
        cascodes = [device for device in transistors if port in device.channel and device.gate != gate]
        inner = {node for device in cascodes for node in device.channel - {port}}
        mains = [device for device in transistors
                 if device.gate == gate and vdda in device.channel and device.channel - {vdda} <= inner]
        if cascodes and not mains:
            raise mismatch.NetlistError(f"the cascodes on {port} stand on no mirror device")
        if not direct and not cascodes:
            raise mismatch.NetlistError(f"no mirror device drives {port}")
        found += direct + mains + cascodes
    return [(device.name.lower(), device.model) for device in found]


def margin_lines(devices):
    """Nutmeg lines that echo each device's source-drain voltage less its own saturation voltage."""
    lines = []
    for name, model in devices:
        path = f"@n.xmirror.{name}.n{model}"
        lines += [f"  let margin_mv = {UNREAD_MV:g}",
                  f"  let margin_mv = (abs({path}[vds]) - {path}[vdss]) * 1e3",
                  f'  echo "margin $code {name} $&margin_mv"']
    return lines


def build_deck(template, header, netlist, devices):
    """The bench deck with the corner's header, the netlist and the margin lines in place."""
    lines = template.splitlines()
    if lines.count(MARKER) != 1:
        raise SimulationError(f"the deck must hold the line {MARKER!r} once")
    at = lines.index(MARKER)
    lines[at + 1:at + 1] = margin_lines(devices)
    lines[1:1] = [f".include {header}", f".include {netlist}"]
    return "\n".join(lines) + "\n"


def worst_margin(output, devices, codes=CODES):
    """Least margin in mV over every device and code, with the device and code that set it."""
    margins = {}
    for line in output:
        match = _MARGIN.match(line.strip())
        if match is None:
            continue
        try:
            value = float(match.group(3))
        except ValueError:
            raise SimulationError(f"unreadable margin line: {line.strip()!r}") from None
        margins[(int(match.group(1)), match.group(2))] = value
    names = [name for name, _ in devices]
    missing = [f"{name} at code {code}" for code in codes for name in names if (code, name) not in margins]
    if missing:
        raise SimulationError(f"no margin for {', '.join(missing)}")
    unread = [f"{name} at code {code}" for (code, name), value in margins.items() if value <= UNREAD_MV / 2]
    if unread:
        raise SimulationError(f"ngspice could not read {', '.join(unread)}")
    keys = [(code, name) for code in codes for name in names]
    code, name = min(keys, key=margins.get)
    return margins[(code, name)], name, code


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    devices = mirror_devices(mismatch.read_subcircuits(netlist.read_text()))
    print(f"converter operating point at {os.environ['SIGNOFF_CORNER']}, "
          f"{len(devices)} mirror devices judged", flush=True)

    # Run the deck
    deck = run_dir / "converter_op.sp"
    deck.write_text(build_deck(DECK.read_text(), os.environ["SIGNOFF_HEADER"], netlist, devices))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, capture_output=True, text=True)
    (run_dir / "converter_op.log").write_text(result.stdout + result.stderr)
    output = result.stdout.splitlines()
    for line in output:
        if line.startswith("code ") or line.startswith("margin ") or "not every code" in line:
            print(line, flush=True)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}")
    if any("no such device" in line.lower() for line in output + result.stderr.splitlines()):
        raise SimulationError("the deck names a device that the netlist does not hold")

    # Print the figures
    figures = parse_figures(output, DECK_FIGURES)
    headroom, name, code = worst_margin(output, devices)
    print(f"least margin on {name} at code {code}")
    print(f"headroom_min_mv = {headroom:.4f}")
    for figure in DECK_FIGURES:
        print(f"{figure} = {figures[figure]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, mismatch.NetlistError, KeyError) as error:
        print(f"converter operating-point bench failed: {error}", file=sys.stderr)
        sys.exit(1)
