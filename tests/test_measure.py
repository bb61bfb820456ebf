import math
import subprocess
import sys

import numpy as np

from helpers import CASES, ROOT, fails, ideal_probe_files, measure, near, run_measure, run_ngspice, three_pole, two_pole_margin, write_raw


# READING RAW FILES

def test_raw_round_trip(folder):
    write_raw(folder / "a.raw", "AC Analysis", {"frequency": np.array([1.0, 10.0]) + 0j, "v(out)": np.array([1 + 2j, 3 - 4j])})
    plot = measure.read_raw(folder / "a.raw")
    assert list(plot) == ["frequency", "v(out)"] and plot["v(out)"][1] == 3 - 4j


def test_raw_missing_fails(folder):
    fails(measure.read_raw, folder / "absent.raw")


def test_raw_truncated_fails():
    fails(measure.read_raw, CASES / "truncated.raw")


def test_raw_garbled_number_fails():
    fails(measure.read_raw, CASES / "garbled_number.raw")


def test_raw_without_flags_fails():
    fails(measure.read_raw, CASES / "no_flags.raw")


# WAVEFORM HELPERS

def test_crossings_by_direction():
    t = np.array([0, 1, 2, 3, 4.0])
    y = np.array([0, 2, 0, 2, 0.0])
    assert measure.crossings(t, y, 1, 1) == [0.5, 2.5]
    assert measure.crossings(t, y, 1, -1) == [1.5, 3.5]


def test_average_on_uneven_steps():
    t = np.sort(np.concatenate(([0.0, 10e-6], np.random.default_rng(1).uniform(0, 10e-6, 4000))))
    y = 40e-6 + 10e-6 * np.sin(2 * np.pi * t / 2e-6)
    near(measure.average(t, y, 2e-6, 8e-6), 40e-6, 0.01e-6, "average")


def test_source_edges():
    t = np.array([0, 1, 2, 3, 4, 5.0])
    y = np.array([0, 0, 1, 2, 0, 0.0])
    assert measure.first_change(t, y) == 1 and measure.last_change(t, y) == 4


# TRANSIENT FIGURES

def dip_waveform(first, second):
    """1.2 V, an edge at 10 us, a dip of first volts at 11 us and of second volts at 14 us."""
    t = np.linspace(0, 20e-6, 2001)
    v = 1.2 - first * np.exp(-((t - 11e-6) / 0.3e-6) ** 2) - second * np.exp(-((t - 14e-6) / 0.3e-6) ** 2)
    return t, v


def test_undershoot_deeper_first():
    near(measure.undershoot(*dip_waveform(0.15, 0.08), 10e-6), 0.15, 1e-4, "undershoot")


def test_undershoot_deeper_second():
    near(measure.undershoot(*dip_waveform(0.08, 0.15), 10e-6), 0.15, 1e-4, "undershoot")


def test_undershoot_ignores_rise():
    t, v = dip_waveform(-0.1, 0.05)
    near(measure.undershoot(t, v, 10e-6), 0.05, 1e-4, "undershoot")


def test_overshoot_both_orders():
    for first, second in ((0.12, 0.05), (0.05, 0.12)):
        t, v = dip_waveform(-first, -second)
        near(measure.overshoot(t, v, 10e-6), 0.12, 1e-4, "overshoot")


def settling_waveform(late):
    """Final 1.2 V; +50 mV at 11 us falling through +12 mV at 13.8 us; late adds a -20 mV dip at 17 us."""
    t = np.array([0, 10, 11, 13, 15, 16.5, 17, 17.5, 30]) * 1e-6
    v = 1.2 + np.array([0, 0, 50, 20, 0, 0, -20 * late, 0, 0]) * 1e-3
    return t, v


def test_settling_time_last_exit():
    near(measure.settling_time(*settling_waveform(False), 10e-6), 3.8e-6, 1e-9, "settling time")


def test_settling_time_late_excursion():
    near(measure.settling_time(*settling_waveform(True), 10e-6), 17.2e-6 - 10e-6, 1e-9, "settling time")


def test_settling_time_never_leaves():
    t = np.linspace(0, 30e-6, 301)
    assert measure.settling_time(t, 1.2 + 0.005 * np.sin(t * 1e6), 10e-6) == 0


def test_settling_unsettled_fails():
    t = np.linspace(0, 30e-6, 3001)
    fails(measure.settling_time, t, 1.2 + 0.05 * np.sin(2 * np.pi * t / 0.5e-6), 10e-6)


def mode_waveform(glitch, high=1.2):
    """MODE high from 50 to 150 us at the given level, with VOUT at 1.2 V and VIN at 1.8 V."""
    t = np.linspace(0, 200e-6, 20001)
    mode = np.where((t > 50e-6) & (t < 150e-6), high, 0.0) + 0.02 * np.sin(t * 3e7)
    if glitch:
        mode[(t > 100e-6) & (t < 100.2e-6)] = 0.4
    return t, mode, np.full_like(t, 1.2)


def test_transitions_up_and_down():
    for high in (1.2, 1.8):
        found = measure.transitions(*mode_waveform(False, high))
        assert len(found) == 2, found
        near(found[0], 50e-6, 0.02e-6, "rise")
        near(found[1], 150e-6, 0.02e-6, "fall")


def test_transitions_count_a_glitch():
    assert len(measure.transitions(*mode_waveform(True))) == 4


def test_transitions_against_vout():
    # 0.8 V is past half of VOUT but short of half of VIN
    t, mode, vout = mode_waveform(False, 0.8)
    assert len(measure.transitions(t, mode, vout)) == 2
    assert not measure.transitions(t, mode, np.full_like(t, 1.8))


