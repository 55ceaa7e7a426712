import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "scripts"))

import model  # noqa: E402
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

FREQUENCY = np.logspace(3, 8.5, 111)

# a regulator like the one at 0.1 mA: 100 pF, 9.3 ohm at dc, poles at 39 khz and 14 mhz, zero at 1.8 mhz
KNOWN = dict(c_out=100e-12, g=1 / 9.3, p1=39e3, p2=14e6, wz=1.8e6)
KNOWN_SUPPLY = dict(g_ps=5e-3, p_ps=3e6, c_ps=2e-12)


def write_wrdata(path, scale_name, scale, columns):
    """columns: (name, values); complex values take two columns, as ngspice's wrdata writes them."""
    names, data = [scale_name], [scale]
    for name, values in columns:
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = [" ".join(names)] + [" ".join(f"{value: .12e}" for value in row) for row in zip(*data)]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


# known answers

def test_known_impedance_is_recovered():
    z = model_fit.output_impedance(FREQUENCY, **KNOWN)
    fit = model_fit.fit_output_impedance(FREQUENCY, z, max_error=0.01)
    for name, value in KNOWN.items():
        assert getattr(fit, name) == pytest.approx(value, rel=1e-3), name
    assert fit.error < 1e-3


def test_impedance_peaks_where_the_loop_crosses():
    # with the second pole and the zero far off, 1/(sC) and the loop's (1 + s/p1)/G meet at
    # sqrt(G p1 / C) / (2 pi); a factor 2 in either moves it by 41 %
    frequency = np.logspace(1, 8, 7001)
    z = model_fit.output_impedance(frequency, KNOWN["c_out"], KNOWN["g"], KNOWN["p1"], 1e12, 1e12)
    peak = frequency[np.argmax(np.abs(z))]
    expected = math.sqrt(KNOWN["g"] * 2 * math.pi * KNOWN["p1"] / KNOWN["c_out"]) / (2 * math.pi)
    assert peak == pytest.approx(expected, rel=0.01)
    assert abs(z[0]) == pytest.approx(9.3, rel=0.01)
    assert abs(z[-1]) == pytest.approx(1 / (2 * math.pi * frequency[-1] * KNOWN["c_out"]), rel=0.01)


def test_known_supply_path_is_recovered():
    z_fit = model_fit.ImpedanceFit(**KNOWN, error=0.0)
    rejection = model_fit.output_impedance(FREQUENCY, **KNOWN) * model_fit.supply_admittance(FREQUENCY, **KNOWN_SUPPLY)
    fit = model_fit.fit_supply(FREQUENCY, rejection, z_fit, max_error=0.01)
    for name, value in KNOWN_SUPPLY.items():
        assert getattr(fit, name) == pytest.approx(value, rel=1e-3), name


def test_supply_path_without_a_pole_keeps_a_finite_one():
    z_fit = model_fit.ImpedanceFit(**KNOWN, error=0.0)
    s = 2j * math.pi * FREQUENCY
    path = KNOWN_SUPPLY["g_ps"] + s * KNOWN_SUPPLY["c_ps"]
    fit = model_fit.fit_supply(FREQUENCY, model_fit.output_impedance(FREQUENCY, **KNOWN) * path, z_fit, max_error=0.01)
    assert fit.p_ps == pytest.approx(model_fit.PS_POLE_CEILING * FREQUENCY[-1])
    assert fit.g_ps == pytest.approx(KNOWN_SUPPLY["g_ps"], rel=1e-3)
    assert fit.error < 0.01


def test_inverted_supply_rejection_fails():
    # VOUT falling as VIN rises at low frequency is a sign the model does not take
    z_fit = model_fit.ImpedanceFit(**KNOWN, error=0.0)
    rejection = -model_fit.output_impedance(FREQUENCY, **KNOWN) * model_fit.supply_admittance(FREQUENCY, **KNOWN_SUPPLY)
    with pytest.raises(FitError, match="sign"):
        model_fit.fit_supply(FREQUENCY, rejection, z_fit, max_error=0.01)


def test_negated_impedance_fails():
    # v(vout) is -Z when the test current is drawn from VOUT; a reading left unnegated must not fit
    z = model_fit.output_impedance(FREQUENCY, **KNOWN)
    with pytest.raises(FitError, match="no regulator"):
        model_fit.fit_output_impedance(FREQUENCY, -z, max_error=0.25)


