import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "model"))
import fit  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import run  # noqa: E402

PARAMETERS = CASES / "model_parameters.txt"
STEP_PS = 20


# MODEL RUNS

@pytest.fixture(scope="session")
def binary(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model_build"))


@pytest.fixture(scope="session")
def case():
    return model.read_parameters(PARAMETERS)


def simulate(binary, folder, stimulus, stop_ns, parameters=PARAMETERS, trace_ns=1, cload_pf=100):
    """Runs the model on a stimulus given as {input: [(time_ns, value), ...]}."""
    points = [(time, name, value) for name, pairs in stimulus.items() for time, value in pairs]
    model.write_stimulus(folder / "stimulus.txt", points)
    return model.run(binary, parameters, folder / "stimulus.txt", folder / "trace.txt", cload_pf, stop_ns,
                     step_ps=STEP_PS, trace_ns=trace_ns)


def quiet(**changes):
    """Inputs at rest: 1.8 V in, 1.2 V reference, bias present, no load, force inputs low."""
    stimulus = {"vin": [(0, 1.8)], "vref": [(0, 1.2)], "ibias": [(0, 1)], "force_2st": [(0, 0)], "force_fvf": [(0, 0)],
                "load_ma": [(0, 0)]}
    stimulus.update(changes)
    return stimulus


def at(trace, key, time_us):
    return float(np.interp(time_us * 1e-6, trace["time"], trace[key]))


def mean(trace, key, start_us, stop_us):
    inside = (trace["time"] >= start_us * 1e-6) & (trace["time"] <= stop_us * 1e-6)
    return float(trace[key][inside].mean())


def mode_changes(trace):
    """(time, new level) at every change of MODE."""
    mode = trace["mode"]
    return [(float(trace["time"][index]), int(mode[index])) for index in np.nonzero(np.diff(mode))[0] + 1]


# THE CASE'S EQUATIONS, WRITTEN OUT AGAIN

def thermal(case):
    return fit.thermal_voltage(case["temperature_c"])


def device(case, name):
    return (case[f"{name}_ispec_ma"] * 1e-3, case[f"{name}_vth_v"], case[f"{name}_slope"], case[f"{name}_theta_per_v"])


def control_current(case, mode, vout, vref=1.2):
    suffix = "2st" if mode else "fvf"
    z = (vout - vref - case[f"ctrl_von_{suffix}_mv"] * 1e-3) / case[f"ctrl_slope_{suffix}"] / (2 * thermal(case))
    return case[f"ctrl_ispec_{suffix}_ua"] * 1e-6 * math.log1p(math.exp(z)) ** 2


def own_load(case, mode, vout):
    return case["bleed_ua"] * 1e-6 + control_current(case, mode, vout)


def pass_current(case, x, vout, vin=1.8, two_stage=True):
    """M_SUB plus M_MAIN at a settled mg, from the stage 2 balance."""
    sub = float(fit.channel(vin - x, vin - vout, *device(case, "sub"), thermal(case)))
    diode = case["keeper_na"] * 1e-9
    if two_stage:
        diode += case["stage2_gain"] * sub - case["stage2_offset_ua"] * 1e-6
    vsg = fit.gate_for_current(max(diode, 1e-12) * case["main_ratio"], *device(case, "main"), None, thermal(case))
    return sub + float(fit.channel(vsg, vin - vout, *device(case, "main"), thermal(case)))


def settled_output(case, load, two_stage):
    """Output of the settled loop: x where the pass current meets the load, and VOUT where the control
    current meets the fold difference at that x."""
    suffix = "2st" if two_stage else "fvf"
    offset, x_zero, reg = (case[f"offset_{suffix}_mv"] * 1e-3, case[f"x_zero_{suffix}_v"],
                           case[f"reg_x_{suffix}_mv_per_v"] * 1e-3)
    low, high = 0.0, 1.8
    for _ in range(60):
        x = 0.5 * (low + high)
        vout = 1.2 + offset + reg * (x - x_zero)
        if pass_current(case, x, vout, two_stage=two_stage) > load + own_load(case, two_stage, vout):
            low = x
        else:
            high = x
    return 1.2 + offset + reg * (x - x_zero)


# DC LEVELS AND QUIESCENT CURRENT
# FVF mode at zero load to 10 us, then two-stage mode held at 0, 5, 10 and 20 mA for 10 us each.

@pytest.fixture(scope="module")
def levels(binary, tmp_path_factory):
    load = [(0, 0), (10000, 0), (20000, 0), (20100, 5), (30000, 5), (30100, 10), (40000, 10), (40100, 20), (50000, 20)]
    stimulus = quiet(force_2st=[(0, 0), (10000, 1)], load_ma=load)
    return simulate(binary, tmp_path_factory.mktemp("levels"), stimulus, 50000)


def test_dc_level_at_zero_load(levels, case):
    assert mean(levels, "vout", 9, 10) == pytest.approx(settled_output(case, 0, False), abs=50e-6)
    assert mean(levels, "vout", 19, 20) == pytest.approx(settled_output(case, 0, True), abs=50e-6)
    assert settled_output(case, 0, False) == pytest.approx(1.2 + case["offset_fvf_mv"] * 1e-3, abs=1e-3)


def test_dc_level_against_load(levels, case):
    zero = mean(levels, "vout", 19, 20)
    for load_ma, stop_us in ((5, 30), (10, 40), (20, 50)):
        expected = settled_output(case, load_ma * 1e-3, True) - settled_output(case, 0, True)
        assert expected < -0.5e-3
        change = mean(levels, "vout", stop_us - 1, stop_us) - zero
        assert change == pytest.approx(expected, abs=0.15e-3), f"{load_ma} mA"


def test_quiescent_current_in_each_mode(levels, case):
    assert levels["mode"][levels["time"] < 9.9e-6].max() == 0
    assert levels["mode"][(levels["time"] > 10.1e-6)].min() == 1
    assert mean(levels, "iin", 9, 10) == pytest.approx(case["iq_fvf_ua"] * 1e-6, abs=0.3e-6)
    assert mean(levels, "iin", 19, 20) == pytest.approx(case["iq_2st_ua"] * 1e-6, abs=0.3e-6)
    assert mean(levels, "iin", 49, 50) - 20e-3 == pytest.approx(case["ground_20ma_ua"] * 1e-6, rel=0.01)


# MODE CHANGE ON A SLOW RAMP
# 0 to 1 mA over 20 us and 1 to 20 mA over 10 us, held, then back the same way.

def test_mode_change_and_hysteresis(binary, tmp_path, case):
    load = [(0, 0), (2000, 0), (22000, 1), (32000, 20), (40000, 20), (50000, 1), (70000, 0), (75000, 0)]
    trace = simulate(binary, tmp_path, quiet(load_ma=load), 75000, trace_ns=2)
    changes = mode_changes(trace)
    assert [level for _, level in changes] == [1, 0]
    (rise, _), (fall, _) = changes

    def load_at(time):
        return float(np.interp(time * 1e9, *zip(*load))) * 1e-3

    expected_rise = case["trip_up_ma"] * 1e-3 - own_load(case, 0, at(trace, "vout", rise * 1e6 - 0.1))
    expected_fall = case["trip_dn_ma"] * 1e-3 - own_load(case, 1, at(trace, "vout", fall * 1e6 - 0.1))
    assert load_at(rise) == pytest.approx(expected_rise, abs=8e-6)
    assert load_at(fall) == pytest.approx(expected_fall, abs=8e-6)
    assert 2e-6 < rise < 22e-6 and 50e-6 < fall < 70e-6


# FORCE INPUTS

def test_force_inputs(binary, tmp_path, case):
    stimulus = quiet(force_2st=[(0, 0), (2000, 1), (6000, 0)], force_fvf=[(0, 0), (4000, 1), (12000, 0)],
                     load_ma=[(0, 0), (8000, 0), (9000, 5)])
    trace = simulate(binary, tmp_path, stimulus, 14000, trace_ns=0.1)
    changes = mode_changes(trace)
    assert [level for _, level in changes] == [1, 0, 1]
    up, down = case["cmp_delay_up_ns"] * 1e-9, case["cmp_delay_dn_ns"] * 1e-9
    for (time, _), expected in zip(changes, (2e-6 + up, 6e-6 + down, 12e-6 + up)):
        assert time == pytest.approx(expected, abs=0.15e-9)


# IBIAS MISSING AND START-UP

def test_output_with_ibias_missing(binary, tmp_path, case):
    stimulus = quiet(ibias=[(0, 1), (5000, 0), (20000, 1)], force_2st=[(0, 0), (12000, 1), (19000, 0)],
                     load_ma=[(0, 0), (12000, 0), (12100, 20), (18000, 20), (18100, 1)])
    trace = simulate(binary, tmp_path, stimulus, 45000, trace_ns=2)

    # At zero load C_L empties at the bleed's current: 1.199 V x 100 pF / 25 uA is 4.8 us.
    empty = [time for time, vout in zip(trace["time"], trace["vout"]) if time > 5e-6 and vout <= 0]
    expected = 5e-6 + (1.2 + case["offset_fvf_mv"] * 1e-3) * 100e-12 / (case["bleed_ua"] * 1e-6)
    assert empty[0] == pytest.approx(expected, abs=0.05e-6)

    missing = (trace["time"] > 5e-6) & (trace["time"] < 20e-6)
    assert trace["mode"][missing].max() == 0
    assert trace["iin"][(trace["time"] > 10e-6) & (trace["time"] < 20e-6)].max() == 0
    assert trace["vout"][(trace["time"] > 10e-6) & (trace["time"] < 20e-6)].max() == 0
    assert mean(trace, "vout", 44, 45) == pytest.approx(1.2 + case["offset_fvf_mv"] * 1e-3, abs=5e-3)


# DROPOUT

def test_dropout(binary, tmp_path, case):
    trace = simulate(binary, tmp_path, quiet(vin=[(0, 1.8), (2000, 1.8), (4000, 1.3)], load_ma=[(0, 0), (1000, 20)]),
                     20000)
    vout = mean(trace, "vout", 19, 20)
    low, high = 0.0, 1.3
    for _ in range(60):
        middle = 0.5 * (low + high)
        if pass_current(case, 0.0, middle, vin=1.3) > 20e-3 + own_load(case, 1, middle):
            low = middle
        else:
            high = middle
    assert vout < 1.2
    assert vout == pytest.approx(low, abs=3e-3)


# PARAMETER AND STIMULUS FILES

def changed(tmp_path, old, new):
    text = PARAMETERS.read_text()
    assert old in text
    path = tmp_path / "parameters.txt"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("kick_ns = 60", "kick_ns = 6o", "is not a number"),
    ("kick_ns = 60", "kick_ns = 1.2.3", "is not a number"),
    ("kick_ns = 60", "kick_ns = nan", "is not a number"),
    ("kick_ns = 60", "kick_ns = 1e999", "is not finite"),
    ("kick_ns = 60\n", "", "has no kick_ns"),
    ("kick_ns = 60", "kick_ns 60", "is not 'name = value'"),
    ("kick_ns = 60", "kick_ns = 60\nkick_ps = 60", "does not use"),
    ("kick_ns = 60", "kick_ns = 60\nkick_ns = 60", "given twice"),
])
def test_parameter_file_faults_stop_the_run(binary, tmp_path, old, new, message):
    with pytest.raises(model.ModelError, match=message):
        simulate(binary, tmp_path, quiet(), 100, parameters=changed(tmp_path, old, new))


