"""Runs an ngspice deck in its own folder with the kit's compiled device models
loaded, for the project's own commands (scripts/gate.py, scripts/model.py and
scripts/plots.py)."""
import re
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
KIT_OSDI = f"{KIT}/libs.tech/ngspice/osdi"
KIT_STDCELL = f"{KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# operating points as signoff/bindr.toml sets them for the benches: the transient method
# alone, 10 ns steps for 30 us from the supplies switched on. a deck that seeds newton with
# nodesets keeps newton and the homotopies ahead of it
POWER_UP = "optran 0 0 0 10n 30u 0"
NEWTON_FIRST = "optran 1 1 1 10n 30u 0"

# ngspice exits with 0 after most errors and after ignoring a bad netlist line
ERRORS = r"error|ignored|aborted"


class SimulationError(RuntimeError):
    pass


def write_spiceinit(folder, pdk_root, extra_osdi=(), operating_point=POWER_UP):
    """The folder's .spiceinit: one thread, and the kit's models and any others compiled by OpenVAF."""
    osdi = Path(pdk_root) / KIT_OSDI
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {osdi / name}" for name in OSDI_MODELS]
    init.append(operating_point)
    init += [f"osdi {Path(path).resolve()}" for path in extra_osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(init) + "\n")


def start(deck, pdk_root, extra_osdi=(), operating_point=POWER_UP):
    """Starts ngspice on the deck in its folder, its output into DECK.log beside it."""
    deck = Path(deck)
    write_spiceinit(deck.parent, pdk_root, extra_osdi, operating_point)
    log = deck.parent / (deck.stem + ".log")
    try:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log.open("w"),
                                   stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the path") from None
    return process, log


def finish(process, log, errors=ERRORS):
    """Waits for a run from start() and returns its output, or raises on a failed run."""
    code = process.wait()
    text = log.read_text()
    if code != 0:
        raise SimulationError(f"ngspice exited with status {code}, see {log}")
    for line in text.splitlines():
        if re.search(errors, line, re.IGNORECASE):
            raise SimulationError(f"ngspice reported '{line.strip()}', see {log}")
    return text