def test_impedance_of_another_shape_fails():
    # two more poles at 3 mhz in the loop put a second peak in Z that two poles and a zero cannot follow
    s = 2j * np.pi * FREQUENCY
    loop = 1 / model_fit.output_impedance(FREQUENCY, **KNOWN) - s * KNOWN["c_out"]
    z = 1 / (s * KNOWN["c_out"] + loop / (1 + s / (2 * np.pi * 3e6)) ** 2)
    with pytest.raises(FitError, match="worst error"):
        model_fit.fit_output_impedance(FREQUENCY, z, max_error=0.05)


def test_pass_law_exponent_and_its_slope():
    k = model_fit.pass_law_exponent(0.2e-3, 5e-3, 0.1, 0.1 * 5)  # 25 times the current, 5 times the gain
    assert k == pytest.approx(0.5, rel=1e-12)
    # the slope of the static law at any current is the fitted conductance there
    for current in (0.2e-3, 1e-3, 5e-3):
        u = model_fit.pass_law_error(current, 0.2e-3, 0.1, k)
        du = 1e-9
        slope = 1 / ((model_fit.pass_law_error(current + du, 0.2e-3, 0.1, k) - u) / du)
        assert slope == pytest.approx(0.1 * (current / 0.2e-3) ** k, rel=1e-4)


@pytest.mark.parametrize("currents,gains", [((5e-3, 0.2e-3), (0.5, 0.1)), ((0.2e-3, 5e-3), (0.1, 0.1 * 25 ** 1.2)),
                                            ((0.2e-3, 5e-3), (0.5, 0.1))])
def test_pass_law_outside_the_model_fails(currents, gains):
    # falling currents, a gain rising faster than the current, or one that falls with it
    with pytest.raises(FitError):
        model_fit.pass_law_exponent(*currents, *gains)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_ground_current_either_order(order):
    currents, grounds = (0.2e-3, 5.1e-3), (41e-6 + 0.14 * 0.2e-3, 41e-6 + 0.14 * 5.1e-3)
    fit = model_fit.ground_current([currents[i] for i in order], [grounds[i] for i in order])
    assert fit.iq == pytest.approx(41e-6, rel=1e-9)
    assert fit.k_gnd == pytest.approx(0.14, rel=1e-9)


def test_ground_current_falling_with_load_fails():
    with pytest.raises(FitError, match="does not take"):
        model_fit.ground_current((0.2e-3, 5.1e-3), (60e-6, 40e-6))


def test_rejection_db_known_slope():
    # a rejection falling 20 db a decade through 0 db at 1 mhz
    frequency = np.logspace(3, 8, 51)
    response = 1j * frequency / 1e6
    assert model_fit.rejection_db(frequency, response, 1e6) == pytest.approx(0.0, abs=1e-9)
    assert model_fit.rejection_db(frequency, response, 1e4) == pytest.approx(40.0, abs=1e-9)
    assert model_fit.rejection_db(frequency, response, 3e4) == pytest.approx(-20 * math.log10(0.03), abs=1e-6)


def test_rejection_outside_the_band_fails():
    frequency = np.logspace(3, 8, 51)
    with pytest.raises(FitError, match="outside"):
        model_fit.rejection_db(frequency, np.full(frequency.shape, 0.01), 1e9)


# the load step

def two_dips(first, second):
    time = np.linspace(0, 10e-6, 2001)
    vout = 1.2 - first * np.exp(-(((time - 4e-6) / 0.1e-6) ** 2)) - second * np.exp(-(((time - 7e-6) / 0.1e-6) ** 2))
    return time, vout


@pytest.mark.parametrize("depths", [(0.14, 0.09), (0.09, 0.14)])
def test_undershoot_takes_the_deeper_dip_either_order(depths):
    drop, level = model_fit.undershoot(*two_dips(*depths), settle_from=2.5e-6, step_at=3e-6, step_to=8.5e-6)
    assert drop == pytest.approx(0.14, abs=1e-4)
    assert level == pytest.approx(1.2, abs=1e-9)