def test_mode_levels():
    assert measure.mode_level(1.18, 1.2) == 1 and measure.mode_level(1.8, 1.2) == 1
    assert measure.mode_level(0.01, 1.2) == 0 and measure.mode_level(0.6, 1.2) is None
    assert measure.mode_level(1.2, 1.8) is None


# DC FIGURES

def hysteresis_sweeps(top=22e-3, high=1.2, rising=0.25e-3):
    """Trips at 0.25 mA (or the given current) rising and 0.12 mA falling, MODE high at the given level."""
    load = np.linspace(0, top, 441)
    vout = 1.2 - 0.2 * load
    up_mode = np.where(load > rising, high, 0.0)
    down_mode = np.where(load > 0.12e-3, high, 0.0)
    return load, vout, up_mode, down_mode


def test_trip_currents():
    for high in (1.2, 1.8):
        load, vout, up_mode, down_mode = hysteresis_sweeps(high=high)
        near(measure.trip_current(load, up_mode, vout, True), 0.25e-3, 50e-6, "rising trip")
        near(measure.trip_current(load[::-1], down_mode[::-1], vout[::-1], False), 0.12e-3, 50e-6, "falling trip")
        fails(measure.trip_current, load, np.zeros_like(load), vout, True)


def test_trip_current_takes_rising_edge():
    load, vout, up_mode, _ = hysteresis_sweeps()
    up_mode[:3] = 1.2
    near(measure.trip_current(load, up_mode, vout, True), 0.25e-3, 50e-6, "rising trip")


def dc_sweeps(folder, fvf_slope=2.0, fvf_top=0.6e-3, two_bottom=0.1e-3, two_top=22e-3):
    """FVF mode held from zero load and two-stage mode held from the top, as benches/dc.sp writes them."""
    light = np.linspace(0, fvf_top, 31)
    heavy = np.linspace(two_top, two_bottom, 147)
    write_raw(folder / "dc_fvf.raw", "DC", {"i-sweep": light, "v(vout)": 1.203 - fvf_slope * light, "i(vload)": light,
                                            "v(xldo.x)": 0.5 + 0 * light, "v(xldo.xfvf.fold)": 0.2 + 0 * light})
    write_raw(folder / "dc_2st.raw", "DC", {"i-sweep": heavy, "v(vout)": 1.2 - 0.2 * heavy, "i(vload)": heavy,
                                            "v(xldo.x)": 0.5 + 0 * heavy, "v(xldo.xfvf.fold)": 0.2 - 2 * heavy})


def test_dc_bench(folder):
    dc_sweeps(folder)
    code, figures, error = run_measure("dc", folder)
    assert code == 0, error
    near(figures["vout_min_v"][0], 1.2 - 0.2 * 20e-3, 1e-6, "lowest VOUT, two-stage sweep at 20 mA")
    near(figures["vout_max_v"][0], 1.203, 1e-6, "highest VOUT, FVF sweep at zero load")
    near(figures["load_reg_mv_per_ma"][0], (1.203 - 1.196) * 1e3 / 20, 1e-4, "load regulation")
    near(figures["x_headroom_v"][0], 0.5 - 0.2 + 2 * 20e-3, 1e-6, "headroom")


def test_dc_bench_lowest_in_fvf_sweep(folder):
    dc_sweeps(folder, fvf_slope=25.0)
    code, figures, error = run_measure("dc", folder)
    assert code == 0, error
    near(figures["vout_min_v"][0], 1.203 - 25.0 * 0.6e-3, 1e-6, "lowest VOUT, FVF sweep at 0.6 mA")
    near(figures["vout_max_v"][0], 1.203, 1e-6, "highest VOUT")


def test_dc_bench_missing_sweep_fails(folder):
    dc_sweeps(folder)
    (folder / "dc_2st.raw").unlink()
    code, figures, _ = run_measure("dc", folder)
    assert code != 0 and not figures.get("vout_min_v")


def test_dc_bench_gap_between_sweeps_fails(folder):
    dc_sweeps(folder, fvf_top=0.05e-3)
    code, figures, _ = run_measure("dc", folder)
    assert code != 0 and not figures.get("vout_min_v")


def test_dc_bench_short_two_stage_sweep_fails(folder):
    dc_sweeps(folder, two_top=15e-3)
    code, figures, _ = run_measure("dc", folder)
    assert code != 0 and not figures.get("vout_min_v")


# SMALL-SIGNAL FIGURES

def test_margin_two_pole_exact():
    freq = np.logspace(1, 9, 161)
    gain = 1000 / ((1 + 2j * np.pi * freq / 1e4) * (1 + 2j * np.pi * freq / 1e7))
    near(measure.phase_margin(freq, gain), two_pole_margin(1000, 1e4, 1e7), 0.5, "margin")


def test_margin_unstable_is_negative():
    freq = np.logspace(1, 9, 161)
    omega = 1e5 * math.sqrt(100 ** (2 / 3) - 1)
    near(measure.phase_margin(freq, three_pole(freq, 100, 1e5)), 180 - 3 * math.degrees(math.atan(omega / 1e5)), 0.5, "margin")


def test_margin_positive_feedback_fails():
    freq = np.logspace(1, 9, 161)
    fails(measure.phase_margin, freq, -three_pole(freq, 100, 1e5))


def test_margin_no_crossing_fails():
    freq = np.logspace(1, 9, 161)
    fails(measure.phase_margin, freq, three_pole(freq, 0.5, 1e5))
    fails(measure.phase_margin, freq[:60], three_pole(freq[:60], 100, 1e5))


