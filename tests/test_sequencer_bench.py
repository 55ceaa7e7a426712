import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import sequencer_bench as bench  # noqa: E402

STEP = 1e-9
PERIOD = 100e-9
FIRST_EDGE = 1.5e-9
VCORE = 1.2
VIN_OK_TRIP = 1.404

# the stimulus of benches/sequencer.sp, EN and POR_N as (time, level) steps, VIN as its points
EN_STEPS = [(1.03e-6, 1), (7.03e-6, 0), (8.03e-6, 1), (10.03e-6, 0), (10.53e-6, 1)]
POR_STEPS = [(0.42e-6, 1), (26.53e-6, 0), (27.03e-6, 1), (29.53e-6, 0), (29.83e-6, 1)]
VIN_POINTS = [(0, 0), (2e-6, 0), (2.5e-6, 1.65), (15.4e-6, 1.65), (16.9e-6, 1.2), (17.4e-6, 1.2), (18.9e-6, 1.65),
              (20e-6, 1.65), (21e-6, 1.35), (21.4e-6, 1.35), (22.4e-6, 1.65)]

# clock periods after VIN_OK's synchroniser; a count of 0 is the synchroniser's output itself
COUNTS = {"en_ota": 0, "release": 12, "pg": 38}


def level(steps, time):
    value = np.zeros_like(time)
    for when, to in steps:
        value[time >= when] = to
    return value


def sequencer(counts=COUNTS, en_flops=2, vin_flops=2, vin_ok_clear="async", clear_edges=0, ignore_por=False,
              en_bias_with_vin=False, stuck=(), vout_level=1.2, vout_dip=None):
    """The rtl and the model's VIN_OK sample by sample. Flops change one sample after a clock
    edge. vin_ok_clear is async, edge (at the next clock edge) or none (VIN_OK ignored);
    clear_edges > 0 delays the clear by EN or POR_N to that clock edge; en_bias_with_vin
    drops EN_BIAS while VIN is low; a stuck output ignores every clear."""
    time = np.arange(0, bench.STOP_TIME + STEP / 2, STEP)
    clk = (np.mod(time - FIRST_EDGE, PERIOD) < PERIOD / 2).astype(float)
    en, por_n = level(EN_STEPS, time), level(POR_STEPS, time)
    vin = np.interp(time, *zip(*VIN_POINTS))
    flop_samples = set((np.flatnonzero(clk[1:] > clk[:-1]) + 2).tolist())

    out = {name: np.zeros_like(time) for name in ("vin_ok", *bench.OUTPUTS)}
    state = dict(en_sync=0, vin_sync=0, count=0, en_bias=0, en_ota=0, release=0, pg=0)
    held_edges, lost = 0, False
    run = ("vin_sync", "count", "en_ota", "release", "pg")

    def clear(names):
        for name in names:
            if name not in stuck:
                state[name] = 0

    def vin_ok(i):
        return vin[i] >= VIN_OK_TRIP and state["en_bias"] == 1

    for i in range(len(time)):
        edge = i in flop_samples

        # clear by EN and POR_N
        if en[i] < 0.5 or (por_n[i] < 0.5 and not ignore_por):
            held_edges += edge
            if held_edges >= clear_edges:
                clear(("en_sync", "en_bias", *run))
        else:
            held_edges = 0

            # clock edge, every flop from the values before it
            if edge:
                before, present = dict(state), vin_ok(i)
                state["en_sync"] = min(before["en_sync"] + 1, en_flops)
                if state["en_sync"] >= en_flops:
                    state["en_bias"] = 1
                if vin_ok_clear == "edge" and not present:
                    clear(run)
                elif before["en_bias"] and (present or vin_ok_clear == "none"):
                    state["vin_sync"] = min(before["vin_sync"] + 1, vin_flops)
                    if before["vin_sync"] >= vin_flops:
                        for name in ("en_ota", "release", "pg"):
                            if counts[name] and before["count"] == counts[name] - 1:
                                state[name] = 1
                        if before["count"] != counts["pg"] - 1:
                            state["count"] = before["count"] + 1
                    for name in ("en_ota", "release", "pg"):
                        if not counts[name] and state["vin_sync"] >= vin_flops:
                            state[name] = 1

            if en_bias_with_vin:
                lost = (lost or state["release"] == 1) and vin[i] < VIN_OK_TRIP
                if lost:
                    clear(("en_sync", "en_bias"))

            # clear by EN_BIAS and VIN_OK
            if not state["en_bias"] or (vin_ok_clear == "async" and not vin_ok(i)):
                clear(run)

        for name in bench.OUTPUTS:
            out[name][i] = state[name]
        out["vin_ok"][i] = vin_ok(i)

    # VOUT ramps to its level in 1 us after RELEASE
    released = np.maximum.accumulate(np.where(np.diff(out["release"], prepend=0) > 0, time, 0))
    vout = np.where(out["release"] > 0, vout_level * np.clip((time - released) / 1e-6, 0, 1), 0.0)
    if vout_dip:
        for start, stop, value in vout_dip:
            vout[(time >= start) & (time < stop)] = value
    return time, {"clk": clk, "en": en, "por_n": por_n, "vin": vin, **out, "vout": vout}