def test_undershoot_ignores_a_dip_before_the_step():
    time, vout = two_dips(0.14, 0.09)
    drop, _ = model_fit.undershoot(time, vout, settle_from=0, step_at=5e-6, step_to=8.5e-6)
    # the settled level now holds the first dip's share of 0.14 V * 0.1 us * sqrt(pi) / 5 us, 5 mV
    assert drop == pytest.approx(0.09 - 0.14 * 0.1 * math.sqrt(math.pi) / 5, abs=2e-4)


def test_short_transient_fails():
    time, vout = two_dips(0.14, 0.09)
    with pytest.raises(FitError, match="ends at"):
        model_fit.undershoot(time[time < 6e-6], vout[time < 6e-6], 2.5e-6, 3e-6, 8.5e-6)


# files

def test_wrdata_round_trip(tmp_path):
    z = model_fit.output_impedance(FREQUENCY, **KNOWN)
    path = write_wrdata(tmp_path / "z.dat", "frequency", FREQUENCY, [("v(vout1)", -z), ("v(vout2)", -2 * z)])
    frequency, first, second = model_fit.read_wrdata(path, ["v(vout1)", "v(vout2)"])
    assert np.allclose(frequency, FREQUENCY)
    assert np.allclose(first, -z) and np.allclose(second, -2 * z)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FitError, match="missing"):
        model_fit.read_wrdata(tmp_path / "absent.dat", ["v(vout1)"])


def test_missing_column_fails(tmp_path):
    path = write_wrdata(tmp_path / "z.dat", "frequency", FREQUENCY, [("v(vout1)", FREQUENCY * 1j)])
    with pytest.raises(FitError, match="no column v\\(vout2\\)"):
        model_fit.read_wrdata(path, ["v(vout2)"])


def test_garbled_file_fails():
    with pytest.raises(FitError, match="line 7 holds a value that is not a number"):
        model_fit.read_wrdata(CASES / "model_zout_garbled.dat", ["v(vout1)"])


def test_truncated_file_fails():
    with pytest.raises(FitError, match="line 13 has 2 columns, expected 3"):
        model_fit.read_wrdata(CASES / "model_zout_truncated.dat", ["v(vout1)"])


def test_falling_time_fails(tmp_path):
    time, vout = two_dips(0.14, 0.09)
    path = write_wrdata(tmp_path / "t.dat", "time", time[::-1], [("v(vout1)", vout)])
    with pytest.raises(FitError, match="not rising"):
        model_fit.read_wrdata(path, ["v(vout1)"])


# the Verilog-A model against the fit's equations, in ngspice

MODEL_OSDI = ROOT / "build/bindr_model.osdi"


def model_card(**changes):
    params = dict(c_out=KNOWN["c_out"], i_lo=0.2e-3, i_hi=5.1e-3, g_lo=KNOWN["g"], g_hi=KNOWN["g"] * 25.5 ** 0.5,
                  p1_lo=KNOWN["p1"], p1_hi=KNOWN["p1"], p2_lo=KNOWN["p2"], p2_hi=KNOWN["p2"],
                  wz_lo=KNOWN["wz"], wz_hi=KNOWN["wz"], r_div=1e12, i_sink=0, g_ps=KNOWN_SUPPLY["g_ps"],
                  p_ps=KNOWN_SUPPLY["p_ps"], c_ps=KNOWN_SUPPLY["c_ps"], vin_fit=1.65, ron=4.0, iq=40e-6, k_gnd=0.1,
                  v_offset=0)
    params.update(changes)
    return params, ".model fit bindr_model " + " ".join(f"{name}={value:.9g}" for name, value in params.items())