def right_half_plane_loop(zero):
    """T = 1000 (1 + s/z) / ((1 - s/1e3)^2 (1 + s/1e6)): two open-loop poles in the right half-plane.
    Returns T and whether the closed loop is stable."""
    def gain(s):
        return 1000 * (1 + s / zero) / ((1 - s / 1e3) ** 2 * (1 + s / 1e6))
    numerator = np.poly1d([1000 / zero, 1000])
    denominator = np.poly1d([1 / 1e6, 1]) * np.poly1d([1 / 1e3, -1]) ** 2
    return gain, bool(np.all((denominator + numerator).roots.real < 0))


def test_margin_right_half_plane_stable_fails():
    gain, stable = right_half_plane_loop(1e4)
    freq = np.logspace(0, 9, 181)
    assert stable
    fails(measure.phase_margin, freq, gain(2j * np.pi * freq))


def test_margin_right_half_plane_unstable_fails():
    gain, stable = right_half_plane_loop(1e9)
    freq = np.logspace(0, 9, 181)
    assert not stable
    fails(measure.phase_margin, freq, gain(2j * np.pi * freq))


def lifted_loop(lift):
    """Phase rises by lift degrees above its low-frequency value of -10 and then falls to -120 at the crossing."""
    freq = np.logspace(0, 8, 801)
    magnitude = np.interp(np.log10(freq), [0, 3, 8], [100, 100, 1e-3])
    phase = np.interp(np.log10(freq), [0, 1, 2, 4, 8], [-10, -10, lift - 10, -120, -120])
    return freq, magnitude * np.exp(1j * np.radians(phase))


def test_margin_phase_rise_below_limit():
    near(measure.phase_margin(*lifted_loop(80)), 60, 0.5, "margin")


def test_margin_phase_rise_above_limit_fails():
    fails(measure.phase_margin, *lifted_loop(100))


def test_loop_margin_names_the_point(folder):
    gain, _ = right_half_plane_loop(1e4)
    freq = np.logspace(0, 9, 181)
    ideal_probe_files(folder, "stab_5", freq, gain(2j * np.pi * freq))
    try:
        measure.loop_margin(folder, "stab_5")
    except measure.MeasureError as error:
        assert "stab_5" in str(error) and "misses a loop" in str(error), error
    else:
        raise AssertionError("no MeasureError raised")


def notched_loop(first, second):
    """A loop that falls through unity twice, with the given phases (degrees) at the two crossings."""
    freq = np.logspace(0, 8, 801)
    magnitude = np.interp(np.log10(freq), [0, 2, 3, 4, 6, 8], [100, 100, 0.5, 2, 0.5, 0.01])
    phase = np.interp(np.log10(freq), [0, 2, 2.5, 3, 5, 8], [0, 0, first, first, second, second])
    return freq, magnitude * np.exp(1j * np.radians(phase))


def test_margin_lowest_of_two_crossings():
    near(measure.phase_margin(*notched_loop(-150, -120)), 30, 0.5, "margin")
    near(measure.phase_margin(*notched_loop(-120, -150)), 30, 0.5, "margin")


def test_tian_ideal_two_pole(folder):
    run_ngspice(CASES / "tian_two_pole.sp", folder)
    near(measure.loop_margin(folder, "loop"), two_pole_margin(1000, 1e4, 1e7), 0.5, "margin")


def test_tian_loaded_sense_node(folder):
    deck = (CASES / "tian_two_pole.sp").read_text().replace("rin=1e15", "rin=1k")
    (folder / "loaded.sp").write_text(deck)
    run_ngspice(folder / "loaded.sp", folder)
    near(measure.loop_margin(folder, "loop"), two_pole_margin(500, 1e4, 2e7), 0.5, "margin")


def test_tian_missing_run_fails(folder):
    freq = np.logspace(1, 9, 161)
    ideal_probe_files(folder, "loop", freq, three_pole(freq, 100, 1e6))
    (folder / "loop_i.raw").unlink()
    fails(measure.loop_margin, folder, "loop")


def test_psr_bench(folder):
    freq = np.logspace(3, 8, 101)
    ripple = 0.1 * (1 + 1j * freq / 1e6)
    write_raw(folder / "psr.raw", "AC Analysis", {"frequency": freq + 0j, "v(vin)": 1 + 0 * ripple, "v(vout)": ripple})
    write_raw(folder / "psr_op.raw", "Operating Point", {"i(vload)": 10e-3})
    code, figures, error = run_measure("psr", folder)
    assert code == 0, error
    near(figures["psr_100k_db"][0], -20 * math.log10(abs(0.1 * (1 + 0.1j))), 0.01, "rejection")


def test_psr_off_target_load_prints_nothing(folder):
    freq = np.logspace(3, 8, 101)
    write_raw(folder / "psr.raw", "AC Analysis", {"frequency": freq + 0j, "v(vin)": freq * 0 + 1 + 0j, "v(vout)": freq * 0 + 0.1 + 0j})
    write_raw(folder / "psr_op.raw", "Operating Point", {"i(vload)": 5e-3})
    code, figures, _ = run_measure("psr", folder)
    assert code == 0 and "psr_100k_db" not in figures


# WHOLE BENCHES ON SYNTHETIC RECORDS

