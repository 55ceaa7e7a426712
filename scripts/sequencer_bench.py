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
STOP_TIME = 35e-6
COLUMNS = ("time", "v(clk)", "v(en)", "v(por_n)", "v(vin)", "v(vin_ok)", "v(en_bias)", "v(en_ota)", "v(release)",
           "v(pg)", "v(vout)")
OUTPUTS = ("en_bias", "en_ota", "release", "pg")
HELD = ("en_ota", "release", "pg")

# clock rising edges. EN_BIAS is the second flop of its synchroniser, counted from the
# lift of the clear. EN_OTA is the second flop of VIN_OK's, counted from the rise of
# VIN_OK, which the model gives only after EN_BIAS. RELEASE and PG follow EN_OTA by the
# rtl's RELEASE_COUNT and PG_COUNT (12 and 38)
EN_BIAS_EDGE = 2
EXPECTED_EDGE = {"en_ota": 2, "release": 14, "pg": 40}

# the clear by VIN_OK is asynchronous, about 0.35 ns through the bridges and the rtl;
# the stimulus drops VIN_OK some 20 ns after a clock edge, so that an output
# cleared at the next edge misses this by some 80 ns
VIN_OK_CLEAR = 2e-9

VOUT_TARGET = 1.2
VOUT_WINDOW = 0.02

# the VIN comparator's trips; the stimulus passes each by 35 mV or more
VIN_FALLING = 1.385
VIN_RISING = 1.423

# the stimulus in benches/sequencer.sp: five wake-ups, two clears by EN and two by
# POR_N, and VIN arriving three times, twice of them after a dip
WAKES = 5
CLEARS = {"en": 2, "por_n": 2}
VIN_ARRIVALS = 3
VIN_DIPS = 2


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


def window_of(start, stops, last):
    return min([stop for stop in stops if stop > start], default=last)


def rises_at_edges(output_edges, clock, start, end, expected, label, failures):
    """Checks each output's single rise in (start, end] against its clock edge; returns the rise times."""
    window = [edge for edge in clock if start < edge <= end]
    risen = {}
    for name, due in expected.items():
        rises = [edge.time for edge in output_edges[name] if edge.rising and start < edge.time <= end]
        if len(rises) > 1:
            failures.append(f"{name} rises {len(rises)} times in {label}")
        if not rises:
            if due <= len(window):
                failures.append(f"{name} never rises in {label}, due at clock edge {due}")
            continue
        at_edge = sum(edge <= rises[0] for edge in window)
        if at_edge != due:
            failures.append(f"{name} rises at clock edge {at_edge} of {label}, due at edge {due}")
        risen[name] = rises[0]
    return risen