def run_model(tmp_path, load, vin=1.65, analysis="ac"):
    assert MODEL_OSDI.is_file(), "make model builds the model first"
    params, card = model_card()
    deck = tmp_path / "model.sp"
    deck.write_text("\n".join([
        "bindr_model in ngspice",
        card,
        f"vin vin 0 dc {vin} ac 0",
        "vcore vcore 0 1.2",
        "vref vref 0 0.5",
        "ndut vin 0 vout vref vcore vcore vcore vcore por_n vin_ok fit",
        f"iload vout 0 dc {load} ac 1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
        "op",
        "print v(vout) i(vin)",
        "ac dec 20 1k 316meg" if analysis == "ac" else "",
        "wrdata z.dat v(vout)" if analysis == "ac" else "",
        "alter vin acmag=1" if analysis == "ac" else "",
        "alter iload acmag=0" if analysis == "ac" else "",
        "ac dec 20 1k 316meg" if analysis == "ac" else "",
        "wrdata h.dat v(vout)" if analysis == "ac" else "",
        ".endc", ".end", ""]))
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {MODEL_OSDI}\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(v\(vout\)|i\(vin\))\s*=\s*(\S+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return params, values


@pytest.mark.parametrize("load", [0.2e-3, 5.1e-3])
def test_model_impedance_is_the_fitted_equation(tmp_path, load):
    params, _ = run_model(tmp_path, load)
    frequency, v = model_fit.read_wrdata(tmp_path / "z.dat", ["v(vout)"])
    k = model_fit.pass_law_exponent(params["i_lo"], params["i_hi"], params["g_lo"], params["g_hi"])
    g = params["g_lo"] * (load / params["i_lo"]) ** k
    expected = model_fit.output_impedance(frequency, params["c_out"] + params["c_ps"], g,
                                          KNOWN["p1"], KNOWN["p2"], KNOWN["wz"])
    assert model_fit.worst_error(-v, expected) < 0.01

    frequency, h = model_fit.read_wrdata(tmp_path / "h.dat", ["v(vout)"])
    rejection = expected * model_fit.supply_admittance(frequency, **KNOWN_SUPPLY)
    assert model_fit.worst_error(h, rejection) < 0.01


def test_model_dc_levels(tmp_path):
    params, values = run_model(tmp_path, 1e-3, analysis="op")
    k = model_fit.pass_law_exponent(params["i_lo"], params["i_hi"], params["g_lo"], params["g_hi"])
    expected = 2.4 * 0.5 - model_fit.pass_law_error(1e-3, params["i_lo"], params["g_lo"], k)
    assert values["v(vout)"] == pytest.approx(expected, abs=1e-5)
    # VIN carries the pass current and the ground current iq + k_gnd I
    assert -values["i(vin)"] == pytest.approx(1e-3 + 40e-6 + 0.1 * 1e-3, rel=1e-4)


def test_model_in_dropout_follows_ron(tmp_path):
    # at VIN 1.1 V, below the set point, the loop asks for more than (VIN - VOUT) / ron, so VOUT
    # sits I ron below VIN
    _, values = run_model(tmp_path, 5e-3, vin=1.1, analysis="op")
    assert 1.1 - values["v(vout)"] == pytest.approx(5e-3 * 4.0, rel=0.01)


def run_model_tran(tmp_path, title, sources, stop, measures):
    """Runs the fitted model with the given sources and a 240 ohm load for a transient to stop,
    and returns the figures that the measure lines print, by name."""
    assert MODEL_OSDI.is_file(), "make model builds the model first"
    params, card = model_card()
    deck = tmp_path / "tran.sp"
    deck.write_text("\n".join([
        f"bindr_model {title}",
        card,
        *sources,
        "ndut vin 0 vout vref vcore en en en por_n vin_ok fit",
        "rload vout 0 240",
        ".control",
        "set num_threads=1",
        f"tran 2n {stop}",
        *measures,
        ".endc", ".end", ""]))
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {MODEL_OSDI}\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    names = [line.split()[2] if line.startswith("meas") else line.split()[1]
             for line in measures if not line.startswith("let")]
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1) in names:
            values[match.group(1)] = float(match.group(2))
    assert sorted(values) == sorted(names), result.stdout
    return params, values


def test_model_wakes_and_powers_down(tmp_path):
    # enables up at 1 us and down at 6 us, 240 ohm load: VOUT is held at 0 V while disabled, rises
    # through the soft start to its level, and falls back with VIN's current gone
    params, values = run_model_tran(tmp_path, "wake and power-down", [
        "vin vin 0 1.65",
        "vcore vcore 0 1.2",
        "vref vref 0 0.5",
        "ven en 0 pwl(0 0 1u 0 1.001u 1.2 6u 1.2 6.001u 0)"], "10u", [
        "meas tran v_before find v(vout) at=0.99u",
        "meas tran v_half find v(vout) at=1.2u",
        "meas tran v_on find v(vout) at=5.9u",
        "meas tran v_off find v(vout) at=9.9u",
        "meas tran i_off find i(vin) at=9.9u",
        "let v_max = vecmax(v(vout))",
        "print v_max"])
    k = model_fit.pass_law_exponent(params["i_lo"], params["i_hi"], params["g_lo"], params["g_hi"])
    level = 1.2 - model_fit.pass_law_error(1.2 / 240, params["i_lo"], params["g_lo"], k)
    assert abs(values["v_before"]) < 1e-3
    assert 0.05 < values["v_half"] < 0.9 * level
    assert values["v_on"] == pytest.approx(level, abs=2e-3)
    assert values["v_max"] < level + 0.01
    assert abs(values["v_off"]) < 1e-3
    assert abs(values["i_off"]) < 1e-9