def stab_folder(folder, margins, wrong_mode=None, wrong_force=None, high=1.2):
    """Sweeps with trips at 0.25 and 0.12 mA and nineteen probe points whose loops have the given margins.
    MODE is high at the given level, VOUT is near 1.2 V and VIN is at 1.8 V."""
    load, vout, up_mode, down_mode = hysteresis_sweeps(2e-3, high)
    supply = np.full_like(load, 1.8)
    write_raw(folder / "stab_up.raw", "DC", {"i-sweep": load, "i(vload)": load, "v(mode)": up_mode, "v(vout)": vout, "v(vin)": supply})
    write_raw(folder / "stab_down.raw", "DC", {"i-sweep": load[::-1], "i(vload)": load[::-1], "v(mode)": down_mode[::-1],
                                               "v(vout)": vout[::-1], "v(vin)": supply})
    i_up = measure.trip_current(load, up_mode, vout, True)
    i_dn = measure.trip_current(load[::-1], down_mode[::-1], vout[::-1], False)
    targets = [0, 100e-6, 1e-3, 20e-3, 0.9 * i_dn, 0.9 * i_dn, 1.1 * i_up, 1.1 * i_up, 0] + list(np.geomspace(0.9 * i_dn, 20e-3, 10))
    forces = [(0, 1), (0, 1), (1, 0), (1, 0), (0, 1), (1, 0), (0, 1), (1, 0)] + [(1, 0)] * 11
    modes = [0, 0, 1, 1, 0, 1, 0, 1] + [1] * 11
    freq = np.logspace(1, 9, 161)
    for index, margin in enumerate(margins):
        # Poles at 100 rad/s and where the wanted margin puts them, crossing unity at 1 MHz
        crossing = 2 * np.pi * 1e6
        second = crossing / math.tan(math.radians(90 - margin))
        scale = math.hypot(1, crossing / 100) * math.hypot(1, crossing / second)
        gain = scale / ((1 + 2j * np.pi * freq / 100) * (1 + 2j * np.pi * freq / second))
        ideal_probe_files(folder, f"stab_{index}", freq, gain)
        mode = high * (modes[index] != (index == wrong_mode))
        write_raw(folder / f"stab_op_{index}.raw", "Operating Point",
                  {"i(vload)": targets[index] * 1.001, "v(mode)": mode, "v(vout)": 1.2, "v(vin)": 1.8,
                   "force_2st": forces[index][0], "force_fvf": forces[index][1] + (index == wrong_force)})


STAB_NAMES = ["pm_0ma_deg", "pm_100ua_deg", "pm_1ma_deg", "pm_20ma_deg", "pm_below_fvf_deg", "pm_below_2st_deg",
              "pm_above_fvf_deg", "pm_above_2st_deg", "pm_0ma_2st_deg"]


def test_stab_bench(folder):
    margins = [50 + index for index in range(9)] + [70, 65, 60, 55, 48, 60, 62, 64, 66, 68]
    stab_folder(folder, margins)
    code, figures, error = run_measure("stab", folder)
    assert code == 0, error
    near(figures["i_up_ma"][0], 0.25, 0.05, "rising trip")
    near(figures["i_dn_ma"][0], 0.12, 0.05, "falling trip")
    for name, margin in zip(STAB_NAMES, margins):
        near(figures[name][0], margin, 0.5, name)
    near(figures["pm_2st_min_deg"][0], 48, 0.5, "lowest two-stage margin")


def test_stab_bench_mode_at_vin_level(folder):
    margins = [50 + index for index in range(9)] + [60] * 10
    stab_folder(folder, margins, high=1.8)
    code, figures, error = run_measure("stab", folder)
    assert code == 0, error
    near(figures["i_up_ma"][0], 0.25, 0.05, "rising trip")
    for name, margin in zip(STAB_NAMES, margins):
        near(figures[name][0], margin, 0.5, name)


def test_stab_lowest_at_either_end(folder):
    for sweep, lowest in (([47] + [60] * 9, 47), ([60] * 9 + [47], 47)):
        stab_folder(folder, [60] * 9 + sweep)
        code, figures, error = run_measure("stab", folder)
        assert code == 0, error
        near(figures["pm_2st_min_deg"][0], lowest, 0.5, "lowest two-stage margin")


def test_stab_wrong_mode_prints_nothing(folder):
    stab_folder(folder, [60] * 19, wrong_mode=6)
    code, figures, error = run_measure("stab", folder)
    assert code == 0, error
    assert "pm_above_fvf_deg" not in figures and "pm_above_2st_deg" in figures


def test_stab_wrong_sweep_mode_drops_minimum(folder):
    stab_folder(folder, [60] * 19, wrong_mode=12)
    code, figures, error = run_measure("stab", folder)
    assert code == 0 and "pm_2st_min_deg" not in figures, error


def test_stab_wrong_force_fails(folder):
    stab_folder(folder, [60] * 19, wrong_force=2)
    code, _, _ = run_measure("stab", folder)
    assert code != 0


def test_stab_missing_point_fails(folder):
    stab_folder(folder, [60] * 19)
    (folder / "stab_18_v.raw").unlink()
    code, _, _ = run_measure("stab", folder)
    assert code != 0


def test_stab_replica_bench(folder):
    freq = np.logspace(1, 9, 161)
    for index in range(2):
        ideal_probe_files(folder, f"replica_{index}", freq, 1000 / ((1 + 2j * np.pi * freq / 1e4) * (1 + 2j * np.pi * freq / 1e7)))
        write_raw(folder / f"replica_op_{index}.raw", "Operating Point", {"v(mode)": 1.2 * index, "v(vout)": 1.2, "v(vin)": 1.8})
    code, figures, error = run_measure("stab_replica", folder)
    assert code == 0, error
    assert len(figures["pm_deg"]) == 2
    near(figures["pm_deg"][1], two_pole_margin(1000, 1e4, 1e7), 0.5, "margin")


