import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "scripts/rules.py"
sys.path.insert(0, str(ROOT / "tests/cases"))

import rule_cases  # noqa: E402

FIGURES = ("lu_b", "metal1_wide_space", "metal_wide_space", "metal_wide10_space", "topmetal2_wide_space")


def run_rules(*arguments):
    return subprocess.run([sys.executable, str(RULES), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values[name] = int(value)
    return values


# each generated case, clean or violating

@pytest.mark.parametrize("case", sorted(rule_cases.CASES))
def test_case(case, tmp_path):
    gds = tmp_path / f"{case}.gds"
    expected = rule_cases.write(case, gds)
    result = run_rules(gds, rule_cases.TOP)
    assert result.returncode == 0, result.stderr
    measured = figures(result.stdout)
    assert sorted(measured) == sorted(FIGURES)
    assert measured == {name: expected.get(name, 0) for name in FIGURES}


def test_every_rule_has_a_violating_case():
    caught = {name for _, expected in rule_cases.CASES.values() for name in expected}
    assert caught == set(FIGURES)


def test_top_cell_found_without_a_name(tmp_path):
    gds = tmp_path / "far.gds"
    rule_cases.write("lu_b_far", gds)
    assert figures(run_rules(gds).stdout)["lu_b"] == 1


@pytest.mark.parametrize("case, status", [("metal3_close", 1), ("metal3_clean", 0), ("lu_b_far", 1)])
def test_require_zero(case, status, tmp_path):
    gds = tmp_path / f"{case}.gds"
    rule_cases.write(case, gds)
    result = run_rules(gds, rule_cases.TOP, "--require-zero")
    assert result.returncode == status
    assert sorted(figures(result.stdout)) == sorted(FIGURES)


# inputs that can't be checked

def assert_fails(result):
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_missing_gds(tmp_path):
    assert_fails(run_rules(tmp_path / "absent.gds", rule_cases.TOP))


def test_garbled_gds(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream at all" * 20)
    assert_fails(run_rules(gds, rule_cases.TOP))


def test_truncated_gds(tmp_path):
    whole = tmp_path / "whole.gds"
    rule_cases.write("metal2_close", whole)
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole.read_bytes()[:-40])
    assert_fails(run_rules(cut, rule_cases.TOP))


def test_wrong_top_cell(tmp_path):
    gds = tmp_path / "clean.gds"
    rule_cases.write("metal2_clean", gds)
    assert_fails(run_rules(gds, "bindr_other"))


def test_empty_top_cell(tmp_path):
    gds = tmp_path / "empty.gds"
    layout = rule_cases.db.Layout()
    layout.create_cell(rule_cases.TOP)
    layout.write(str(gds))
    assert_fails(run_rules(gds, rule_cases.TOP))
