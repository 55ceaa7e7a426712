import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402


def devices(lines):
    found = []
    for line in lines:
        if line[:1] in "Xx":
            words = line.split()
            params = dict(word.split("=", 1) for word in words[6:])
            found.append((words[1:5], {key: merge_fingers.value(text) for key, text in params.items()}))
    return found


def junctions(lines):
    area, perimeter = {}, {}
    for (drain, _, source, _), params in devices(lines):
        for net, side in ((drain, "d"), (source, "s")):
            area[net] = area.get(net, 0) + params["a" + side]
            perimeter[net] = perimeter.get(net, 0) + params["p" + side]
    return area, perimeter


# known areas

def test_mirrored_finger_areas_go_to_their_own_net():
    lines = (CASES / "mirrored_fingers.spice").read_text().splitlines()
    merged = devices(merge_fingers.merge(lines))
    assert len(merged) == 1
    nets, params = merged[0]
    assert nets == ["A", "G", "B", "VSS"]
    assert params["ad"] == pytest.approx(13e-12)
    assert params["as"] == pytest.approx(16e-12)
    assert params["pd"] == pytest.approx(32e-6)
    assert params["ps"] == pytest.approx(34e-6)
    assert params["w"] == pytest.approx(3e-6)
    assert params["ng"] == 3


def test_capacitor_passes_through():
    lines = (CASES / "mirrored_fingers.spice").read_text().splitlines()
    assert "C0 A VSS 1f" in merge_fingers.merge(lines)


# net totals over several instances

def test_net_totals_kept_across_instances():
    lines = [".subckt alternating A B G VSS"]
    for index in range(45):
        drain, source = ("A", "B") if index % 3 else ("B", "A")
        lines.append(f"X{index} {drain} G {source} VSS sg13_hv_pmos ad={index + 1}p pd={2 * index + 3}u "
                     f"as={3 * index + 5}p ps={index + 7}u w=2u l=1u")
    lines.append(".ends")
    merged = merge_fingers.merge(lines)
    assert len(devices(merged)) == 3
    area, perimeter = junctions(lines)
    merged_area, merged_perimeter = junctions(merged)
    for net in ("A", "B"):
        assert merged_area[net] == pytest.approx(area[net])
        assert merged_perimeter[net] == pytest.approx(perimeter[net])


# command line

def test_command_writes_the_merged_netlist(tmp_path):
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(ROOT / "scripts/merge_fingers.py"),
                             str(CASES / "mirrored_fingers.spice"), str(target)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "3 fingers merged into 1 devices" in result.stdout
    assert "ad=1.3e-11 pd=3.2e-05 as=1.6e-11 ps=3.4e-05" in target.read_text()