def step_record(folder, name, falling=False, drop=None, trip=0.25e-3):
    """A 1 us load edge from 10 us between 0.3 uA and 20 mA; VOUT dips 120 mV (or rises 90 mV);
    MODE at VOUT level rises from 10.25 to 10.35 us, crossing half of VOUT at 10.3 us; M_MAIN reaches 1 mA
    at 10.35 us. The input draws the load, 14% of it again and 50 uA, with a ripple of whole periods over
    the last 1 us.
    The rising trip, in its own sweep, is at 0.25 mA unless given. drop leaves one vector out."""
    t = np.linspace(0, 30e-6, 30001)
    reference = np.clip((t - 10e-6) / 1e-6, 0, 1) * 2e-3
    bump = np.exp(-((t - 10.8e-6) / 0.2e-6) ** 2)
    vout = 1.2 + (0.09 * bump if falling else -0.12 * bump) - 0.004 * (t > 10e-6) * (not falling)
    if falling:
        reference = 2e-3 - reference
        vout = vout + 0.02 * np.exp(-(t - 11e-6) / 1e-6) * (t > 11e-6)
    mode = np.clip((t - 10.25e-6) / 0.1e-6, 0, 1) * 1.2
    main = -np.clip((t - 10.3e-6) / 0.1e-6, 0, 1) * 2e-3
    load = 10 * reference + 0.3e-6
    supply = -(1.14 * load + 50e-6 + 0.2e-3 * np.sin(2 * np.pi * t / 0.25e-6))
    vectors = {"time": t, "v(vout)": vout, "v(mode)": mode, "v(vin)": np.full_like(t, 1.8), "i(vload)": load,
               "i(vlref)": reference, "i(vmain)": main, "i(vin)": supply}
    vectors.pop(drop, None)
    write_raw(folder / f"{name}.raw", "Transient Analysis", vectors)
    load, vout, up_mode, _ = hysteresis_sweeps(0.5e-3, rising=trip)
    write_raw(folder / f"{name}_trip.raw", "DC", {"i-sweep": load, "i(vload)": load, "v(mode)": up_mode, "v(vout)": vout})


def test_step_up_bench(folder):
    step_record(folder, "step_up")
    code, figures, error = run_measure("step_up", folder)
    assert code == 0, error
    # the level before the edge takes in 10 ns of the 4 mV offset after 10 us
    near(figures["undershoot_mv"][0], 120 + 4 - 0.04, 0.01, "undershoot")
    near(figures["edge_ns"][0], 800, 0.1, "edge")
    near(figures["slope_ma_per_us"][0], 20, 0.01, "slope")
    near(figures["load_start_ua"][0], 0.3, 1e-4, "standing load")
    near(figures["trip_ma"][0], 0.25, 0.01, "rising trip")
    near(figures["load_trip_to_mode_ns"][0], 10300 - (10000 + (0.25e-3 - 0.3e-6) / 20e-3 * 1000), 1, "load trip to mode")
    near(figures["trip_to_main_ns"][0], 10350 - 10300, 0.5, "trip to main")
    near(figures["load_trip_to_main_ns"][0], 10350 - (10000 + (0.25e-3 - 0.3e-6) / 20e-3 * 1000), 1, "load trip to main")
    near(figures["ground_ma"][0], 0.14 * 20.0003 + 0.05, 1e-3, "ground current")


def test_step_up_without_input_current_fails(folder):
    step_record(folder, "step_up", drop="i(vin)")
    code, figures, _ = run_measure("step_up", folder)
    assert code != 0 and "ground_ma" not in figures


def test_step_up_trip_below_edge_start(folder):
    # 0.15 mA is below 1% of the step, so the load crosses it before the delivered edge's start
    step_record(folder, "step_up", trip=0.15e-3)
    code, figures, error = run_measure("step_up", folder)
    assert code == 0, error
    crossing = 10000 + (0.15e-3 - 0.3e-6) / 20e-3 * 1000
    near(figures["trip_ma"][0], 0.15, 0.01, "rising trip")
    near(figures["load_trip_to_mode_ns"][0], 10300 - crossing, 1, "load trip to mode")
    near(figures["trip_to_main_ns"][0], 10350 - 10300, 0.5, "trip to main")
    near(figures["load_trip_to_main_ns"][0], 10350 - crossing, 1, "load trip to main")


def test_step_up_without_trip_sweep_fails(folder):
    step_record(folder, "step_up")
    (folder / "step_up_trip.raw").unlink()
    code, figures, _ = run_measure("step_up", folder)
    assert code != 0 and "load_trip_to_mode_ns" not in figures


def test_step_up_fast_without_load_fails(folder):
    step_record(folder, "step_up_fast", drop="i(vload)")
    code, figures, _ = run_measure("step_up_fast", folder)
    assert code != 0 and not figures


def test_step_down_bench(folder):
    step_record(folder, "step_down", falling=True)
    code, figures, error = run_measure("step_down", folder)
    assert code == 0, error
    near(figures["overshoot_mv"][0], 90, 0.1, "overshoot")
    near(figures["edge_ns"][0], 800, 0.1, "edge")
    near(figures["slope_ma_per_us"][0], 20, 0.01, "slope")
    settle = 11e-6 + 1e-6 * math.log(20 / 12)
    near(figures["settle_us"][0], (settle - 10.01e-6) * 1e6, 0.01, "settling from the start of the delivered edge")


