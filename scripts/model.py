#!/usr/bin/env python3
"""The model bench: fits bindr_model (model/bindr.va) to the transistors at one corner and
compares the two on the load step of benches/load_step.sp.

Runs, all through the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST:
  model_ac.sp     operating points, the closed-loop output impedance and the supply
                  rejection at 0.1 and 5 mA by .ac, and the pass device's on-resistance
                  at 5 mA with its gate at VSS through 10 kohm (as benches/pass_ron.sp)
  model_step.sp   the transistors through the 0.1 to 5 mA step with 500 ns edges, to
                  8.5 us: the undershoot, and the VIN current on both plateaus
  model_fit.sp    bindr_model with the fitted parameters through the same step
It prints the fitted parameters and undershoot_error, the model's undershoot less the
transistors' in mV, and exits non-zero when a run or a fit fails.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_fit  # noqa: E402
import ngspice_run  # noqa: E402
from model_fit import FitError  # noqa: E402
from ngspice_run import KIT_STDCELL, SimulationError  # noqa: E402

MODEL_OSDI = ROOT / "build/bindr_model.osdi"

# the set loads of the .ac runs, the light and heavy levels of the load step
LOADS = (0.1e-3, 5.05e-3)
FIT_START = 1e3
FIT_STOP = 3e8
POINTS_PER_DECADE = 20
RON_LOAD = 5e-3
PSRR_POINTS = (("10k", 1e4), ("1m", 1e6))

# worst errors that a fit may leave over its band, above those of the runs at tt, slow and
# fast (7 to 9 % for the impedance at 0.1 mA, 15 to 19 % at 5 mA, 56 to 58 % for the supply
# rejection), so that a response that has changed its shape fails
MAX_IMPEDANCE_ERROR = 0.25
MAX_SUPPLY_ERROR = 1.0

# the load step of benches/load_step.sp, cut after the heavy plateau
STEP_PWL = "pwl(0 0.1m 3u 0.1m 3.5u 5.05m 8.5u 5.05m)"
STEP_STOP = 8.5e-6
LIGHT = (2.5e-6, 3e-6)
HEAVY = (8e-6, 8.5e-6)
STEP = (3e-6, 8.5e-6)
VOUT_WINDOW = (1.164, 1.236)

# opening of each deck's control block: one thread, and wrdata with one scale and names
CONTROL_HEAD = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]

DIVIDER_OHM = 120e3  # 12 units of 10 kohm in cells/bindr_divider.sp


def figure(name, value):
    print(f"{name} = {value:.6g}")


# ngspice

def run_ngspice(deck, pdk_root, osdi_extra=()):
    return ngspice_run.start(deck, pdk_root, osdi_extra)


def wait_ngspice(process, log):
    # a transient that stops early is a failed run here too
    return ngspice_run.finish(process, log, ngspice_run.ERRORS + "|timestep too small")


def read_values(text, names):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1).lower() in names:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"'{line.strip()}' holds no number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"the run printed no {', '.join(missing)}")
    return values


# decks

def deck_head(title, header, netlist, pdk_root):
    return [title,
            f".include {Path(header).resolve()}",
            f".include {Path(netlist).resolve()}",
            # signoff's netlist holds the listed cells only, so the enable buffers come from the kit
            f".include {Path(pdk_root) / KIT_STDCELL}",
            f".include {ROOT / 'benches/bench_parts.inc'}"]


def regulator(index, load, vin_ac=0, dut="bindr", dut_kind="x"):
    """One regulator with its own supplies, enables held high and the transistor sink set
    to load, a current or a source's value such as pwl(...)."""
    n = index
    source = f"dc {load:g}" if isinstance(load, (int, float)) else load
    return ["",
            f"* regulator {n}, load {source}",
            f"xsupply{n} vin{n} vcore{n} vref{n} 0 bindr_tb_supplies vin_ac={vin_ac}",
            f"ren{n} ena{n} vcore{n} 1k",
            f"xen{n} vcore{n} 0 ena{n} ena{n} ena{n} en_bias{n} en_ota{n} release{n} bindr_tb_enables",
            f"{dut_kind}dut{n} vin{n} 0 vout{n} vref{n} vcore{n} en_bias{n} en_ota{n} release{n} por_n{n} vin_ok{n} {dut}",
            f"iset{n} 0 set{n} {source}",
            f"xsink{n} sink{n} set{n} 0 bindr_tb_sink",
            f"vload{n} vout{n} sink{n} 0"]


