import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import sequencer_bench as bench  # noqa: E402

STEP = 5e-9
PERIOD = 100e-9
VCORE = 1.2

# the stimulus of benches/sequencer.sp, as (time, level) steps
EN_STEPS = [(1.03e-6, 1), (7.03e-6, 0), (8.03e-6, 1), (10.03e-6, 0), (10.53e-6, 1)]
POR_STEPS = [(0.42e-6, 1), (17.03e-6, 0), (17.53e-6, 1), (19.53e-6, 0), (19.83e-6, 1)]
COUNTS = {"en_bias": 3, "en_ota": 5, "release": 17, "pg": 43}


def level(steps, time):
    value = np.zeros_like(time)
    for when, to in steps:
        value[time >= when] = to
    return value


def sequencer(counts=COUNTS, clear_delay_edges=0, ignore_por=False, vout_level=1.2, stuck=()):
    """Ideal rtl on a grid: each output rises at its clock edge after the clear lifts."""
    time = np.arange(0, bench.STOP_TIME + STEP / 2, STEP)
    clock_edges = np.arange(0, bench.STOP_TIME, PERIOD) + 2.5e-9
    en, por_n = level(EN_STEPS, time), level(POR_STEPS, time)
    clear = en if ignore_por else np.minimum(en, por_n)
    outputs = {name: np.zeros_like(time) for name in bench.OUTPUTS}
    lifts = [t for t in time[1:][np.diff(clear) > 0]]
    drops = [t for t in time[1:][np.diff(clear) < 0]]
    for start in lifts:
        end = min([drop for drop in drops if drop > start], default=time[-1] + 1)
        later = clock_edges[clock_edges > start]
        following = clock_edges[clock_edges > end]
        if clear_delay_edges and len(following) >= clear_delay_edges:
            end = following[clear_delay_edges - 1] + STEP
        for name, edge in counts.items():
            rise = later[edge - 1] + STEP
            if rise < end and name not in stuck:
                outputs[name][(time >= rise) & (time < end)] = 1
            elif rise < end:
                outputs[name][time >= rise] = 1
    vout = np.where(outputs["release"] > 0, vout_level, 0.0)
    phase = np.mod(time - 2.5e-9, PERIOD)
    clk = (phase < PERIOD / 2).astype(float)
    return time, {"clk": clk, "en": en, "por_n": por_n, **outputs, "vout": vout}


def write(path, time, columns, header=bench.COLUMNS):
    rows = [time] + [columns[name] * (1 if name == "vout" else VCORE) for name in
                     ("clk", "en", "por_n", "en_bias", "en_ota", "release", "pg", "vout")]
    table = np.column_stack(rows)
    text = " " + "  ".join(header) + "\n" + "\n".join(" ".join(f"{value: .8e}" for value in row) for row in table)
    Path(path).write_text(text + "\n")
    return path


def failures_of(tmp_path, **options):
    return bench.check(bench.read_waveforms(write(tmp_path / "run.dat", *sequencer(**options))))


# known answer

def test_ideal_sequence_passes(tmp_path):
    assert failures_of(tmp_path) == []


def test_edges_interpolate_to_the_threshold():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    found = bench.edges(time, np.array([0.0, 0.0, 1.2, 0.0]))
    assert found == [bench.Edge(1.5, True), bench.Edge(2.5, False)]


def test_pg_at_release_count_is_named(tmp_path):
    failures = failures_of(tmp_path, counts={**COUNTS, "pg": 17})
    assert "pg rises at clock edge 17 of wake-up 1, due at edge 43" in failures
    assert "pg rises no later than release in wake-up 1" in failures
    assert any(failure.startswith("pg rises in wake-up 1 with VOUT at") for failure in failures)


def test_one_synchroniser_flop_is_named(tmp_path):
    failures = failures_of(tmp_path, counts={name: edge - 1 for name, edge in COUNTS.items()})
    assert "en_bias rises at clock edge 2 of wake-up 1, due at edge 3" in failures
    assert len([failure for failure in failures if "wake-up 3" in failure]) == 4