def test_step_missing_record_fails(folder):
    code, figures, _ = run_measure("step_up_fast", folder)
    assert code != 0 and not figures


# LOAD EDGES

def ramp(jumps=(), top=20e-3):
    """0 to top in 1 us from 1 us, less the jumps, each (time, size, duration) added on top of it."""
    t = np.linspace(0, 3e-6, 6001)
    load = np.clip((t - 1e-6) / 1e-6, 0, 1) * (top - sum(size for _, size, _ in jumps))
    for time, size, duration in jumps:
        load = load + size * np.clip((t - time) / duration, 0, 1)
    return t, load


EDGE_WINDOWS = ((0, 1e-6), (2.5e-6, 3e-6))


def test_load_edge_straight_ramp():
    start, rise, slope = measure.load_edge(*ramp(), *EDGE_WINDOWS)
    near(start, 1.01e-6, 1e-12, "start")
    near(rise, 800e-9, 1e-12, "edge")
    near(slope, 20e3, 1, "slope")


def test_load_edge_falling():
    t, load = ramp()
    start, rise, slope = measure.load_edge(t, 20e-3 - load, *EDGE_WINDOWS)
    near(start, 1.01e-6, 1e-12, "start")
    near(rise, 800e-9, 1e-12, "edge")
    near(slope, 20e3, 1, "slope")


def test_load_edge_catches_a_jump():
    # 0.75 mA in 9 ns at 1.5 us on a ramp of 19.25 mA/us
    _, rise, slope = measure.load_edge(*ramp([(1.5e-6, 0.75e-3, 9e-9)]), *EDGE_WINDOWS)
    near(rise, (17.25 - 2) / 19.25 * 1e-6, 1e-11, "edge")
    near(slope, 19.25e3 + 0.75e-3 / 9e-9, 10, "slope")


def test_load_edge_larger_jump_either_order():
    for jumps in ([(1.3e-6, 0.5e-3, 10e-9), (1.7e-6, 0.25e-3, 10e-9)], [(1.3e-6, 0.25e-3, 10e-9), (1.7e-6, 0.5e-3, 10e-9)]):
        _, _, slope = measure.load_edge(*ramp(jumps), *EDGE_WINDOWS)
        near(slope, 19.25e3 + 0.5e-3 / 10e-9, 10, "slope")


def test_load_edge_flat_fails():
    t, load = ramp()
    fails(measure.load_edge, t, np.full_like(t, 0.3e-6), *EDGE_WINDOWS)
    # a pulse that is back at its start level by the end
    fails(measure.load_edge, t, np.where(t < 2.2e-6, load, 0), *EDGE_WINDOWS)


def test_iq_bench(folder):
    t = np.linspace(0, 100e-6, 10001)
    write_raw(folder / "iq.raw", "Transient Analysis",
              {"time": t, "i(vin)": -45e-6 + 1e-6 * np.sin(t * 1e7)})
    code, figures, error = run_measure("iq", folder)
    assert code == 0, error
    near(figures["iq_ua"][0], 45, 0.05, "input current")


def handover_record(folder, high, drop=None, bumps=(0.05, 0)):
    """A 0 to 20 mA to 0 ramp, 100 us each way from 20 us, with MODE high at the given level from 45 to 200 us
    and bumping up by the given heights at 80 and 150 us."""
    t = np.linspace(0, 230e-6, 23001)
    reference = np.interp(t, [0, 20e-6, 120e-6, 220e-6, 230e-6], [0, 0, 2e-3, 0, 0])
    vout = 1.2 + 0.01 * np.sin(t * 1e5) - 0.03 * np.exp(-((t - 60e-6) / 1e-6) ** 2) + 0.05 * np.exp(-((t - 225e-6) / 1e-6) ** 2)
    mode = np.where((t > 45e-6) & (t < 200e-6), high, 0.0)
    mode = mode + bumps[0] * np.exp(-((t - 80e-6) / 1e-6) ** 2) + bumps[1] * np.exp(-((t - 150e-6) / 1e-6) ** 2)
    vectors = {"time": t, "v(vout)": vout, "v(mode)": mode, "v(vin)": np.full_like(t, 1.8), "i(vload)": 10 * reference,
               "i(vlref)": reference}
    vectors.pop(drop, None)
    write_raw(folder / "handover.raw", "Transient Analysis", vectors)


def test_handover_bench(folder):
    for high in (1.2, 1.8):
        handover_record(folder, high)
        code, figures, error = run_measure("handover", folder)
        assert code == 0, error
        near(figures["vout_dev_mv"][0], 30 - 10 * math.sin(6), 0.05, "deviation")
        assert figures["switches"] == [2] and figures["mode_end"] == [0]
        near(figures["mode_high_v"][0], high + 0.05, 1e-3, "highest MODE")
        assert figures["load_start_ua"] == [0]
        assert len(figures["edge_ns"]) == 2 and len(figures["slope_ma_per_us"]) == 2
        for rise, slope in zip(figures["edge_ns"], figures["slope_ma_per_us"]):
            near(rise, 80e3, 1, "edge")
            near(slope, 0.2, 1e-4, "slope")


def test_handover_mode_high_either_order(folder):
    for bumps in ((0.03, 0.08), (0.08, 0.03)):
        handover_record(folder, 1.2, bumps=bumps)
        code, figures, error = run_measure("handover", folder)
        assert code == 0, error
        near(figures["mode_high_v"][0], 1.28, 1e-3, "highest MODE")


