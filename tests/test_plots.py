import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import plots  # noqa: E402


def curves(folder, steps):
    for step in steps:
        (folder / f"curve_{step}.txt").write_text(f"{step}\n")
    return folder


# known answer

def test_light_and_heavy_loads_are_steps_1_and_8(tmp_path):
    drawn = plots.loop_curves(curves(tmp_path, range(9)))
    assert {label: path.name for label, path in drawn.items()} == {"0.1 mA": "curve_1.txt", "5 mA": "curve_8.txt"}


def test_steps_printed_as_floats_are_read(tmp_path):
    drawn = plots.loop_curves(curves(tmp_path, [f"{step:e}" for step in range(9)]))
    assert drawn["5 mA"].name == "curve_8.000000e+00.txt"


def test_labels_are_the_loop_benchs_loads():
    deck = (ROOT / "benches/loop.sp").read_text()
    words = re.search(r"^compose loads values (.*)$", deck, re.MULTILINE)[1].split()
    loads_ma = [float(word.removesuffix("m")) if word.endswith("m") else float(word) * 1e3 for word in words]
    labels_ma = [float(label.removesuffix(" mA")) for label in plots.LOOP_LOADS]
    assert len(loads_ma) == len(labels_ma)
    assert all(abs(load - label) <= 0.02 * label for load, label in zip(loads_ma, labels_ma))


# missing or garbled input

@pytest.mark.parametrize("steps", [range(4), range(8), range(10), [0, 1, 2, 3, 4, 5, 6, 7, 9], []])
def test_other_steps_fail(tmp_path, steps):
    with pytest.raises(SystemExit):
        plots.loop_curves(curves(tmp_path, steps))


def test_garbled_name_fails(tmp_path):
    curves(tmp_path, range(9))
    (tmp_path / "curve_x.txt").write_text("0\n")
    with pytest.raises(SystemExit):
        plots.loop_curves(tmp_path)
