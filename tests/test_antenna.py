import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
ANTENNA = ROOT / "scripts/antenna.py"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests/cases"))

import antenna  # noqa: E402
from rule_cases import ACTIV, CONT, METAL1, METAL2, METAL3, METAL4, POLY, VIA1, VIA2, VIA3, box  # noqa: E402

TOP = "antenna_case"


def draw(path, metal4_length, diode=False):
    # a 0.5 um2 gate whose poly rises through a via stack onto a Metal4 line
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    box(top, ACTIV, 0, 0, 2, 1)
    box(top, POLY, 0.75, -0.2, 1.25, 2.0)
    box(top, CONT, 0.92, 1.6, 1.08, 1.76)
    for metal, via in ((METAL1, VIA1), (METAL2, VIA2), (METAL3, VIA3)):
        box(top, metal, 0.7, 1.4, 1.3, 2.0)
        box(top, via, 0.905, 1.605, 1.095, 1.795)
    box(top, METAL4, 0.7, 1.4, 0.7 + metal4_length, 2.0)

    # an n+ diffusion contacted onto the same line protects the gate
    if diode:
        box(top, ACTIV, 5, 3, 6, 4)
        box(top, CONT, 5.42, 3.42, 5.58, 3.58)
        box(top, METAL1, 5.3, 1.4, 5.7, 3.7)
        box(top, VIA1, 5.405, 1.605, 5.595, 1.795)
        for metal, via in ((METAL2, VIA2), (METAL3, VIA3)):
            box(top, metal, 5.2, 1.4, 5.8, 2.0)
            box(top, via, 5.405, 1.605, 5.595, 1.795)
    layout.write(str(path))


def run_antenna(*arguments):
    return subprocess.run([sys.executable, str(ANTENNA), *map(str, arguments)],
                          capture_output=True, text=True, timeout=300, env=os.environ)


# the kit's deck on drawn cases; a Metal4 line of 0.6 um by 100 um on a
# 0.5 um2 gate is a ratio of 120, and by 200 um one of 240, over the 200 of Ant.b

def test_short_line_passes(tmp_path):
    draw(tmp_path / "short.gds", 100)
    result = run_antenna(tmp_path / "short.gds", TOP, "--out", tmp_path / "report")
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"{TOP}: 0 antenna violations" in result.stdout


def test_long_line_fails(tmp_path):
    draw(tmp_path / "long.gds", 200)
    result = run_antenna(tmp_path / "long.gds", TOP, "--out", tmp_path / "report")
    assert result.returncode == 1, result.stdout + result.stderr
    assert f"{TOP}: Ant.b_Metal4 1" in result.stdout
    assert f"{TOP}: Ant.b_TopMetal2 1" in result.stdout


def test_diode_protects_long_line(tmp_path):
    draw(tmp_path / "diode.gds", 200, diode=True)
    result = run_antenna(tmp_path / "diode.gds", TOP, "--out", tmp_path / "report")
    assert result.returncode == 0, result.stdout + result.stderr


# inputs and reports that can't be judged

def test_missing_gds(tmp_path):
    result = run_antenna(tmp_path / "absent.gds", TOP, "--out", tmp_path / "report")
    assert result.returncode == 2
    assert "violations" not in result.stdout


def test_garbled_gds(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream at all" * 20)
    result = run_antenna(gds, TOP, "--out", tmp_path / "report")
    assert result.returncode == 2
    assert "violations" not in result.stdout


def test_absent_top_cell(tmp_path):
    draw(tmp_path / "short.gds", 100)
    result = run_antenna(tmp_path / "short.gds", "other_cell", "--out", tmp_path / "report")
    assert result.returncode == 2
    assert "violations" not in result.stdout


def test_missing_kit(tmp_path):
    draw(tmp_path / "short.gds", 100)
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "no_kit"))
    result = subprocess.run([sys.executable, str(ANTENNA), str(tmp_path / "short.gds"), TOP,
                             "--out", str(tmp_path / "report")],
                            capture_output=True, text=True, timeout=60, env=environment)
    assert result.returncode == 2


def report_text(categories, items, top=TOP):
    names = "".join(f"<category><name>'{name}'</name></category>" for name in categories)
    entries = "".join(f"<item><category>'{name}'</category></item>" for name in items)
    return (f"<?xml version='1.0' encoding='utf-8'?><report-database><top-cell>{top}</top-cell>"
            f"<categories>{names}</categories><items>{entries}</items></report-database>")


def test_report_counts_items(tmp_path):
    report = tmp_path / "case.lyrdb"
    report.write_text(report_text(antenna.RULES, ["Ant.b_Metal4", "Ant.b_Metal4", "Ant.d_Via3"]))
    assert antenna.read_report(report, TOP) == {"Ant.b_Metal4": 2, "Ant.d_Via3": 1}


@pytest.mark.parametrize("text", [
    report_text(antenna.RULES[:-1], []),
    report_text(antenna.RULES, [], top="other_cell"),
    report_text(antenna.RULES, [""]),
    report_text(antenna.RULES, [])[:-40],
    "<report-database><top-cell>antenna_case</top-cell></report-database>",
    "",
])
def test_report_unreadable(text, tmp_path):
    report = tmp_path / "case.lyrdb"
    report.write_text(text)
    with pytest.raises(antenna.AntennaError):
        antenna.read_report(report, TOP)


def test_report_missing(tmp_path):
    with pytest.raises(antenna.AntennaError):
        antenna.read_report(tmp_path / "absent.lyrdb", TOP)