def test_handover_without_load_fails(folder):
    handover_record(folder, 1.2, drop="i(vload)")
    code, figures, _ = run_measure("handover", folder)
    assert code != 0 and "edge_ns" not in figures


STARTUP_CASES = [("ramp1_0ma", 1e-6, 0, 0.05, 20e-6), ("ramp1_20ma", 1e-6, 20e-3, 0.15, 30e-6),
                 ("ramp10_0ma", 10e-6, 0, 0.08, 40e-6), ("ramp10_20ma", 10e-6, 20e-3, 0.12, 25e-6)]


def startup_records(folder):
    """For each case (name, ramp, load, peak, tail): VIN to 1.8 V and VOUT to 1.2 V over the ramp, a peak
    2 us after it, and then 24 mV above the final value falling straight to it by the tail time."""
    t = np.linspace(0, 100e-6, 10001)
    for name, rise, load, peak, tail in STARTUP_CASES:
        supply = np.clip(t / rise, 0, 1) * 1.8
        vout = np.clip(t / rise, 0, 1) * 1.2 + peak * np.exp(-((t - rise - 2e-6) / 1e-6) ** 2)
        vout = vout + 0.024 * np.clip((tail - t) / (tail - rise - 4e-6), 0, 1) * (t > rise + 4e-6)
        write_raw(folder / f"startup_{name}.raw", "Transient Analysis",
                  {"time": t, "v(vout)": vout, "v(vin)": supply, "i(vload)": np.full_like(t, load)})


def test_startup_bench(folder):
    startup_records(folder)
    code, figures, error = run_measure("startup", folder)
    assert code == 0, error
    assert len(figures["peak_mv"]) == 4 and len(figures["settle_us"]) == 4
    for index, (name, rise, load, peak, tail) in enumerate(STARTUP_CASES):
        near(figures["peak_mv"][index], peak * 1e3, 0.5, f"peak of {name}")
        near(figures["settle_us"][index], ((rise + 4e-6 + tail) / 2 - rise) * 1e6, 0.05, f"settling of {name}")
        near(figures["load_ma"][index], load * 1e3, 1e-9, f"load of {name}")


def test_startup_names_each_case(folder):
    startup_records(folder)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "startup", str(folder)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    for name, rise, _, _, _ in STARTUP_CASES:
        assert f"case {name}: VIN from 0 to 1.800 V in {rise * 1e6:g} us" in done.stdout, done.stdout


def test_startup_missing_case_fails(folder):
    startup_records(folder)
    (folder / "startup_ramp10_0ma.raw").unlink()
    code, _, _ = run_measure("startup", folder)
    assert code != 0


# TERMINAL STRESS

def stress_folder(folder, bumps, biases, drop=None):
    """The case netlist and one record a case. VIN ramps to 1.8 V in 1 us, n1 to 0.9 V with it, and tail
    sits at 0.1 V. In case k, bias sits at biases[k] and VOUT rises to 1.2 V with VIN and has a bump of
    bumps[k] at 3 + k us. The HV device's source hv sits at -2 V. drop leaves one vector out."""
    for source in CASES.glob("stress_*"):
        (folder / source.name).write_text(source.read_text())
    (folder / "run.sp").write_text((CASES / "stress_run.sp").read_text())
    t = np.linspace(0, 10e-6, 1001)
    rise = np.clip(t / 1e-6, 0, 1)
    for index, case in enumerate(measure.STRESS_CASES):
        vout = 1.2 * rise + bumps[index] * np.exp(-((t - (3 + index) * 1e-6) / 0.3e-6) ** 2)
        vectors = {"time": t, "v(vout)": vout, "v(vin)": 1.8 * rise, "v(bias)": np.full_like(t, biases[index]),
                   "v(xtop.xcore.n1)": 0.9 * rise, "v(xtop.xcore.xinner.tail)": np.full_like(t, 0.1),
                   "v(xtop.hv)": np.full_like(t, -2.0)}
        vectors.pop(drop, None)
        write_raw(folder / f"stress_{case}.raw", "Transient Analysis", vectors)


def run_stress(folder):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "stress", str(folder)],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done.returncode, figures, done.stdout + done.stderr


def test_stress_devices_flattened(folder):
    stress_folder(folder, [0] * 4, [0] * 4)
    devices = measure.lv_devices(folder / "run.sp")
    assert devices == [
        ("xtop.xcore.x1", "sg13_lv_pmos", {"d": "xtop.xcore.n1", "g": "bias", "s": "vin", "b": "vin"}),
        ("xtop.xcore.xinner.x7", "sg13_lv_nmos", {"d": "vout", "g": "xtop.xcore.n1", "s": "xtop.xcore.xinner.tail", "b": "0"}),
        ("xtop.xcore.xinner.x9", "sg13_lv_nmos", {"d": "0", "g": "0", "s": "0", "b": "0"}),
    ], devices


def test_stress_worst_in_later_device_and_case(folder):
    # X7's drain to bulk is VOUT: 1.3, 1.4, 1.65 and 1.25 V. X1's gate to source is 1.8 V less bias: 1.5, 1.45,
    # 1.55 and 1.4 V. The HV device sees 3.8 V.
    stress_folder(folder, [0.1, 0.2, 0.45, 0.05], [0.3, 0.35, 0.25, 0.4])
    code, figures, log = run_stress(folder)
    assert code == 0, log
    near(figures["lv_stress_max_v"], 1.65, 1e-6, "largest stress")
    for case, peak in zip(measure.STRESS_CASES, [1.3, 1.4, 1.65, 1.25]):
        near(figures[f"vout_peak_{case}_v"], peak, 1e-6, f"VOUT peak of {case}")
    assert "xtop.xcore.xinner.x7 (sg13_lv_nmos), drain to bulk, 1.6500 V in case vref_late at 5 us" in log, log


