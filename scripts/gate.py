#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import ngspice_run  # noqa: E402
from ngspice_run import KIT, KIT_STDCELL, SimulationError  # noqa: E402
from model_fit import numeric_rows  # noqa: E402

KIT_MODELS = f"{KIT}/libs.tech/ngspice/models"

CELL = "bindr_pass"
DEVICE = "sg13_hv_pmos"

# the loads of benches/loop.sp, in its order
LOADS = (0.0, 0.1e-3, 0.25e-3, 0.5e-3, 1e-3, 1.5e-3, 2e-3, 3e-3, 5e-3)

# bounds on the loop bench's printed load about each of these; its sink reads 7 uA
# over the set 0.1 mA, and the last load is set at 5.05 mA
LOAD_TOLERANCE = 0.05
LOAD_OFFSET = 10e-6

# the minimum-current sink (100 uA) and the divider (10 uA) run through the pass device at every load
STANDING_CURRENT = 110e-6
LOOP_DECK = ROOT / "benches/loop.sp"
DRAIN_VOLTAGE = 1.2
CURRENT_TOLERANCE = 1e-3
SERVO_GAIN = 1e4

FIT_START = 1e5
FIT_STOP = 1e8
POINTS_PER_DECADE = 10
MIN_POINTS = 5
MAX_FIT_ERROR = 0.01
MAX_REAL_SPREAD = 0.05

# the kit's sg13_hv_pmos hands ngcon=2 to PSP and leaves xgw at its PSP default
GATE_CONTACTS = 2
PSP_XGW = 1e-7

LADDER_SECTIONS = 5
LADDER_PARTING = 0.01
LADDER_TABLE = (1e7, 1e8, 1e9, 1e10, 1e11, 1e12)


class GateDataError(ValueError):
    pass


@dataclass(frozen=True)
class PassCell:
    finger_width: float
    length: float
    fingers_per_instance: int
    instances: int
    rfmode: int

    @property
    def fingers(self):
        return self.fingers_per_instance * self.instances


@dataclass(frozen=True)
class GateFit:
    resistance: float
    capacitance: float
    error: float


@dataclass(frozen=True)
class GatePoint:
    load: float
    current: float
    source_gate_voltage: float
    fit: GateFit


# netlist text

SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
               "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*")


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip().strip("'\"").lower())
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def spice_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def parse_pass_cell(text, name=CELL):
    body = None
    for line in spice_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name:
            body = []
        elif keyword == ".ends" and body is not None:
            break
        elif body is not None:
            body.append(tokens)
    if body is None:
        raise ValueError(f"no subcircuit {name} in the netlist")

    geometries = []
    for tokens in body:
        nodes = [token for token in tokens if "=" not in token]
        if not tokens[0].lower().startswith("x") or nodes[-1].lower() != DEVICE:
            continue
        params = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
        fingers = round(spice_number(params.get("ng", "1")))
        copies = round(spice_number(params.get("m", "1")))
        # rounded to 1 fm, so that 120u and 1.2e-4 compare equal
        geometry = (round(spice_number(params["w"]) / fingers, 15), round(spice_number(params["l"]), 15),
                    fingers, round(spice_number(params.get("rfmode", "0"))))
        geometries.extend([geometry] * copies)
    if not geometries:
        raise ValueError(f"{name} holds no {DEVICE} instance")
    if len(set(geometries)) > 1:
        raise ValueError(f"{name} instances differ in w, l, ng or rfmode, and the finger model needs one geometry")
    finger_width, length, fingers, rfmode = geometries[0]
    return PassCell(finger_width, length, fingers, len(geometries), rfmode)


# kit gate parameters

def kit_gate_parameters(pdk_root, rfmode):
    card = "sg13g2_hv_pmos_psp_rf" if rfmode else "sg13g2_hv_pmos_psp"
    path = Path(pdk_root) / KIT_MODELS / "sg13g2_moshv_parm.lib"
    text = path.read_text().lower()
    start = text.find(f".model {card} ")
    if start < 0:
        raise ValueError(f"{path}: no model card {card}")
    end = text.find(".model ", start + 1)
    block = text[start:end if end > 0 else None]

    def value(name):
        match = re.search(rf"\b{name}\s*=\s*('[^']*'|\S+)", block)
        if not match:
            raise ValueError(f"{path}: {card} sets no {name}")
        expression = match.group(1).strip("'").replace(" ", "")
        factors = expression.split("*")
        if len(factors) > 2 or (len(factors) == 2 and "rfmode" not in factors):
            raise ValueError(f"{path}: cannot evaluate {name} = {expression}")
        return math.prod(rfmode if factor == "rfmode" else float(factor) for factor in factors)

    return value("rshg"), value("rgo")