def write_ac_deck(path, header, netlist, pdk_root):
    lines = deck_head("bindr model fit: output impedance, supply rejection and pass on-resistance",
                      header, netlist, pdk_root)
    lines.append(f".include {ROOT / 'cells/bindr.sp'}")
    for index, load in enumerate(LOADS, start=1):
        lines += regulator(index, load, vin_ac=1)
        lines.append(f"iout{index} vout{index} 0 dc 0 ac 0")
    lines += ["",
              "* pass device alone, gate pulled to vss through about the driver's output resistance",
              "vinr vinr 0 {vdd}",
              "rgater gater 0 10k",
              "xpassr vinr gater voutr bindr_pass",
              f"isetr 0 setr dc {RON_LOAD:g}",
              "xsinkr sinkr setr 0 bindr_tb_sink",
              "vloadr voutr sinkr 0",
              "",
              "* bias cell alone, its minimum-current sink held at 1.2 v, so that the sink's",
              "* current is a port current; a drawn bias cell's devices carry no schematic names",
              "xbiasr vinr 0 vinr vinr vinr isinkr vinr bindr_bias",
              "vsinkr isinkr 0 dc 1.2"]
    lines += ["", *CONTROL_HEAD, "op",
              "let isink_op = -i(vsinkr)",
              "echo \"isink_op = $&isink_op\""]
    for index in range(1, len(LOADS) + 1):
        lines += [f"let vout{index}_op = v(vout{index})",
                  f"let vref{index}_op = v(vref{index})",
                  f"let iload{index}_op = i(vload{index})",
                  f"echo \"vout{index}_op = $&vout{index}_op\"",
                  f"echo \"vref{index}_op = $&vref{index}_op\"",
                  f"echo \"iload{index}_op = $&iload{index}_op\""]
    lines += ["let ron_load = i(vloadr)",
              "let ron_drop = v(vinr) - v(voutr)",
              "echo \"ron_load = $&ron_load\"",
              "echo \"ron_drop = $&ron_drop\"",
              f"ac dec {POINTS_PER_DECADE} {FIT_START:g} {FIT_STOP:g}",
              "wrdata model_psrr.dat " + " ".join(f"v(vout{index})" for index in range(1, len(LOADS) + 1))]
    for index in range(1, len(LOADS) + 1):
        lines += [f"alter @v.xsupply{index}.vin[acmag] = 0", f"alter iout{index} acmag=1"]
    lines += [f"ac dec {POINTS_PER_DECADE} {FIT_START:g} {FIT_STOP:g}",
              "wrdata model_zout.dat " + " ".join(f"v(vout{index})" for index in range(1, len(LOADS) + 1)),
              ".endc", ".end", ""]
    Path(path).write_text("\n".join(lines))


def write_step_deck(path, header, netlist, pdk_root, model=None):
    """The load step on the transistors, or on bindr_model with the parameters given."""
    what = "bindr_model" if model else "transistors"
    lines = deck_head(f"bindr model bench: 0.1 to 5 mA load step with 500 ns edges, {what}",
                      header, netlist, pdk_root)
    if model:
        lines.append(".model bindr_fit bindr_model")
        lines += [f"+ {name}={value:.9g}" for name, value in model.items()]
        dut, kind = "bindr_fit", "n"
    else:
        lines.append(f".include {ROOT / 'cells/bindr.sp'}")
        dut, kind = "bindr", "x"
    lines += regulator(1, STEP_PWL, dut=dut, dut_kind=kind)
    lines += ["", *CONTROL_HEAD,
              "save vout1 vload1#branch v.xsupply1.vin#branch",
              f"tran 1n {STEP_STOP:g} 0 2n",
              "let iload = i(vload1)",
              "let supply = -i(v.xsupply1.vin)",
              f"wrdata {Path(path).stem}.dat v(vout1) iload supply",
              ".endc", ".end", ""]
    Path(path).write_text("\n".join(lines))


# measurements

