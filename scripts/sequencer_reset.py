#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/bindr_seq.sv"
BENCH = ROOT / "benches/bindr_seq_reset_tb.sv"
TOP = "bindr_seq_reset_tb"
OUTPUTS = ("EN_BIAS", "EN_OTA", "RELEASE", "PG")
PHASES = ("reset", "released")
LEVELS = ("0", "1")

SAMPLE = re.compile(r"sample (\w+)((?: \w+=\S+)+)")
VALUE = re.compile(r"(\w+)=([01xXzZ])$")


class ResetLogError(ValueError):
    pass


class SimulationError(RuntimeError):
    pass


def unknown_outputs(text):
    """Outputs that read x or z in each phase of one simulation log."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if "end" not in lines:
        raise ResetLogError("the log has no end line, so the simulation did not finish")
    seen = {}
    for line in lines:
        if not line.startswith("sample"):
            continue
        match = SAMPLE.fullmatch(line)
        if not match:
            raise ResetLogError(f"unreadable sample line: {line!r}")
        phase = match[1]
        if phase not in PHASES or phase in seen:
            raise ResetLogError(f"unexpected or repeated phase {phase!r}")
        values = {}
        for item in match[2].split():
            value = VALUE.fullmatch(item)
            if not value or value[1] in values:
                raise ResetLogError(f"unreadable or repeated value {item!r} in {line!r}")
            values[value[1]] = value[2].lower()
        if set(values) != set(OUTPUTS):
            raise ResetLogError(f"phase {phase} gives {sorted(values)}, not {sorted(OUTPUTS)}")
        seen[phase] = values
    missing = [phase for phase in PHASES if phase not in seen]
    if missing:
        raise ResetLogError(f"no sample for {', '.join(missing)}")
    return sum(value in "xz" for values in seen.values() for value in values.values())


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise SimulationError(f"{' '.join(map(str, command))} exited with {result.returncode}:\n{output}")
    return output


def simulate(rtl, bench, folder):
    """Total of unknown outputs over the power-up levels of EN and VIN_OK."""
    binary = folder / "sequencer_reset.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", binary, rtl, bench], folder)
    total = 0
    for en in LEVELS:
        for vin_ok in LEVELS:
            case = f"en{en}_vin_ok{vin_ok}"
            output = run(["vvp", "-n", binary, f"+en={en}", f"+vin_ok={vin_ok}"], folder)
            (folder / f"sequencer_reset_{case}.log").write_text(output)
            count = unknown_outputs(output)
            print(f"unknown_outputs_{case} = {count}")
            total += count
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="power-up reset of the sequencer in Icarus")
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--bench", type=Path, default=BENCH)
    arguments = parser.parse_args(argv)
    try:
        if "SIGNOFF_DIR" in os.environ:
            total = simulate(arguments.rtl.resolve(), arguments.bench.resolve(), Path(os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory() as folder:
                total = simulate(arguments.rtl.resolve(), arguments.bench.resolve(), Path(folder))
    except (ResetLogError, SimulationError, OSError) as error:
        print(f"sequencer_reset: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
