#!/usr/bin/env python3
"""Datasheet plots

Generates doc/datasheet_count.png, doc/datasheet_error.png and
doc/datasheet_mismatch.png from a sign-off run. Commit them with this script.
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "hibtherm.limits.toml"
TRIM_SUPPLY_V = 1.2

VALUE_COLUMNS = ("row", "where", "value")
TRANSFER_COLUMNS = ("temp_c", "count")

# Keep each picture below about 60 kB
FIGURE_SIZE_IN = (5.0, 3.2)
DPI = 100

_FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
_POINT = re.compile(r"^(count|error)_(m?\d+(?:v\d+)?)c_(\d+(?:v\d+)?)v$")
_SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")


class PlotInputError(ValueError):
    pass


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str

    @property
    def corner(self):
        return self.where.split()[0]


def _number(text, place):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotInputError(f"{place}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotInputError(f"{place}: {text!r} is not a finite number")
    return value


def _csv_rows(path, required):
    """Rows of a CSV file as dicts, with the columns found from its header."""
    path = Path(path)
    if not path.is_file():
        raise PlotInputError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None:
            raise PlotInputError(f"{path}: empty file, no header")
        header = [field.strip() for field in header]
        for name in required:
            if name not in header:
                raise PlotInputError(f"{path}: no column {name!r} in the header ({','.join(header)})")
        rows = []
        for line in reader:
            if not any(field.strip() for field in line):
                continue
            if len(line) != len(header):
                raise PlotInputError(f"{path}: line {reader.line_num} has {len(line)} fields, the header {len(header)}")
            rows.append((reader.line_num, dict(zip(header, (field.strip() for field in line)))))
    return rows


def read_values(path):
    """Every judged value of a sign-off run's values.csv."""
    values = []
    for line, fields in _csv_rows(path, VALUE_COLUMNS):
        place = f"{path}: line {line}"
        if not fields["row"] or not fields["where"]:
            raise PlotInputError(f"{place}: empty row or where")
        values.append(Value(fields["row"], fields["where"], _number(fields["value"], place), fields.get("unit", "")))
    if not values:
        raise PlotInputError(f"{path}: no values")
    return values


def corners_of(values):
    corners = []
    for value in values:
        if value.corner not in corners:
            corners.append(value.corner)
    return corners


def row_by_corner(values, row):
    found = {}
    for value in values:
        if value.row == row:
            found.setdefault(value.corner, value.value)
    return found


def read_figures(path, wanted):
    """{name: value} of the `name = number` lines of a bench log whose name passes wanted."""
    figures = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        match = _FIGURE_LINE.match(line)
        if match is None or not wanted(match.group(1)):
            continue
        name = match.group(1)
        value = _number(match.group(2), f"{path}: line {number}, figure {name}")
        if name in figures and figures[name] != value:
            raise PlotInputError(f"{path}: figure {name} printed twice with different values")
        figures[name] = value
    return figures


def point_of(name):
    """(kind, temperature in C, supply in V) of a figure such as error_m40c_1v08v, else None."""
    match = _POINT.match(name)
    if match is None:
        return None
    kind, temp, vdd = match.groups()
    temp_c = float(temp.replace("m", "-").replace("v", "."))
    return kind, temp_c, float(vdd.replace("v", "."))


def read_points(path, kind):
    """{(temp_c, vdd): value} of one kind of point figure in a trim bench log."""
    def wanted(name):
        point = point_of(name)
        return point is not None and point[0] == kind

    figures = read_figures(path, wanted)
    points = {}
    for name, value in figures.items():
        _, temp_c, vdd = point_of(name)
        points[temp_c, vdd] = value
    return points


def read_samples(bench_dir, names):
    """Figures of each mismatch sample, and the samples that did not print them."""
    samples = {}
    missing = []
    folders = []
    for folder in Path(bench_dir).iterdir():
        match = _SAMPLE.match(folder.name)
        if folder.is_dir() and match:
            folders.append((int(match.group(2)), folder))
    for number, folder in sorted(folders):
        log = folder / "command.log"
        if not log.is_file():
            missing.append(number)
            continue
        figures = read_figures(log, lambda name: name in names)
        if set(names) <= figures.keys():
            samples[number] = figures
        else:
            missing.append(number)
    return samples, missing