def plateau(time, value, window):
    inside = (time >= window[0]) & (time <= window[1])
    if inside.sum() < 2:
        raise FitError(f"no samples from {window[0]:.3g} to {window[1]:.3g} s")
    t, v = time[inside], value[inside]
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def read_step(path):
    time, vout, iload, supply = model_fit.read_wrdata(path, ["v(vout1)", "iload", "supply"])
    if time[-1] < STEP_STOP * 0.999:
        raise SimulationError(f"{path}: the transient stopped at {time[-1]:.4g} s")
    drop, light = model_fit.undershoot(time, vout, LIGHT[0], STEP[0], STEP[1])
    if not VOUT_WINDOW[0] <= light <= VOUT_WINDOW[1]:
        raise SimulationError(f"{path}: VOUT at 0.1 mA is {light:.4g} V, outside 1.200 V +-3 %")
    return {"undershoot": drop, "vout_light": light,
            "iload_light": plateau(time, iload, LIGHT), "iload_heavy": plateau(time, iload, HEAVY),
            "supply_light": plateau(time, supply, LIGHT), "supply_heavy": plateau(time, supply, HEAVY)}


def sink_current(measured):
    """The minimum-current sink's current as the model takes it. A bias cell without its
    sink reads about -1e-22 A, numerical zero, which the model's bound [0:inf) refuses."""
    if measured < -1e-9:
        raise FitError(f"the minimum-current sink sources {-measured:.3g} A")
    return max(measured, 0.0)


def fit_corner(folder, op, step, vdd):
    z_f, *impedances = model_fit.read_wrdata(folder / "model_zout.dat", [f"v(vout{i})" for i in (1, 2)])
    h_f, *rejections = model_fit.read_wrdata(folder / "model_psrr.dat", [f"v(vout{i})" for i in (1, 2)])
    if len(z_f) != len(h_f) or np.any(z_f != h_f):
        raise FitError("the impedance and rejection runs differ in frequency")

    # iout draws 1 A from vout, so v(vout) is -Z
    fits = [model_fit.fit_output_impedance(z_f, -z, MAX_IMPEDANCE_ERROR) for z in impedances]
    supply = model_fit.fit_supply(h_f, rejections[1], fits[1], MAX_SUPPLY_ERROR)

    # pass currents at the two fitted loads: the load, the minimum-current sink and the divider
    i_sink = sink_current(op["isink_op"])
    currents = []
    for index in (1, 2):
        standing = i_sink + op[f"vout{index}_op"] / DIVIDER_OHM
        currents.append(op[f"iload{index}_op"] + standing)
    i_lo, i_hi = currents

    # the loop's conductance less the divider's, which the model holds apart
    g_lo, g_hi = (fit.g - 1 / DIVIDER_OHM for fit in fits)
    k = model_fit.pass_law_exponent(i_lo, i_hi, g_lo, g_hi)

    # the set point is placed so that the model's VOUT at the light load is the transistors'
    gain = 2.4
    u_lo = model_fit.pass_law_error(i_lo, i_lo, g_lo, k)
    v_offset = op["vout1_op"] + u_lo - gain * op["vref1_op"]

    ron = op["ron_drop"] / op["ron_load"]
    if not (op["ron_load"] > 0.9 * RON_LOAD and ron > 0):
        raise FitError(f"pass device at {1e3 * op['ron_load']:.4g} mA and {op['ron_drop']:.4g} V, no on-resistance")

    # ground current: VIN current less the pass current, on both plateaus of the step
    standing = i_sink + step["vout_light"] / DIVIDER_OHM
    passes = [step["iload_light"] + standing, step["iload_heavy"] + standing]
    grounds = [step["supply_light"] - passes[0], step["supply_heavy"] - passes[1]]
    ground = model_fit.ground_current(passes, grounds)

    # c_ps from VIN to VOUT is part of the capacitance that the impedance run sees
    c_out = fits[1].c_out - supply.c_ps
    if c_out <= 0:
        raise FitError(f"output capacitance {fits[1].c_out:.4g} F is below the supply path's {supply.c_ps:.4g} F")

    params = {"gain": gain, "v_offset": v_offset, "c_out": c_out, "r_div": DIVIDER_OHM, "i_sink": i_sink,
              "i_lo": i_lo, "i_hi": i_hi, "g_lo": g_lo, "g_hi": g_hi,
              "p1_lo": fits[0].p1, "p1_hi": fits[1].p1, "p2_lo": fits[0].p2, "p2_hi": fits[1].p2,
              "wz_lo": fits[0].wz, "wz_hi": fits[1].wz, "ron": ron, "vin_fit": vdd,
              "g_ps": supply.g_ps, "p_ps": supply.p_ps, "c_ps": supply.c_ps,
              "iq": ground.iq, "k_gnd": ground.k_gnd}
    # rejection at 5 mA, of the transistors and of the fitted equations that the model holds
    model_rejection = model_fit.output_impedance(h_f, fits[1].c_out, fits[1].g, fits[1].p1, fits[1].p2, fits[1].wz)
    model_rejection = model_rejection * model_fit.supply_admittance(h_f, supply.g_ps, supply.p_ps, supply.c_ps)
    rejection = {}
    for name, frequency in PSRR_POINTS:
        rejection[f"psrr_{name}_db"] = model_fit.rejection_db(h_f, rejections[1], frequency)
        rejection[f"psrr_{name}_model_db"] = model_fit.rejection_db(h_f, model_rejection, frequency)
    return params, fits, supply, k, rejection