def test_missing_parameter_file_stops_the_run(binary, tmp_path):
    with pytest.raises(model.ModelError, match="can't be opened"):
        simulate(binary, tmp_path, quiet(), 100, parameters=tmp_path / "absent.txt")


def test_stimulus_faults_stop_the_run(binary, tmp_path):
    stimulus = quiet()
    del stimulus["force_fvf"]
    with pytest.raises(model.ModelError, match="no point at 0 ns for force_fvf"):
        simulate(binary, tmp_path, stimulus, 100)
    with pytest.raises(model.ModelError, match="must be 0 or 1"):
        simulate(binary, tmp_path, quiet(ibias=[(0, 0.5)]), 100)


def test_bench_writes_exactly_the_model_parameters(case):
    assert sorted(run.PARAMETERS) == sorted(case)


def test_parameter_files_in_python(tmp_path):
    parameters = {"alpha_v": 1.5, "beta_ua": -2e-3}
    model.write_parameters(tmp_path / "good.txt", parameters)
    assert model.read_parameters(tmp_path / "good.txt") == parameters
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "bad.txt", {"alpha_v": math.inf})
    for text in ("alpha_v = 1.5\nalpha_v = 2\n", "alpha_v = 1,5\n", "alpha_v = inf\n", "alpha_v 1.5\n"):
        (tmp_path / "bad.txt").write_text(text)
        with pytest.raises(model.ModelError):
            model.read_parameters(tmp_path / "bad.txt")
    with pytest.raises(model.ModelError):
        model.read_parameters(tmp_path / "absent.txt")