def write(path, time, columns, header=bench.COLUMNS):
    logic = ("clk", "en", "por_n", "vin_ok", "en_bias", "en_ota", "release", "pg")
    names = ("clk", "en", "por_n", "vin", "vin_ok", "en_bias", "en_ota", "release", "pg", "vout")
    table = np.column_stack([time] + [columns[name] * (VCORE if name in logic else 1) for name in names])
    np.savetxt(path, table, fmt="% .10e", header=" ".join(header), comments=" ")
    return path


def failures_of(tmp_path, **options):
    return bench.check(bench.read_waveforms(write(tmp_path / "run.dat", *sequencer(**options))))


def named(failures, start, part=""):
    return [failure for failure in failures if failure.startswith(start) and part in failure]


# the stimulus here is the deck's

def deck_points(name):
    text = (ROOT / "benches/sequencer.sp").read_text().replace("\n+", " ")
    line = next(line for line in text.splitlines() if line.split()[:1] == [name])
    words = re.search(r"pwl\(([^)]*)\)", line)[1].replace("{vcore}", str(VCORE)).split()
    values = [float(word[:-1]) * {"u": 1e-6, "n": 1e-9}[word[-1]] if word[-1] in "un" else float(word)
              for word in words]
    return list(zip(values[::2], values[1::2]))


def steps_as_points(steps):
    points, last = [(0, 0)], 0
    for when, to in steps:
        points += [(when, last), (when + 1e-9, to * VCORE)]
        last = to * VCORE
    return points


def flat(points):
    return [value for point in points for value in point]


def test_stimulus_is_the_decks():
    assert flat(deck_points("ven")) == pytest.approx(flat(steps_as_points(EN_STEPS)))
    assert flat(deck_points("vpor")) == pytest.approx(flat(steps_as_points(POR_STEPS)))
    assert flat(deck_points("vin")) == pytest.approx(flat(VIN_POINTS))


# known answer

def test_ideal_sequence_passes(tmp_path):
    assert failures_of(tmp_path) == []


def test_edges_interpolate_to_the_threshold():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    found = bench.edges(time, np.array([0.0, 0.0, 1.2, 0.0]))
    assert found == [bench.Edge(1.5, True), bench.Edge(2.5, False)]


def test_pg_at_release_count_is_named(tmp_path):
    failures = failures_of(tmp_path, counts={**COUNTS, "pg": 12})
    assert "pg rises at clock edge 14 of run 1, due at edge 40" in failures
    assert "pg rises no later than release in run 1" in failures
    assert named(failures, "pg high at 3.80", "VOUT at 0.0")


def test_pg_at_twice_its_count_is_named(tmp_path):
    failures = failures_of(tmp_path, counts={**COUNTS, "pg": 76})
    assert "pg never rises in run 1, due at clock edge 40" in failures


def test_one_synchroniser_flop_of_vin_ok_is_named(tmp_path):
    failures = failures_of(tmp_path, vin_flops=1)
    assert "en_ota rises at clock edge 1 of run 1, due at edge 2" in failures
    assert "pg rises at clock edge 39 of run 1, due at edge 40" in failures
    assert named(failures, "en_bias") == []


def test_one_synchroniser_flop_of_en_is_named(tmp_path):
    failures = failures_of(tmp_path, en_flops=1)
    assert "en_bias rises at clock edge 1 of wake-up 1, due at edge 2" in failures
    assert named(failures, "en_ota") == []


def test_count_that_ignores_vin_ok_is_named(tmp_path):
    failures = failures_of(tmp_path, vin_ok_clear="none")
    assert "en_ota rises at 1.403 us while VIN_OK is low" in failures
    assert len(named(failures, "pg not cleared at once by VIN_OK falling at 16.22")) == 1
    assert len(named(failures, "release not cleared at once by VIN_OK falling at 20.81")) == 1