def print_fit(params, fits, supply, k, rejection):
    figure("ron_ohm", params["ron"])
    # VIN current of the model at no load: the standing current through the pass device and the ground current
    standing = params["i_sink"] + params["gain"] * 0.5 / params["r_div"]
    figure("iq_ua", 1e6 * (standing + params["iq"] + params["k_gnd"] * standing))
    figure("ignd_ua", 1e6 * params["iq"])
    figure("k_gnd", params["k_gnd"])
    figure("c_out_pf", 1e12 * params["c_out"])
    for name, fit in zip(("lo", "hi"), fits):
        figure(f"i_pass_{name}_ma", 1e3 * params[f"i_{name}"])
        figure(f"rdc_{name}_ohm", 1 / fit.g)
        figure(f"p1_{name}_khz", fit.p1 / 1e3)
        figure(f"p2_{name}_mhz", fit.p2 / 1e6)
        figure(f"wz_{name}_mhz", fit.wz / 1e6)
        figure(f"zout_fit_error_{name}_pct", 100 * fit.error)
    figure("g_exponent", k)
    figure("g_ps_ms", 1e3 * supply.g_ps)
    figure("p_ps_mhz", supply.p_ps / 1e6)
    figure("c_ps_pf", 1e12 * supply.c_ps)
    figure("psrr_fit_error_pct", 100 * supply.error)
    for name, value in rejection.items():
        figure(name, value)
    figure("v_offset_mv", 1e3 * params["v_offset"])


def main():
    pdk_root = os.environ.get("PDK_ROOT")
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
               if name not in os.environ]
    if not pdk_root or missing:
        print(f"model: {', '.join(missing + ([] if pdk_root else ['PDK_ROOT']))} not set", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        if not MODEL_OSDI.is_file():
            raise SimulationError(f"{MODEL_OSDI} is missing; make model builds it")
        for stale in ("model_zout.dat", "model_psrr.dat", "model_step.dat", "model_fit.dat"):
            (folder / stale).unlink(missing_ok=True)

        write_ac_deck(folder / "model_ac.sp", header, netlist, pdk_root)
        write_step_deck(folder / "model_step.sp", header, netlist, pdk_root)
        # the two transistor runs are independent, so they run side by side
        runs = [run_ngspice(folder / "model_ac.sp", pdk_root), run_ngspice(folder / "model_step.sp", pdk_root)]
        texts = []
        failures = []
        for process, log in runs:
            try:
                texts.append(wait_ngspice(process, log))
            except SimulationError as error:
                failures.append(str(error))
        if failures:
            raise SimulationError("; ".join(failures))

        names = [f"{name}{index}_op" for index in (1, 2) for name in ("vout", "vref", "iload")]
        op = read_values(texts[0], names + ["isink_op", "ron_load", "ron_drop"])
        step = read_step(folder / "model_step.dat")
        params, fits, supply, k, rejection = fit_corner(folder, op, step, vdd)
        print_fit(params, fits, supply, k, rejection)

        write_step_deck(folder / "model_fit.sp", header, netlist, pdk_root, model=params)
        wait_ngspice(*run_ngspice(folder / "model_fit.sp", pdk_root, [MODEL_OSDI]))
        modelled = read_step(folder / "model_fit.dat")

        figure("iload_ma", 1e3 * step["iload_light"])
        figure("iload_step_ma", 1e3 * step["iload_heavy"])
        figure("undershoot_transistors_mv", 1e3 * step["undershoot"])
        figure("undershoot_model_mv", 1e3 * modelled["undershoot"])
        figure("undershoot_error", 1e3 * abs(modelled["undershoot"] - step["undershoot"]))
    except (SimulationError, FitError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
