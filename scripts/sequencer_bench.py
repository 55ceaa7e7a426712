#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/sequencer.sp"
MODEL = "$ROOT/build/bindr_model.osdi"
COSIM = ROOT / "build/bindr_seq_cosim.so"
DATA = "sequencer.dat"

VCORE = 1.2
THRESHOLD = VCORE / 2
STOP_TIME = 26e-6
COLUMNS = ("time", "v(clk)", "v(en)", "v(por_n)", "v(en_bias)", "v(en_ota)", "v(release)", "v(pg)", "v(vout)")
OUTPUTS = ("en_bias", "en_ota", "release", "pg")

# clock rising edges after the clear is lifted: two for the synchroniser, then the
# counts of the rtl's localparams (EN_OTA at 2, RELEASE at 14, PG at 40)
EXPECTED_EDGE = {"en_bias": 3, "en_ota": 5, "release": 17, "pg": 43}

VOUT_TARGET = 1.2
VOUT_WINDOW = 0.02

# the stimulus in benches/sequencer.sp: five wake-ups, three of them reach PG,
# two clears by EN and two by POR_N
WAKES = 5
CLEARS = {"en": 2, "por_n": 2}


class BenchDataError(ValueError):
    pass


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Edge:
    time: float
    rising: bool


def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchDataError(f"cannot read {path}: {error}") from error
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise BenchDataError(f"{path} does not start with the columns {' '.join(COLUMNS)}")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise BenchDataError(f"{path} holds a value that is no number: {error}") from error
    if len(rows) < 2 or any(len(row) != len(COLUMNS) for row in rows):
        raise BenchDataError(f"{path} has too few rows or a row of the wrong length")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BenchDataError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise BenchDataError(f"{path} has time running backwards or standing")
    if table[-1, 0] < STOP_TIME * 0.999:
        raise BenchDataError(f"{path} ends at {table[-1, 0]:.4g} s, short of {STOP_TIME:.4g} s")
    return {name.removeprefix("v(").removesuffix(")"): table[:, index] for index, name in enumerate(COLUMNS)}


def edges(time, values, threshold=THRESHOLD):
    """Crossings of threshold, interpolated between samples."""
    high = values >= threshold
    found = []
    for index in np.flatnonzero(high[1:] != high[:-1]):
        span = values[index + 1] - values[index]
        when = time[index] + (threshold - values[index]) / span * (time[index + 1] - time[index])
        found.append(Edge(float(when), bool(high[index + 1])))
    return found


def level_at(time, values, when):
    return float(np.interp(when, time, values))


def check(waves):
    """Names of every failed check of the sequence, in time order."""
    time = waves["time"]
    clock = [edge.time for edge in edges(time, waves["clk"]) if edge.rising]
    clear = np.minimum(waves["en"], waves["por_n"])
    clear_edges = edges(time, clear)
    lifts = [edge.time for edge in clear_edges if edge.rising]
    drops = [edge.time for edge in clear_edges if not edge.rising]
    if len(clock) < 100:
        raise BenchDataError(f"only {len(clock)} rising clock edges")
    if len(lifts) != WAKES:
        raise BenchDataError(f"the clear is lifted {len(lifts)} times, the stimulus gives {WAKES}")
    for name, count in CLEARS.items():
        falls = [edge for edge in edges(time, waves[name]) if not edge.rising]
        if len(falls) != count:
            raise BenchDataError(f"{name} falls {len(falls)} times, the stimulus gives {count}")

    failures = []
    output_edges = {name: edges(time, waves[name]) for name in OUTPUTS}

    # nothing rises while the clear is held
    for name in OUTPUTS:
        for edge in output_edges[name]:
            if edge.rising and level_at(time, clear, edge.time) < THRESHOLD:
                failures.append(f"{name} rises at {edge.time * 1e6:.3f} us while EN or POR_N is low")

    # each wake-up, from the lift of the clear to its next drop
    for wake, start in enumerate(lifts, 1):
        end = min([drop for drop in drops if drop > start], default=time[-1])
        window = [edge for edge in clock if start < edge <= end]
        risen = {}
        for name in OUTPUTS:
            rises = [edge.time for edge in output_edges[name] if edge.rising and start < edge.time <= end]
            expected = EXPECTED_EDGE[name]
            if len(rises) > 1:
                failures.append(f"{name} rises {len(rises)} times in wake-up {wake}")
            if not rises:
                if expected <= len(window):
                    failures.append(f"{name} never rises in wake-up {wake}, due at clock edge {expected}")
                continue
            at_edge = sum(edge <= rises[0] for edge in window)
            if at_edge != expected:
                failures.append(f"{name} rises at clock edge {at_edge} of wake-up {wake}, due at edge {expected}")
            risen[name] = rises[0]
        order = [name for name in OUTPUTS if name in risen]
        for first, second in zip(order, order[1:]):
            if not risen[first] < risen[second]:
                failures.append(f"{second} rises no later than {first} in wake-up {wake}")
        if "pg" in risen:
            vout = level_at(time, waves["vout"], risen["pg"])
            if abs(vout - VOUT_TARGET) > VOUT_WINDOW * VOUT_TARGET:
                failures.append(f"pg rises in wake-up {wake} with VOUT at {vout:.4f} V, outside 2 % of {VOUT_TARGET} V")

    # every output that is high when EN or POR_N falls is low by the first clock edge
    # after it, that is before the second
    for drop in drops:
        cause = "EN" if level_at(time, waves["en"], drop + 1e-9) < THRESHOLD else "POR_N"
        following = [edge for edge in clock if edge > drop]
        deadline = following[1] if len(following) > 1 else time[-1]
        for name in OUTPUTS:
            if level_at(time, waves[name], drop - 1e-9) < THRESHOLD:
                continue
            falls = [edge.time for edge in output_edges[name] if not edge.rising and drop - 1e-9 <= edge.time]
            if not falls or falls[0] > deadline:
                failures.append(f"{name} not cleared within one clock edge of {cause} falling at {drop * 1e6:.3f} us")
    return failures


def simulate(folder, model):
    if not COSIM.is_file():
        raise SimulationError(f"{COSIM} is missing (make cosim)")
    model_path = Path(model.replace("$ROOT", str(ROOT)))
    if not model_path.is_file():
        raise SimulationError(f"{model_path} is missing (make model)")
    deck = DECK.read_text().replace(MODEL, str(model_path)).replace("$ROOT", str(ROOT))
    (folder / "sequencer.sp").write_text(deck)
    data = folder / DATA
    data.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "sequencer.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "sequencer.log").write_text(log)
    if result.returncode != 0 or "error" in log.lower():
        raise SimulationError(f"ngspice failed (exit {result.returncode}), see {folder / 'sequencer.log'}")
    return read_waveforms(data)


def main(argv=None):
    parser = argparse.ArgumentParser(description="self-checking bench of the sequencer around the regulator model")
    parser.add_argument("--model", default=MODEL, help="compiled model to load in place of build/bindr_model.osdi")
    parser.add_argument("--data", type=Path, help="check a waveform file instead of simulating")
    arguments = parser.parse_args(argv)
    try:
        if arguments.data:
            waves = read_waveforms(arguments.data)
        elif "SIGNOFF_DIR" in os.environ:
            waves = simulate(Path(os.environ["SIGNOFF_DIR"]), arguments.model)
        else:
            with tempfile.TemporaryDirectory() as folder:
                waves = simulate(Path(folder), arguments.model)
        failures = check(waves)
    except (BenchDataError, SimulationError, OSError) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"failure: {failure}")
    print(f"failures = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