def test_stress_worst_in_earlier_device_and_case(folder):
    # X1's gate to source: 1.6, 1.45, 1.55 and 1.4 V, from 1 us. X7's drain to bulk: 1.3, 1.4, 1.5 and 1.25 V.
    stress_folder(folder, [0.1, 0.2, 0.3, 0.05], [0.2, 0.35, 0.25, 0.4])
    code, figures, log = run_stress(folder)
    assert code == 0, log
    near(figures["lv_stress_max_v"], 1.6, 1e-6, "largest stress")
    assert "xtop.xcore.x1 (sg13_lv_pmos), gate to source, 1.6000 V in case ramp1 at 1 us" in log, log


def test_stress_worst_in_last_case(folder):
    stress_folder(folder, [0.1, 0.2, 0.3, 0.5], [0.3, 0.35, 0.25, 0.4])
    code, figures, log = run_stress(folder)
    assert code == 0, log
    near(figures["lv_stress_max_v"], 1.7, 1e-6, "largest stress")
    near(figures["vout_peak_no_ibias_v"], 1.7, 1e-6, "VOUT peak with IBIAS missing")
    assert "drain to bulk, 1.7000 V in case no_ibias at 6 us" in log, log


def test_stress_missing_node_fails(folder):
    stress_folder(folder, [0.1] * 4, [0.3] * 4, drop="v(xtop.xcore.xinner.tail)")
    code, figures, log = run_stress(folder)
    assert code != 0 and "lv_stress_max_v" not in figures, log
    assert "v(xtop.xcore.xinner.tail)" in log and "xtop.xcore.xinner.x7" in log, log


def test_stress_missing_record_fails(folder):
    stress_folder(folder, [0.1] * 4, [0.3] * 4)
    (folder / "stress_no_ibias.raw").unlink()
    code, figures, _ = run_stress(folder)
    assert code != 0 and "lv_stress_max_v" not in figures


def test_stress_missing_deck_fails(folder):
    stress_folder(folder, [0.1] * 4, [0.3] * 4)
    (folder / "run.sp").unlink()
    code, figures, _ = run_stress(folder)
    assert code != 0 and not figures


def test_stress_without_lv_devices_fails(folder):
    stress_folder(folder, [0.1] * 4, [0.3] * 4)
    cells = (folder / "stress_cells.spice").read_text()
    (folder / "stress_cells.spice").write_text(cells.replace("sg13_lv_", "sg13_hv_"))
    code, figures, log = run_stress(folder)
    assert code != 0 and "lv_stress_max_v" not in figures, log


def test_stress_garbled_netlist_fails(folder):
    stress_folder(folder, [0.1] * 4, [0.3] * 4)
    cells = (folder / "stress_cells.spice").read_text()
    deck = (folder / "run.sp").read_text()
    garbles = [
        ("stress_cells.spice", cells.replace("X7 B A tail GND sg13_lv_nmos", "X7 B A tail GND")),  # no model
        ("stress_cells.spice", cells.replace("X7 B A tail GND", "X7 B A tail GND GND")),  # a node too many
        ("stress_cells.spice", cells.replace("w=1u l=0.13u\n+", "w=1u l 0.13u\n+")),  # a value without a name
        ("stress_cells.spice", cells.replace(".ends inner\n", "")),
        ("stress_cells.spice", cells.replace("X9 GND", "?X9 GND")),
        ("stress_cells.spice", cells.replace(".subckt inner", ".subckt core")),  # defined twice
        ("run.sp", deck.replace("stress_models.lib mos", "stress_models.lib other")),  # other ports
        ("run.sp", deck.replace("stress_models.lib mos", "stress_models.lib nokit")),
        ("run.sp", deck.replace(".include stress_cells.spice", ".include absent.spice")),
        ("run.sp", deck.replace(".temp 27", ".if (vdd > 1)")),
    ]
    for name, garbled in garbles:
        original = (folder / name).read_text()
        assert garbled != original, garbled
        (folder / name).write_text(garbled)
        try:
            measure.lv_devices(folder / "run.sp")
        except measure.MeasureError:
            pass
        else:
            raise AssertionError(f"no MeasureError raised for {name}:\n{garbled}")
        (folder / name).write_text(original)
    code, _, log = run_stress(folder)
    assert code == 0, log


def test_unknown_bench_fails(folder):
    code, _, _ = run_measure("nonesuch", folder)
    assert code != 0


# LOAD DRIVER

def test_fixture_ratio_linear(folder):
    run_ngspice(CASES / "fixture_linearity.sp", folder, kit=True)
    ratios = []
    for index in (1, 2, 3):
        plot = measure.read_raw(folder / f"linearity_{index}.raw")
        ratios.append(plot["i(vload)"] / plot["i(vlref)"])
    ratios = np.concatenate(ratios)
    middle = (ratios.max() + ratios.min()) / 2
    assert 9.5 < middle < 10.5, middle
    assert (ratios.max() - ratios.min()) / 2 <= 0.01 * middle, f"ratio from {ratios.min():.3f} to {ratios.max():.3f}"
    for index in (1, 2, 3):
        standing = float(measure.read_raw(folder / f"standing_{index}.raw")["i(vload)"][0])
        assert 0 <= standing <= 1e-6, f"standing load {standing * 1e6:.3f} uA"