def read_transfer(path):
    """Sorted (temp_c, count) points of one corner's model transfer record."""
    points = []
    for line, fields in _csv_rows(path, TRANSFER_COLUMNS):
        place = f"{path}: line {line}"
        points.append((_number(fields["temp_c"], place), _number(fields["count"], place)))
    if not points:
        raise PlotInputError(f"{path}: no points")
    return sorted(points)


def read_limit(path, row, bound):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    for spec in limits.get("spec", []):
        if spec.get("name") == row:
            if bound not in spec:
                raise PlotInputError(f"{path}: row {row} has no {bound}")
            return float(spec[bound])
    raise PlotInputError(f"{path}: no row {row}")


def transfer_argument(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=PATH")
    return corner, Path(path)


# Plotting

def _figure(columns=1):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, columns, figsize=FIGURE_SIZE_IN, dpi=DPI)
    return pyplot, figure, axes


def _save(pyplot, figure, path, caption):
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    metadata = {"Description": f"Generated by tools/datasheet_plots.py from {caption}"}
    figure.savefig(path, dpi=DPI, metadata=metadata)
    pyplot.close(figure)


def _colours(corners):
    palette = ("tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange")
    return {corner: palette[index % len(palette)] for index, corner in enumerate(corners)}


def plot_count(path, bench_counts, transfers, codes, run):
    pyplot, figure, axes = _figure()
    colours = _colours(list(bench_counts) + [corner for corner in transfers if corner not in bench_counts])
    for corner, points in bench_counts.items():
        temps = sorted(temp for temp, vdd in points if vdd == TRIM_SUPPLY_V)
        code = f", code {codes[corner]:g}" if corner in codes else ""
        axes.plot(temps, [points[temp, TRIM_SUPPLY_V] for temp in temps], "o", color=colours[corner],
                  label=f"{corner}{code}, transistors")
    for corner, points in transfers.items():
        axes.plot([temp for temp, _ in points], [count for _, count in points], "-", color=colours[corner],
                  label=f"{corner}, model")
    axes.set_xlabel("Junction temperature (C)")
    axes.set_ylabel(f"Count N at {TRIM_SUPPLY_V:g} V")
    axes.set_axisbelow(True)
    axes.grid(True, color="0.9")
    axes.legend(fontsize=6)
    _save(pyplot, figure, path, f"{run}: trim bench at the chosen code, model transfer where drawn")


def plot_error(path, bench_errors, codes, limit, run):
    pyplot, figure, axes = _figure()
    colours = _colours(list(bench_errors))
    styles = ("--", "-", ":")
    for corner, points in bench_errors.items():
        supplies = sorted({vdd for _, vdd in points})
        for index, vdd in enumerate(supplies):
            temps = sorted(temp for temp, supply in points if supply == vdd)
            code = f", code {codes[corner]:g}" if corner in codes else ""
            axes.plot(temps, [points[temp, vdd] for temp in temps], styles[index % len(styles)],
                      marker=".", color=colours[corner], label=f"{corner}{code}, {vdd:g} V")
    for bound in (-limit, limit):
        axes.axhline(bound, color="0.4", linewidth=0.8)
    axes.set_ylim(-1.2 * limit, 1.2 * limit)
    axes.set_xlabel("Junction temperature (C)")
    axes.set_ylabel("Trimmed error (C)")
    axes.set_axisbelow(True)
    axes.grid(True, color="0.9")
    axes.legend(fontsize=5, ncol=3, loc="lower center")
    _save(pyplot, figure, path, f"{run}: trim bench, extracted core with the other blocks on the schematic, limit ±{limit:g} C")


def plot_mismatch(path, samples, missing, limit, run):
    pyplot, figure, (left, right) = _figure(columns=2)
    residuals = [figures["residual_c"] for figures in samples.values()]
    codes = [figures["slope_code"] for figures in samples.values()]

    step = 0.1
    edges = [step * index for index in range(int(limit / step) + 2)]
    left.hist(residuals, bins=edges, color="tab:blue", edgecolor="white", linewidth=0.5)
    left.axvline(limit, color="0.4", linewidth=0.8)
    left.set_xlabel("Residual after trim (C)")
    left.set_ylabel("Samples")

    low, high = int(min(codes)), int(max(codes))
    right.hist(codes, bins=[code - 0.5 for code in range(low - 2, high + 4)], color="tab:green",
               edgecolor="white", linewidth=0.5)
    right.set_xlabel("Slope code")
    for axes in (left, right):
        axes.set_axisbelow(True)
        axes.grid(True, color="0.9")

    total = len(samples) + len(missing)
    caption = f"{run}: trim_mc, {len(samples)} of {total} samples at 1.2 V"
    if missing:
        caption += ", no value from sample " + ", ".join(str(number) for number in missing)
    _save(pyplot, figure, path, caption)