# unequal values in both orders

def test_swapped_ota_and_release_are_named(tmp_path):
    failures = failures_of(tmp_path, counts={**COUNTS, "en_ota": 17, "release": 5})
    assert "release rises no later than en_ota in wake-up 1" in failures
    assert "en_ota rises at clock edge 17 of wake-up 1, due at edge 5" in failures


def test_vout_outside_window_is_named_either_side(tmp_path):
    assert any("VOUT at 1.1640 V" in failure for failure in failures_of(tmp_path, vout_level=1.164))
    assert any("VOUT at 1.2360 V" in failure for failure in failures_of(tmp_path, vout_level=1.236))
    assert failures_of(tmp_path, vout_level=1.182) == []
    assert failures_of(tmp_path, vout_level=1.218) == []


# clears

def test_clear_on_the_first_edge_passes(tmp_path):
    assert failures_of(tmp_path, clear_delay_edges=1) == []


def named(failures, start):
    return [failure for failure in failures if failure.startswith(start)]


def test_clear_on_the_second_edge_is_named(tmp_path):
    failures = failures_of(tmp_path, clear_delay_edges=2)
    assert len(named(failures, "pg not cleared within one clock edge of EN falling at 7.02")) == 1
    assert len(named(failures, "release not cleared within one clock edge of POR_N falling at 19.5")) == 1
    assert len(named(failures, "en_bias not cleared")) == 4


def test_ignored_por_is_named(tmp_path):
    failures = failures_of(tmp_path, ignore_por=True)
    assert len(named(failures, "pg not cleared within one clock edge of POR_N falling at 17.0")) == 1
    assert len(named(failures, "en_bias never rises in wake-up 4")) == 1


def test_output_stuck_high_is_named(tmp_path):
    failures = failures_of(tmp_path, stuck=("release",))
    assert len(named(failures, "release not cleared within one clock edge of EN falling at 7.0")) == 1
    assert named(failures, "pg ") == []


# missing or garbled input

def test_missing_file_fails(tmp_path):
    with pytest.raises(bench.BenchDataError):
        bench.read_waveforms(tmp_path / "absent.dat")


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(bench.BenchDataError):
        bench.read_waveforms(tmp_path / "empty.dat")


def test_wrong_columns_fail(tmp_path):
    header = list(bench.COLUMNS)
    header[4], header[5] = header[5], header[4]
    path = write(tmp_path / "swapped.dat", *sequencer(), header=header)
    with pytest.raises(bench.BenchDataError):
        bench.read_waveforms(path)


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path / "run.dat", *sequencer())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(bench.BenchDataError):
        bench.read_waveforms(path)


def test_truncated_run_fails(tmp_path):
    path = write(tmp_path / "run.dat", *sequencer())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(bench.BenchDataError):
        bench.read_waveforms(path)


def test_short_row_fails(tmp_path):
    path = write(tmp_path / "run.dat", *sequencer())
    lines = path.read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(bench.BenchDataError):
        bench.read_waveforms(path)


def test_stimulus_other_than_the_bench_fails(tmp_path):
    time, columns = sequencer()
    columns["en"] = np.ones_like(time)
    with pytest.raises(bench.BenchDataError):
        bench.check(bench.read_waveforms(write(tmp_path / "run.dat", time, columns)))


def test_main_exits_non_zero_on_garbled_data(tmp_path, capsys):
    (tmp_path / "bad.dat").write_text("time v(clk)\n0 0\n")
    assert bench.main(["--data", str(tmp_path / "bad.dat")]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_main_prints_failures(tmp_path, capsys):
    path = write(tmp_path / "run.dat", *sequencer(counts={**COUNTS, "pg": 17}))
    assert bench.main(["--data", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == f"failures = {len(lines) - 1}"
    assert len(lines) > 1
