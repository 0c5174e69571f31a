import re
import subprocess
import sys
from pathlib import Path

import pytest

from scripts import bundle_netlist

CASES = Path(__file__).parent / "cases" / "bundle_netlist"
CELLS = CASES / "cells.spice"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def run(tmp_path, *args, netlist=CELLS):
    out = tmp_path / "bundle.spice"
    status = bundle_netlist.main([str(netlist), *map(str, args[:2]), str(out), *map(str, args[2:])])
    return status, out


def lines_of(out):
    return [line for line in out.read_text().splitlines() if not line.startswith("*")]


def si(token):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", token)
    return float(found.group(1)) * SUFFIX[found.group(2).lower()]


def element(lines, name):
    (line,) = [line for line in lines if line.split()[0] == name]
    return line.split()


def test_cell_of_seven(tmp_path):
    status, out = run(tmp_path, "cell", 7)
    assert status == 0
    lines = lines_of(out)
    assert lines[0].split() == [".subckt", "cell_bundle", "INP", "INM", "OUTP", "OUTM", "VDD", "VSS"]
    assert lines[-1].split() == [".ends", "cell_bundle"]
    for name in ("XM1", "XM2"):
        words = element(lines, name)
        assert [word for word in words if word.lower().startswith(("m=", "mult="))] == ["m=7"]
        assert "sky130_fd_pr__nfet_01v8" in words
    # the continuation joins its device, sizes untouched
    assert element(lines, "XM1")[:10] == "XM1 OUTM INP tail VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58".split()
    assert "ps=4.58" in element(lines, "XM1")
    # 7 x 10 uA and 7 x 2.5 fF, nodes kept
    itail, cs = element(lines, "Itail"), element(lines, "Cs")
    assert itail[:3] == ["Itail", "tail", "VSS"] and si(itail[3]) == pytest.approx(70e-6, rel=1e-6)
    assert cs[:3] == ["Cs", "OUTP", "OUTM"] and si(cs[3]) == pytest.approx(17.5e-15, rel=1e-6)
    # nothing of the cell ahead, and nothing twice
    assert not any("XMa" in line for line in lines)
    assert len(lines) == 6


def test_name_is_given(tmp_path):
    status, out = run(tmp_path, "cell", 7, "--name", "cell_bundle7")
    assert status == 0
    lines = lines_of(out)
    assert lines[0].split()[:2] == [".subckt", "cell_bundle7"]
    assert lines[-1].split() == [".ends", "cell_bundle7"]


@pytest.mark.parametrize("count, current, capacitance", [(1, 10e-6, 2.5e-15), (2, 20e-6, 5e-15), (504, 5.04e-3, 1.26e-12)])
def test_values_follow_the_count(tmp_path, count, current, capacitance):
    status, out = run(tmp_path, "cell", count)
    assert status == 0
    lines = lines_of(out)
    assert si(element(lines, "Itail")[3]) == pytest.approx(current, rel=1e-6)
    assert si(element(lines, "Cs")[3]) == pytest.approx(capacitance, rel=1e-6)
    assert [w for w in element(lines, "XM1") if w.startswith("m=")] == [f"m={count}"]


def test_one_copy_becomes_the_count(tmp_path):
    status, out = run(tmp_path, "cell_m1", 7)
    assert status == 0
    words = element(lines_of(out), "XM1")
    assert [word for word in words if word.lower().startswith("m=")] == ["m=7"]
    assert words[:8] == "XM1 D G S B sky130_fd_pr__nfet_01v8 W=1 L=0.15".split() and "nf=1" in words


@pytest.mark.parametrize("args, netlist", [
    (("cell_m2", 7), CELLS),
    (("cell_res", 7), CELLS),
    (("cell_sub", 7), CELLS),
    (("absent", 7), CELLS),
    (("cell", 7), CASES / "no_ends.spice"),
    (("cell", 7), CASES / "absent.spice"),
    (("cell", 0), CELLS),
    (("cell", -3), CELLS),
], ids=["m2", "resistor", "project_cell", "no_subckt", "no_ends", "no_file", "zero", "negative"])
def test_refused_with_no_output(tmp_path, capsys, args, netlist):
    status, out = run(tmp_path, *args, netlist=netlist)
    assert status == 2
    assert not out.exists()
    assert capsys.readouterr().err.startswith("bundle_netlist: ")


def test_count_not_a_number(tmp_path):
    with pytest.raises(SystemExit) as stop:
        run(tmp_path, "cell", "seven")
    assert stop.value.code == 2
    assert not (tmp_path / "bundle.spice").exists()


def test_command_line(tmp_path):
    out = tmp_path / "bundle.spice"
    script = Path(__file__).parents[1] / "scripts" / "bundle_netlist.py"
    done = subprocess.run([sys.executable, str(script), str(CELLS), "cell", "7", str(out)], capture_output=True, text=True)
    assert done.returncode == 0 and out.exists()
    failed = subprocess.run([sys.executable, str(script), str(CELLS), "cell_m2", "7", str(tmp_path / "no.spice")],
                            capture_output=True, text=True)
    assert failed.returncode == 2 and not (tmp_path / "no.spice").exists()


def test_trailing_comment_keeps_the_count(tmp_path):
    status, out = run(tmp_path, "cell_comment", 7)
    assert status == 0
    line = " ".join(element(lines_of(out), "XM1"))
    assert "m=7" in line.split("$")[0]