# Command

def main(argv=None):
    parser = argparse.ArgumentParser(description="Make the datasheet's plots from a sign-off run.")
    parser.add_argument("values", type=Path, help="values.csv of the run, with its bench folders beside it")
    parser.add_argument("--run", required=True, help='name of the run for the captions, e.g. "CI run of revision 2a30b29"')
    parser.add_argument("--transfer", type=transfer_argument, action="append", default=[], metavar="CORNER=PATH",
                        help="model transfer record of one corner, a CSV with columns temp_c and count")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="limits file that holds the residual rows")
    arguments = parser.parse_args(argv)

    made, not_made = [], []
    try:
        # Read the run
        print(f"reading {arguments.values}", flush=True)
        values = read_values(arguments.values)
        corners = corners_of(values)
        codes = row_by_corner(values, "trim_code")
        spec_dir = arguments.values.parent
        print(f"corners {', '.join(corners)}", flush=True)

        bench_counts, bench_errors, absent = {}, {}, []
        for corner in corners:
            log = spec_dir / "trim" / corner / "command.log"
            if not log.is_file():
                absent.append(corner)
                continue
            counts = read_points(log, "count")
            errors = read_points(log, "error")
            if counts:
                bench_counts[corner] = counts
            if errors:
                bench_errors[corner] = errors
            print(f"trim at {corner}: {len(counts)} counts, {len(errors)} errors", flush=True)
        if absent:
            print(f"no trim log at {', '.join(absent)}", flush=True)

        transfers = {}
        for corner, path in arguments.transfer:
            transfers[corner] = read_transfer(path)
            print(f"model transfer at {corner}: {len(transfers[corner])} points from {path}", flush=True)

        samples, missing = {}, []
        mismatch_dir = spec_dir / "trim_mc"
        if mismatch_dir.is_dir():
            samples, missing = read_samples(mismatch_dir, ("residual_c", "slope_code"))
            print(f"trim_mc: {len(samples)} samples with figures, {len(missing)} without", flush=True)

        residual_limit = read_limit(arguments.limits, "residual", "max")
        mismatch_limit = read_limit(arguments.limits, "residual_mismatch", "max")
    except (PlotInputError, OSError, csv.Error, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 2

    # Plot only with matplotlib present, so that the readers work without it
    if bench_counts or transfers or bench_errors or samples:
        try:
            import matplotlib  # noqa: F401
        except ImportError:
            print("datasheet_plots: error: matplotlib is not installed (pip install .[plots])", file=sys.stderr)
            return 2
    arguments.out.mkdir(parents=True, exist_ok=True)

    # Count against temperature
    target = arguments.out / "datasheet_count.png"
    if bench_counts or transfers:
        plot_count(target, bench_counts, transfers, codes, arguments.run)
        made.append(target)
    else:
        not_made.append(f"{target.name}: no count_* figures in the trim logs and no model transfer given")

    # Trimmed error
    target = arguments.out / "datasheet_error.png"
    if bench_errors:
        plot_error(target, bench_errors, codes, residual_limit, arguments.run)
        made.append(target)
    else:
        not_made.append(f"{target.name}: no error_* figures in the trim logs")

    # Mismatch spread
    target = arguments.out / "datasheet_mismatch.png"
    if samples:
        plot_mismatch(target, samples, missing, mismatch_limit, arguments.run)
        made.append(target)
    else:
        not_made.append(f"{target.name}: no trim_mc sample printed residual_c and slope_code")

    for path in made:
        print(f"made {path} ({path.stat().st_size} bytes)")
    for reason in not_made:
        print(f"not made {reason}")
    return 0 if made else 1


if __name__ == "__main__":
    sys.exit(main())