# gate resistance

def gate_resistance(sheet, finger_width, length, fingers, contacts=2):
    return sheet * finger_width / (3 * contacts**2 * length * fingers)


def kit_gate_resistance(cell, sheet, offset, contacts=GATE_CONTACTS):
    # psp103 lumps each finger as sheet*(W_f/(3*ngcon) + xgw)/(ngcon*L) and adds rgo once an instance
    distributed = sheet * (cell.finger_width / (3 * contacts) + PSP_XGW) / (contacts * cell.length)
    return (distributed / cell.fingers_per_instance + offset) / cell.instances


def gate_pole(r_drive, r_g, c_gg):
    return 1 / (2 * math.pi * (r_drive + r_g) * c_gg)


def ladder_impedance(r_line, c_line, frequency, sections=LADDER_SECTIONS, contacts=2):
    # each section is a T, its capacitance at its centre, so the end pieces carry half a section's resistance
    omega = 2 * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    g_section = sections / r_line
    nodes = sections + 1
    conductance = np.zeros((nodes, nodes))

    def branch(a, b, g):
        conductance[[a, b], [a, b]] += g
        conductance[a, b] -= g
        conductance[b, a] -= g

    branch(0, 1, 2 * g_section)
    for k in range(1, sections):
        branch(k, k + 1, g_section)
    if contacts == 2:
        branch(sections, 0, 2 * g_section)
    elif contacts != 1:
        raise ValueError("a finger has one or two gate contacts")

    # solve for the drop from the contacts to each centre, since the node voltages themselves
    # sit within 1e-6 of the drive at low frequency and their differences would lose the real part
    impedance = np.empty(omega.shape, dtype=complex)
    inner = conductance[1:, 1:]
    for index, w in enumerate(omega):
        charging = np.full(sections, 1j * w * c_line / sections)
        drop = np.linalg.solve(inner + np.diag(charging), charging)
        impedance[index] = 1 / np.sum(charging * (1 - drop))
    return impedance


def lumped_impedance(r_g, c_gg, frequency):
    return r_g + 1 / (2j * np.pi * np.asarray(frequency, dtype=float) * c_gg)


def ladder_parting(r_line, c_line, sections=LADDER_SECTIONS, contacts=2, limit=LADDER_PARTING):
    corner = 1 / (2 * np.pi * r_line * c_line)
    frequency = corner * np.logspace(-4, 3, 7 * 50 + 1)
    ladder = ladder_impedance(r_line, c_line, frequency, sections, contacts)
    lumped = lumped_impedance(r_line / (3 * contacts**2), c_line, frequency)
    parted = np.nonzero(np.abs(ladder / lumped - 1) >= limit)[0]
    if parted.size == 0:
        raise ValueError("the ladder never parts from the lumped gate")
    return frequency[parted[0]]


# fit

def fit_series_rc(frequency, impedance):
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if len(frequency) < 2:
        raise GateDataError("a fit needs two frequencies or more")
    wrong = np.nonzero((impedance.real <= 0) | (impedance.imag >= 0))[0]
    if wrong.size:
        z = impedance[wrong[0]]
        raise GateDataError(f"Z_in = {z.real:.4g} {z.imag:+.4g}j ohm at {frequency[wrong[0]]:.4g} Hz has the "
                            "wrong phase for a series RC (real and imaginary columns swapped?)")

    # least squares on R and 1/C, each point weighted by 1/|Z| so every frequency counts alike
    omega = 2 * np.pi * frequency
    weight = 1 / np.abs(impedance)
    zeros = np.zeros_like(omega)
    design = np.concatenate([np.column_stack([weight, zeros]),
                             np.column_stack([zeros, -weight / omega])])
    target = np.concatenate([weight * impedance.real, weight * impedance.imag])
    (resistance, elastance), *_ = np.linalg.lstsq(design, target, rcond=None)
    if resistance <= 0 or elastance <= 0:
        raise GateDataError(f"fit gives R_g = {resistance:.4g} ohm and 1/C_gg_eff = {elastance:.4g} 1/F, "
                            "which no gate has")

    capacitance = 1 / elastance
    model = resistance + 1 / (1j * omega * capacitance)
    error = float(np.max(np.abs(impedance - model) / np.abs(impedance)))
    spread = float(np.max(np.abs(impedance.real - resistance)) / resistance)
    if error > MAX_FIT_ERROR or spread > MAX_REAL_SPREAD:
        raise GateDataError(f"Z_in is no series RC over {frequency[0]:.3g} to {frequency[-1]:.3g} Hz: "
                            f"worst error {100 * error:.3g}%, real part off by {100 * spread:.3g}%")
    return GateFit(float(resistance), float(capacitance), error)


