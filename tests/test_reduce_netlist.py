"""Extracted netlist reduction"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from reduce_netlist import NetlistError, reduce_netlist  # noqa: E402

CELL = """\
* cell, extracted by Magic
.subckt cell vdda vssa a b s0
X0 a s0 b vssa sg13_lv_nmos ad=0.1p pd=1u as=0.3p ps=3u w=0.3u l=0.13u pre_layout=0
X1 b s0 a vssa sg13_lv_nmos ad=0.2p pd=2u as=0.4p ps=4u w=0.3u l=0.13u pre_layout=0
X2 vssa vssa vssa vssa sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u pre_layout=0
X3 a b vssa rppd l=5u w=2u b=0
C0 a s0 1e-15
C1 a vssa 2f
C2 b a 0.5e-15
.ends cell
"""


def capacitors(lines):
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("Cg"):
            assert fields[2] == "vssa"
            found[fields[1]] = float(fields[3])
    return found


def test_grounded_totals():
    lines, _ = reduce_netlist(CELL.splitlines(), grounded=True)
    found = capacitors(lines)

    # a: 1 fF to s0, 2 fF to vssa, 0.5 fF to b
    assert found["a"] == pytest.approx(3.5e-15)
    assert found["s0"] == pytest.approx(1.0e-15)
    assert found["b"] == pytest.approx(0.5e-15)
    assert "vssa" not in found


def test_coupling_kept_without_grounding():
    lines, _ = reduce_netlist(CELL.splitlines())
    assert [line for line in lines if line.startswith("C")] == ["C0 a s0 1e-15", "C1 a vssa 2f", "C2 b a 0.5e-15"]


def test_fingers_merged_with_flipped_areas():
    lines, _ = reduce_netlist(CELL.splitlines())
    merged = [line for line in lines if line.startswith("X0")]
    assert len(merged) == 1
    fields = merged[0].split()
    parameters = dict(field.split("=") for field in fields[6:])

    # X1 lists a as its source, so its as and ps belong to a
    assert fields[1:5] == ["a", "s0", "b", "vssa"]
    assert float(parameters["w"]) == pytest.approx(0.6e-6)
    assert float(parameters["ad"]) == pytest.approx(0.5e-12)
    assert float(parameters["as"]) == pytest.approx(0.5e-12)
    assert float(parameters["pd"]) == pytest.approx(5e-6)
    assert float(parameters["ps"]) == pytest.approx(5e-6)
    assert parameters["ng"] == "2"
    assert not any(line.startswith("X1 ") for line in lines)


def test_flip_order_does_not_matter():
    swapped = CELL.replace("X0 a s0 b", "X9 b s0 a").replace("X1 b s0 a", "X0 a s0 b").replace("X9 b s0 a", "X1 b s0 a")
    lines, _ = reduce_netlist(swapped.splitlines())
    merged = [line for line in lines if line.split()[5:6] == ["sg13_lv_nmos"]]
    assert len(merged) == 1
    parameters = dict(field.split("=") for field in merged[0].split()[6:])
    assert float(parameters["ad"]) + float(parameters["as"]) == pytest.approx(1.0e-12)


def test_shorted_dummy_dropped_and_resistor_kept():
    lines, dropped = reduce_netlist(CELL.splitlines())
    assert dropped == 1
    assert not any(line.startswith("X2 ") for line in lines)
    assert "X3 a b vssa rppd l=5u w=2u b=0" in lines


def test_garbled_capacitor_fails():
    with pytest.raises(NetlistError, match="not a number"):
        reduce_netlist(CELL.replace("C1 a vssa 2f", "C1 a vssa twof").splitlines(), grounded=True)


def test_missing_ends_fails():
    with pytest.raises(NetlistError, match="no .ends"):
        reduce_netlist(CELL.replace(".ends cell", "").splitlines())


def run_reduction(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "reduce_netlist.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def test_dummies_counted_against_the_layout(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(CELL.replace("X3 a b vssa rppd", "X3 vssa vssa vssa rppd"))
    (tmp_path / "cell.dummies").write_text("2\n")
    result = run_reduction("--dummies", tmp_path / "cell.dummies", source, tmp_path / "out.spice")
    assert result.returncode == 0, result.stderr
    assert "2 dummies dropped" in result.stdout


@pytest.mark.parametrize("drawn", ["0", "2", "3"])
def test_surprise_drop_fails(tmp_path, drawn):
    source = tmp_path / "cell.spice"
    source.write_text(CELL)
    result = run_reduction("--dummies", drawn, source, tmp_path / "out.spice")
    assert result.returncode == 2
    assert "1 shorted devices found" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_garbled_dummy_count_fails(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(CELL)
    (tmp_path / "cell.dummies").write_text("one\n")
    result = run_reduction("--dummies", tmp_path / "cell.dummies", source, tmp_path / "out.spice")
    assert result.returncode == 2
    assert "not a whole number" in result.stderr
    missing = run_reduction("--dummies", tmp_path / "absent.dummies", source, tmp_path / "out.spice")
    assert missing.returncode == 2


def test_missing_file_fails(tmp_path):
    result = run_reduction("--dummies", "0", tmp_path / "absent.spice", tmp_path / "out.spice")
    assert result.returncode == 2
    assert "error" in result.stderr
    assert not (tmp_path / "out.spice").exists()