def test_trace_reader(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("time_ns vout_v iin_ma mode\n0 1.2 0.079 0\n1 1.1 0.5 1\n")
    trace = model.read_trace(path)
    assert trace["time"][1] == 1e-9 and trace["iin"][0] == pytest.approx(79e-6) and trace["mode"][1] == 1
    for text in ("time_ns vout_v iin_ma mode\n0 1.2 0.079 0\n1 x 0.5 1\n", "0 1.2 0.079 0\n1 1.1 0.5 1\n",
                 "time_ns vout_v iin_ma mode\n0 1.2 0.079\n1 1.1 0.5\n"):
        path.write_text(text)
        with pytest.raises(model.ModelError):
            model.read_trace(path)
    with pytest.raises(model.ModelError):
        model.read_trace(tmp_path / "absent.txt")


# BENCH MEASUREMENTS

def test_channel_fit_recovers_a_known_device():
    thermal_voltage = fit.thermal_voltage(27)
    known = (0.12e-3, 0.57, 1.37, 0.2)
    vsg = np.tile(np.linspace(0.3, 1.8, 76), 2)
    vsd = np.repeat([0.6, 0.1], 76)
    current = fit.channel(vsg, vsd, *known, thermal_voltage)
    keep = current > 1e-6
    ispec, vth, slope, theta, error = fit.fit_channel(vsg[keep], vsd[keep], current[keep], thermal_voltage)
    assert error < 0.02
    assert vth == pytest.approx(0.57, abs=0.02) and slope == pytest.approx(1.37, abs=0.05)
    for gate in (0.7, 1.0, 1.5):
        assert float(fit.channel(gate, 0.6, ispec, vth, slope, theta, thermal_voltage)) == pytest.approx(
            float(fit.channel(gate, 0.6, *known, thermal_voltage)), rel=0.02)


def test_channel_fit_refuses_bad_input():
    with pytest.raises(fit.FitError):
        fit.fit_channel([1, 2, 3], [0.6] * 3, [1e-3, 2e-3, 3e-3], 0.0259)
    with pytest.raises(fit.FitError):
        fit.fit_channel(np.linspace(0.5, 1, 6), [0.6] * 6, [1e-3, 2e-3, -3e-3, 4e-3, 5e-3, 6e-3], 0.0259)
    with pytest.raises(fit.FitError):
        fit.fit_channel(np.linspace(0.5, 1, 6), [0.6] * 6, [1e-3, 2e-3, math.nan, 4e-3, 5e-3, 6e-3], 0.0259)


def test_gate_for_current():
    known = (0.5e-3, 0.58, 1.38, 0.0)
    gate = fit.gate_for_current(5e-3, *known, 0.6, 0.0259)
    assert float(fit.channel(gate, 0.6, *known, 0.0259)) == pytest.approx(5e-3, rel=1e-6)
    diode = fit.gate_for_current(1e-6, *known, None, 0.0259)
    assert float(fit.channel(diode, diode, *known, 0.0259)) == pytest.approx(1e-6, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.gate_for_current(10.0, *known, 0.6, 0.0259)


def test_line_and_crossings():
    assert fit.line([0, 1, 2], [1, 3, 5]) == pytest.approx((2, 1))
    with pytest.raises(fit.FitError):
        fit.line([1], [2])
    assert fit.first_crossing([0, 1, 2], [0, 2, 4], 3) == pytest.approx(1.5)
    assert fit.first_crossing([0, 1, 2], [4, 2, 0], 3) == pytest.approx(0.5)
    with pytest.raises(fit.FitError):
        fit.first_crossing([0, 1, 2], [0, 1, 2], 5)
    t = np.linspace(0, 10, 101)
    y = np.where(t < 5, 0.0, 1.0) - np.where(t < 8, 0.0, 1.0)
    assert fit.first_rise(t, y, 0.5, 1) == pytest.approx(4.95)
    assert fit.first_rise(t, -y, -0.5, 6) == pytest.approx(7.95)
    with pytest.raises(fit.FitError):
        fit.first_rise(t, y, 0.5, 6)
    assert fit.ramp_level(3, 2, 22, 0.5, 6) == pytest.approx(0.775)
    assert fit.ramp_level(3, 2, 22, 6, 0.5) == pytest.approx(5.725)
    with pytest.raises(fit.FitError):
        fit.ramp_level(1, 2, 22, 0.5, 6)


def test_decay_and_kick():
    t = np.linspace(0, 400e-9, 2001)
    assert fit.decay(t, 12e-6 * np.exp(-t / 50e-9)) == pytest.approx((12e-6, 50e-9), rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.decay(t, 12e-6 * np.exp(t / 50e-9))
    with pytest.raises(fit.FitError):
        fit.decay(t, -np.ones_like(t))

    # x's current steps from -6 to a spike, then decays by 12 uA over 50 ns onto -15 uA
    start = 20e-9
    after = t - start
    charge = np.where(after < 0, -6e-6, -15e-6 + 12e-6 * np.exp(-np.maximum(after, 0) / 50e-9))
    charge[(after >= 0) & (after < 2e-9)] = -40e-6
    amplitude, time_constant = fit.kick(t, charge, start)
    assert amplitude == pytest.approx(12e-6, rel=0.02) and time_constant == pytest.approx(50e-9, rel=0.05)
    with pytest.raises(fit.FitError):
        fit.kick(t, charge, 200e-9)


def test_settle_integral():
    assert fit.settle_integral(2e-6, lambda v: 0.0, 0.2, 0.7) == pytest.approx(0.25e6)
    conductance, drive, stop = 1e-6, 2e-6, 1.0
    expected = -math.log(1 - conductance * stop / drive) / conductance
    assert fit.settle_integral(drive, lambda v: conductance * v, 0.0, stop) == pytest.approx(expected, rel=1e-4)
    with pytest.raises(fit.FitError):
        fit.settle_integral(2e-6, lambda v: 3e-6 * v, 0.0, 1.0)
    with pytest.raises(fit.FitError):
        fit.settle_integral(2e-6, lambda v: 0.0, 0.7, 0.2)


def test_undershoot_on_a_known_waveform():
    t = np.linspace(0, 4e-6, 4001)
    vout = 1.2 - 0.2 * np.clip(1 - np.abs(t - 2.5e-6) / 0.2e-6, 0, None)
    assert measure.undershoot(t, vout, 2e-6) == pytest.approx(0.2, abs=1e-6)
    assert measure.undershoot(t, 1.2 + (vout - 1.2) * 0.5, 2e-6) == pytest.approx(0.1, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.undershoot(t, vout, 0.5e-6)


def test_ports_and_instances(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt ldo_pass VIN GND VOUT\n+ VMAIN x mg isns\nm1 a b c d sg13_hv_pmos\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    settings = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                "SIGNOFF_VDD": "1.8"}
    decks = run.Decks(settings)
    assert decks.ports["ldo_pass"] == ["VIN", "GND", "VOUT", "VMAIN", "x", "mg", "isns"]
    line = decks.instance("xpass", "ldo_pass", isns="i", mg="g", x="x", VMAIN="o", VOUT="o", GND="0", VIN="in")
    assert line == "xpass in 0 o o x g i ldo_pass"
    with pytest.raises(run.BenchError):
        decks.instance("xpass", "ldo_pass", VIN="in", GND="0", VOUT="o", VMAIN="o", x="x", mg="g")
    with pytest.raises(run.BenchError):
        decks.instance("xbias", "ldo_bias", VIN="in")