# ngspice files

def read_gate_ac(path):
    path = Path(path)
    if not path.is_file():
        raise GateDataError(f"{path}: missing, so the simulation wrote no gate data")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].split() or lines[0].split()[0].lower() != "frequency":
        raise GateDataError(f"{path}: first line is no wrdata header starting with 'frequency'")
    if len(lines[0].split()) != 5:
        raise GateDataError(f"{path}: header names {len(lines[0].split())} columns, expected 5 "
                            "(frequency, gate voltage and gate current, real and imaginary)")

    rows = numeric_rows(path, lines[1:], 2, 5, GateDataError)
    if len(rows) < MIN_POINTS:
        raise GateDataError(f"{path}: {len(rows)} data lines, expected {MIN_POINTS} or more")

    data = np.array(rows)
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise GateDataError(f"{path}: frequency column is not positive and rising")
    voltage = data[:, 1] + 1j * data[:, 2]
    current = data[:, 3] + 1j * data[:, 4]
    if np.any(current == 0):
        raise GateDataError(f"{path}: gate current is zero at some frequency")
    return frequency, voltage / current


def read_operating_point(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: missing, so the operating point was not written")
    values = {}
    for line in path.read_text().splitlines():
        if "=" in line:
            name, value = line.split("=", 1)
            values[name.strip().lower()] = float(value)
    return values


def operating_value(values, name):
    if name not in values:
        raise SimulationError(f"the operating point holds no {name}")
    return values[name]


# decks

def pass_currents(loads=LOADS):
    return [load + STANDING_CURRENT for load in loads]


def ac_file(index):
    return f"gate_ac_{index}.dat"


OP_FILE = "gate_op.txt"


def write_deck(path, header, netlist, currents):
    lines = [f"{CELL} gate input impedance, common source with the drain at ac ground",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             "",
             "vin vin 0 {vdd}"]

    # each servo sets its gate for the drain current and is bounded to 0..vdd, since an unbounded one
    # let newton settle with a gate at hundreds of volts; the 1e9 H choke and 1 F capacitor hold the
    # bias at ac ground across the sweep. the nodeset starts newton near the pass device's threshold,
    # because from 0 V the extracted device (one instance of 240 fingers) fell to the transient
    # fallback and settled with the servo saturated
    for index, current in enumerate(currents, start=1):
        lines += ["",
                  f"* {1e3 * current:g} mA",
                  f"xpass{index} vin gate{index} drain{index} {CELL}",
                  f"vdrain{index} drain{index} 0 dc {DRAIN_VOLTAGE}",
                  f"bservo{index} servo{index} 0 v = {{vdd}}*(1 + tanh({SERVO_GAIN:g}*(i(vdrain{index}) - {current:g})/{current:g}))/2",
                  f"lchoke{index} servo{index} bias{index} 1e9",
                  f"cbias{index} bias{index} 0 1",
                  f"vdrive{index} drive{index} bias{index} dc 0 ac 1",
                  f"vsense{index} drive{index} gate{index} dc 0",
                  f".nodeset v(bias{index})={{vdd-0.8}} v(servo{index})={{vdd-0.8}}"]

    probes = " ".join(f"v(gate{index}) i(vdrain{index})" for index in range(1, len(currents) + 1))
    lines += ["",
              ".control",
              "set numdgt=12",
              "set wr_singlescale",
              "set wr_vecnames",
              "op",
              f"print line v(vin) {probes} > {OP_FILE}",
              f"ac dec {POINTS_PER_DECADE} {FIT_START:g} {FIT_STOP:g}"]
    lines += [f"wrdata {ac_file(index)} v(gate{index}) i(vsense{index})" for index in range(1, len(currents) + 1)]
    lines += [".endc", ".end", ""]
    Path(path).write_text("\n".join(lines))


def corner_header(corner, corners_file, pdk_root):
    corners = {entry["name"]: entry for entry in tomllib.loads(Path(corners_file).read_text())["corner"]}
    if corner not in corners:
        raise ValueError(f"corner {corner} is not in {corners_file} ({', '.join(corners)})")
    entry = corners[corner]
    models = Path(pdk_root) / KIT_MODELS
    process = entry["process"]
    sections = [("cornerMOSlv.lib", f"mos_{process}"),
                ("cornerMOShv.lib", f"mos_{process}"),
                ("cornerRES.lib", f"res_{entry.get('res', 'typ')}"),
                ("cornerCAP.lib", f"cap_{entry.get('cap', 'typ')}"),
                ("cornerHBT.lib", f"hbt_{entry.get('hbt', 'typ')}"),
                ("cornerDIO.lib", f"dio_{process}")]
    lines = [f"* {corner}"]
    lines += [f".lib {models / name} {section}" for name, section in sections]
    lines += [f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {name}={value}" for name, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, pdk_root, operating_point=ngspice_run.POWER_UP):
    ngspice_run.finish(*ngspice_run.start(deck, pdk_root, operating_point=operating_point))


def measure(folder, header, netlist, loads=LOADS, pdk_root=None):
    pdk_root = pdk_root or os.environ["PDK_ROOT"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    currents = pass_currents(loads)
    for stale in [OP_FILE] + [ac_file(index) for index in range(1, len(currents) + 1)]:
        (folder / stale).unlink(missing_ok=True)

    deck = folder / "gate.sp"
    write_deck(deck, header, netlist, currents)
    run_ngspice(deck, pdk_root, ngspice_run.NEWTON_FIRST)

    op = read_operating_point(folder / OP_FILE)
    points = []
    for index, (load, current) in enumerate(zip(loads, currents), start=1):
        drain = operating_value(op, f"i(vdrain{index})")
        if abs(drain / current - 1) > CURRENT_TOLERANCE:
            raise SimulationError(f"bias servo reached {1e3 * drain:.4g} mA, not {1e3 * current:.4g} mA")
        frequency, impedance = read_gate_ac(folder / ac_file(index))
        fit = fit_series_rc(frequency, impedance)
        source_gate = operating_value(op, "v(vin)") - operating_value(op, f"v(gate{index})")
        points.append(GatePoint(load, current, source_gate, fit))
    return points


def write_loop_deck(path, header, netlist, pdk_root):
    """The loop bench with the corner's header and netlist, and absolute includes."""
    title, *body = LOOP_DECK.read_text().splitlines()

    # signoff's netlist holds the listed cells only, so the enable buffers come from the kit
    lines = [title, f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
             f".include {Path(pdk_root) / KIT_STDCELL}"]
    for line in body:
        if line.startswith(".include $ROOT/"):
            line = ".include " + str(ROOT / line.split("$ROOT/", 1)[1])
        lines.append(line)
    Path(path).write_text("\n".join(lines) + "\n")


def read_loop_figures(path, loads=LOADS):
    """The loop bench's unity-gain frequency and gate drive resistance at each load, in load order."""
    figures = {"iload_ma": [], "ugf": [], "r_drive_ohm": []}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^(iload_ma|ugf|r_drive_ohm)\s*=\s*(\S+)\s*$", line)
        if match:
            figures[match.group(1)].append(spice_number(match.group(2)))
    for name, values in figures.items():
        if len(values) != len(loads):
            raise SimulationError(f"{path}: {len(values)} values of {name}, expected {len(loads)}")
    for load, printed in zip(loads, figures["iload_ma"]):
        if abs(printed / 1e3 - load) > LOAD_TOLERANCE * load + LOAD_OFFSET:
            raise SimulationError(f"{path}: the loop bench ran at {printed:.4g} mA where {1e3 * load:g} mA "
                                  "was expected, so its loads and the gate command's differ")
    return [(1e6 * ugf, r_drive) for ugf, r_drive in zip(figures["ugf"], figures["r_drive_ohm"])]


def loop_run(folder, header, netlist, pdk_root):
    deck = Path(folder) / "gate_loop.sp"
    (Path(folder) / "gate_loop.log").unlink(missing_ok=True)
    write_loop_deck(deck, header, netlist, pdk_root)
    run_ngspice(deck, pdk_root)
    return read_loop_figures(Path(folder) / "gate_loop.log")


def print_pole_ratio(points, loop):
    for point, (ugf, r_drive) in zip(points, loop):
        pole = gate_pole(r_drive, point.fit.resistance, point.fit.capacitance)
        figure("load_ma", 1e3 * point.load)
        figure("r_drive_ohm", r_drive)
        figure("gate_pole_mhz", pole / 1e6)
        figure("ugf_mhz", ugf / 1e6)
        figure("pole_ratio", pole / ugf)


def largest_capacitance(points):
    return max(points, key=lambda point: point.fit.capacitance)


# report

def figure(name, value):
    print(f"{name} = {value:.6g}")


def print_gate(cell, points, pdk_root):
    sheet, offset = kit_gate_parameters(pdk_root, cell.rfmode)
    print(f"cell {CELL}: {cell.instances} x {DEVICE}, {cell.fingers_per_instance} fingers of "
          f"{1e6 * cell.finger_width:g} um by {1e6 * cell.length:g} um")
    figure("rshg_ohm_sq", sheet)
    figure("rg_analytic_ohm", gate_resistance(sheet, cell.finger_width, cell.length, cell.fingers))
    figure("rg_kit_ohm", kit_gate_resistance(cell, sheet, offset))

    # the fitted resistance also holds the channel and well loss behind C_gg_eff, so it lies above
    # rg_kit_ohm, most of all in weak inversion at light load
    for point in points:
        figure("load_ma", 1e3 * point.load)
        figure("pass_current_ma", 1e3 * point.current)
        figure("vsg_v", point.source_gate_voltage)
        figure("rg_fit_ohm", point.fit.resistance)
        figure("cgg_pf", 1e12 * point.fit.capacitance)
        figure("fit_error_pct", 100 * point.fit.error)

    # one finger at the largest gate capacitance, where the ladder parts first
    worst = largest_capacitance(points)
    r_line = sheet * cell.finger_width / cell.length
    c_finger = worst.fit.capacitance / cell.fingers
    r_finger = gate_resistance(sheet, cell.finger_width, cell.length, 1)
    ladder = ladder_impedance(r_line, c_finger, LADDER_TABLE)
    lumped = lumped_impedance(r_finger, c_finger, LADDER_TABLE)
    print(f"finger at {1e3 * worst.current:g} mA, lumped gate against {LADDER_SECTIONS} sections, both ends contacted")
    print(f"{'f_ghz':>10} {'lumped_r':>10} {'lumped_x':>12} {'ladder_r':>10} {'ladder_x':>12} {'apart_pct':>10}")
    for frequency, a, b in zip(LADDER_TABLE, lumped, ladder):
        print(f"{frequency / 1e9:10.3g} {a.real:10.4g} {a.imag:12.4g} {b.real:10.4g} {b.imag:12.4g} "
              f"{100 * abs(b / a - 1):10.3g}")
    figure("finger_rg_ohm", r_finger)
    figure("finger_cgg_ff", 1e15 * c_finger)
    figure("ladder_rg_ohm", ladder_impedance(r_line, c_finger, [FIT_START])[0].real)
    figure("ladder_parting_ghz", ladder_parting(r_line, c_finger) / 1e9)


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"{CELL} gate resistance and capacitance from an ngspice .ac run")
    parser.add_argument("--standalone", action="store_true",
                        help="load the kit's corner models here, not from the SIGNOFF_* environment")
    parser.add_argument("--corner", default="tt", help="corner name in the corners file (standalone)")
    parser.add_argument("--corners", default=ROOT / "signoff/corners.limits.toml", type=Path)
    parser.add_argument("--netlist", default=ROOT / f"cells/{CELL}.sp", type=Path, help="standalone")
    parser.add_argument("--run-dir", type=Path, help="standalone run folder (default build/gate/CORNER)")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        parser.error("PDK_ROOT is not set")
    try:
        if args.standalone:
            folder = args.run_dir or Path("build/gate") / args.corner
            folder.mkdir(parents=True, exist_ok=True)
            header = folder / "header.spice"
            header.write_text(corner_header(args.corner, args.corners, pdk_root))
            netlist = args.netlist
        else:
            missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if name not in os.environ]
            if missing:
                parser.error(f"{', '.join(missing)} not set; pass --standalone outside signoff")
            folder = Path(os.environ["SIGNOFF_DIR"])
            header = Path(os.environ["SIGNOFF_HEADER"])
            netlist = Path(os.environ["SIGNOFF_NETLIST"])

        cell = parse_pass_cell(netlist.read_text())
        points = measure(folder, header, netlist, pdk_root=pdk_root)
        print_gate(cell, points, pdk_root)
        if not args.standalone:
            print_pole_ratio(points, loop_run(folder, header, netlist, pdk_root))
    except (SimulationError, GateDataError, ValueError, OSError) as error:
        print(f"gate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