def crossing_of_por(v_por=0.85, width=0.03, vcore=1.2):
    """VCORE at which POR_N = VCORE (1 + tanh((VCORE - v_por)/width))/2 reaches vcore/2."""
    low, high = 0.0, vcore
    for _ in range(60):
        middle = (low + high) / 2
        if middle * 0.5 * (1 + np.tanh((middle - v_por) / width)) < vcore / 2:
            low = middle
        else:
            high = middle
    return middle


def test_model_supply_monitor(tmp_path):
    # enables tied high. VCORE rests at 0.78 V, below the reset's trip, then rises to 1.2 V;
    # VIN dips to 1.2 V and returns, and EN_BIAS falls at the end with VIN present
    _, values = run_model_tran(tmp_path, "supply monitor", [
        "vin vin 0 pwl(0 1.65 10u 1.65 14u 1.2 18u 1.65)",
        "vcore vcore 0 pwl(0 0 1u 0.78 6u 0.78 6.5u 1.2)",
        "vref vref 0 0.5",
        "ven en 0 pwl(0 1.2 20u 1.2 20.001u 0)"], "22u", [
        "meas tran vout_low find v(vout) at=5.9u",
        "meas tran por_low find v(por_n) at=5.9u",
        "meas tran vcore_por find v(vcore) when v(por_n)=0.6 rise=1",
        "meas tran vout_high find v(vout) at=9.9u",
        "meas tran vin_fall find v(vin) when v(vin_ok)=0.6 fall=1",
        "meas tran vin_rise find v(vin) when v(vin_ok)=0.6 rise=2",
        "meas tran ok_high find v(vin_ok) at=19.9u",
        "meas tran ok_off find v(vin_ok) at=21.9u",
        "meas tran por_high find v(por_n) at=21.9u"])

    # the reset holds the enables off below its trip, where the shifters' old 0.7 V gave none
    assert values["vout_low"] < 0.05
    assert values["por_low"] < 0.02
    assert values["vcore_por"] == pytest.approx(crossing_of_por(), abs=2e-3)
    assert values["vout_high"] == pytest.approx(1.2, abs=0.02)

    # VIN_OK at the middle of the comparator's trips both ways, and only with the bias on
    assert values["vin_fall"] == pytest.approx(1.404, abs=2e-3)
    assert values["vin_rise"] == pytest.approx(1.404, abs=2e-3)
    assert values["ok_high"] == pytest.approx(1.2, abs=1e-3)
    assert values["ok_off"] < 1e-3
    assert values["por_high"] == pytest.approx(1.2, abs=1e-3)


def test_crossing_of_por_known_answer():
    assert crossing_of_por() == pytest.approx(0.862, abs=1e-3)
    assert crossing_of_por(v_por=0.7) < 0.75


# the bench's log reader


def test_log_without_a_value_fails():
    with pytest.raises(model.SimulationError, match="printed no ron_drop"):
        model.read_values("ron_load = 5e-3\n", ["ron_load", "ron_drop"])


def test_log_with_a_garbled_value_fails():
    with pytest.raises(model.SimulationError, match="holds no number"):
        model.read_values("ron_load = 5e-3x\nron_drop = 0.02\n", ["ron_load", "ron_drop"])


# the sink current that the model takes


def test_sink_current_known_answers():
    assert model.sink_current(138e-6) == 138e-6
    assert model.sink_current(-5.3e-23) == 0.0


def test_sourcing_sink_fails():
    with pytest.raises(FitError, match="sources"):
        model.sink_current(-2e-6)