def test_vin_ok_clear_at_the_next_edge_is_named(tmp_path):
    failures = failures_of(tmp_path, vin_ok_clear="edge")
    assert len(named(failures, "", "not cleared at once")) == 5
    assert len(named(failures, "pg not cleared at once by VIN_OK falling at 16.22")) == 1
    assert len(named(failures, "en_ota not cleared at once by VIN_OK falling at 20.81")) == 1


def test_en_bias_dropped_with_vin_is_named(tmp_path):
    failures = failures_of(tmp_path, en_bias_with_vin=True)
    assert named(failures, "en_bias falls at 16.22", "in wake-up 3 with EN and POR_N high")
    assert named(failures, "en_ota does not rise after VIN arrives at 18.1", "in wake-up 3")


# unequal values in both orders

def test_swapped_ota_and_release_are_named(tmp_path):
    failures = failures_of(tmp_path, counts={**COUNTS, "en_ota": 12, "release": 0})
    assert "release rises no later than en_ota in run 1" in failures
    assert "en_ota rises at clock edge 14 of run 1, due at edge 2" in failures
    assert "release rises at clock edge 2 of run 1, due at edge 14" in failures


def test_vout_outside_window_is_named_either_side(tmp_path):
    assert named(failures_of(tmp_path, vout_level=1.164), "pg high at 6.40")[0].endswith("VOUT at 1.1640 V, outside 2 % of 1.2 V")
    assert named(failures_of(tmp_path, vout_level=1.236), "pg high at 6.40")[0].endswith("VOUT at 1.2360 V, outside 2 % of 1.2 V")
    assert failures_of(tmp_path, vout_level=1.182) == []
    assert failures_of(tmp_path, vout_level=1.218) == []


@pytest.mark.parametrize("dip, worst", [
    ([(6.7e-6, 6.75e-6, 1.17), (6.75e-6, 6.8e-6, 1.15)], "1.1500"),
    ([(6.7e-6, 6.75e-6, 1.15), (6.75e-6, 6.8e-6, 1.17)], "1.1500"),
])
def test_vout_dip_with_pg_high_names_its_worst(tmp_path, dip, worst):
    failures = failures_of(tmp_path, vout_dip=dip)
    assert failures == [f"pg high at 6.700 us with VOUT at {worst} V, outside 2 % of 1.2 V"]


def test_vout_dip_with_pg_low_passes(tmp_path):
    assert failures_of(tmp_path, vout_dip=[(5.0e-6, 6.0e-6, 0.9)]) == []


# clears by EN and POR_N

def test_clear_on_the_first_edge_passes(tmp_path):
    assert failures_of(tmp_path, clear_edges=1) == []


def test_clear_on_the_second_edge_is_named(tmp_path):
    failures = failures_of(tmp_path, clear_edges=2)
    assert len(named(failures, "pg not cleared within one clock edge of EN falling at 7.0")) == 1
    assert len(named(failures, "release not cleared within one clock edge of POR_N falling at 29.5")) == 1
    assert len(named(failures, "en_bias not cleared")) == 4


def test_ignored_por_is_named(tmp_path):
    failures = failures_of(tmp_path, ignore_por=True)
    assert len(named(failures, "pg not cleared within one clock edge of POR_N falling at 26.5")) == 1
    assert len(named(failures, "en_bias never rises in wake-up 4")) == 1


def test_output_stuck_high_is_named(tmp_path):
    failures = failures_of(tmp_path, stuck=("release",))
    assert len(named(failures, "release not cleared within one clock edge of EN falling at 7.0")) == 1
    assert len(named(failures, "release not cleared at once by VIN_OK falling at 16.22")) == 1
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


@pytest.mark.parametrize("name", ["en", "vin"])
def test_stimulus_other_than_the_bench_fails(tmp_path, name):
    time, columns = sequencer()
    columns[name] = np.ones_like(time) * (1.65 if name == "vin" else 1)
    with pytest.raises(bench.BenchDataError):
        bench.check(bench.read_waveforms(write(tmp_path / "run.dat", time, columns)))


def test_main_exits_non_zero_on_garbled_data(tmp_path, capsys):
    (tmp_path / "bad.dat").write_text("time v(clk)\n0 0\n")
    assert bench.main(["--data", str(tmp_path / "bad.dat")]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_main_prints_failures(tmp_path, capsys):
    path = write(tmp_path / "run.dat", *sequencer(counts={**COUNTS, "pg": 12}))
    assert bench.main(["--data", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == f"failures = {len(lines) - 1}"
    assert len(lines) > 1