def check(waves):
    """Names of every failed check of the sequence."""
    time = waves["time"]
    clock = [edge.time for edge in edges(time, waves["clk"]) if edge.rising]
    clear = np.minimum(waves["en"], waves["por_n"])
    clear_edges = edges(time, clear)
    lifts = [edge.time for edge in clear_edges if edge.rising]
    drops = [edge.time for edge in clear_edges if not edge.rising]
    arrivals = [edge.time for edge in edges(time, waves["vin"], VIN_RISING) if edge.rising]
    dips = [edge.time for edge in edges(time, waves["vin"], VIN_FALLING) if not edge.rising]
    if len(clock) < 100:
        raise BenchDataError(f"only {len(clock)} rising clock edges")
    if len(lifts) != WAKES:
        raise BenchDataError(f"the clear is lifted {len(lifts)} times, the stimulus gives {WAKES}")
    for name, count in CLEARS.items():
        falls = [edge for edge in edges(time, waves[name]) if not edge.rising]
        if len(falls) != count:
            raise BenchDataError(f"{name} falls {len(falls)} times, the stimulus gives {count}")
    if len(arrivals) != VIN_ARRIVALS or len(dips) != VIN_DIPS:
        raise BenchDataError(f"VIN rises past {VIN_RISING} V {len(arrivals)} times and falls past {VIN_FALLING} V "
                             f"{len(dips)} times, the stimulus gives {VIN_ARRIVALS} and {VIN_DIPS}")

    failures = []
    output_edges = {name: edges(time, waves[name]) for name in OUTPUTS}
    # losses of VIN are the falls of VIN_OK that no drop of the clear caused, so the clear
    # is read just after each fall too
    vin_ok_edges = edges(time, waves["vin_ok"])
    losses = [edge.time for edge in vin_ok_edges if not edge.rising
               and min(level_at(time, clear, edge.time), level_at(time, clear, edge.time + 1e-9)) >= THRESHOLD]
    starts = [edge.time for edge in vin_ok_edges if edge.rising and level_at(time, clear, edge.time) >= THRESHOLD]

    # nothing rises while the clear is held, and nothing after EN_BIAS while VIN_OK is low
    for name in OUTPUTS:
        for edge in output_edges[name]:
            if edge.rising and level_at(time, clear, edge.time) < THRESHOLD:
                failures.append(f"{name} rises at {edge.time * 1e6:.3f} us while EN or POR_N is low")
            elif edge.rising and name in HELD and level_at(time, waves["vin_ok"], edge.time) < THRESHOLD:
                failures.append(f"{name} rises at {edge.time * 1e6:.3f} us while VIN_OK is low")

    # each wake-up, from the lift of the clear to its next drop: EN_BIAS rises at its
    # edge and stays high through every loss of VIN
    for wake, start in enumerate(lifts, 1):
        end = window_of(start, drops, time[-1])
        label = f"wake-up {wake}"
        rises_at_edges(output_edges, clock, start, end, {"en_bias": EN_BIAS_EDGE}, label, failures)
        for edge in output_edges["en_bias"]:
            if not edge.rising and start < edge.time < end:
                failures.append(f"en_bias falls at {edge.time * 1e6:.3f} us in {label} with EN and POR_N high")

        # the sequence starts after each arrival of VIN
        for arrival in [arrival for arrival in arrivals if start < arrival < end]:
            later = [edge for edge in clock if arrival < edge <= end]
            due = EXPECTED_EDGE["en_ota"] + 1
            if len(later) >= due and not any(edge.rising and arrival < edge.time <= later[due - 1]
                                             for edge in output_edges["en_ota"]):
                failures.append(f"en_ota does not rise after VIN arrives at {arrival * 1e6:.3f} us in {label}")

    # each run, from a rise of VIN_OK with the clear lifted to VIN_OK's next fall or the
    # clear's next drop: the later enables and PG at their edges and in order
    stops = sorted(drops + losses)
    for run, start in enumerate(starts, 1):
        end = window_of(start, stops, time[-1])
        label = f"run {run}"
        risen = rises_at_edges(output_edges, clock, start, end, EXPECTED_EDGE, label, failures)
        order = [name for name in HELD if name in risen]
        for first, second in zip(order, order[1:]):
            if not risen[first] < risen[second]:
                failures.append(f"{second} rises no later than {first} in {label}")

    # every later enable and PG that is high when VIN_OK falls is low at once
    for loss in losses:
        for name in HELD:
            if level_at(time, waves[name], loss - 1e-9) < THRESHOLD:
                continue
            falls = [edge.time for edge in output_edges[name] if not edge.rising and loss - 1e-9 <= edge.time]
            if not falls or falls[0] > loss + VIN_OK_CLEAR:
                failures.append(f"{name} not cleared at once by VIN_OK falling at {loss * 1e6:.3f} us")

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

    # PG never high while VOUT is outside its window, one failure for each stretch with
    # the VOUT farthest from the target
    error = waves["vout"] - VOUT_TARGET
    bad = (waves["pg"] >= THRESHOLD) & (np.abs(error) > VOUT_WINDOW * VOUT_TARGET)
    changes = np.flatnonzero(np.diff(np.concatenate(([0], bad.astype(int), [0]))))
    for first, last in zip(changes[::2], changes[1::2]):
        worst = first + int(np.argmax(np.abs(error[first:last])))
        failures.append(f"pg high at {time[first] * 1e6:.3f} us with VOUT at {waves['vout'][worst]:.4f} V, "
                        f"outside 2 % of {VOUT_TARGET} V")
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
