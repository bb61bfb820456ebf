#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

RATIO_TOLERANCE = 0.02  # a point's load may miss its target by 2% (plus 1 uA)
MODE_HIGH = 0.9  # MODE as a share of VOUT: above is two-stage mode, below MODE_LOW is FVF mode
MODE_LOW = 0.1
SETTLE_BAND = 12e-3
SLOPE_WINDOW = 5e-9
PHASE_RISE_LIMIT = 90


class MeasureError(Exception):
    pass


# ASCII RAW FILES

def read_raw(path):
    """One plot of an ngspice ASCII raw file, as {vector name: array}, scale first."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    lines = path.read_text(errors="replace").splitlines()
    header, row = {}, 0
    while row < len(lines) and lines[row] != "Variables:":
        key, _, value = lines[row].partition(":")
        header[key.strip()] = value.strip()
        row += 1
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        complex_data = header["Flags"].split()[0] == "complex"
    except (KeyError, ValueError, IndexError):
        raise MeasureError(f"{path.name} has no valid raw-file header") from None
    names = []
    for line in lines[row + 1:row + 1 + count]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise MeasureError(f"{path.name} has a garbled variable list")
        names.append(words[1].lower())
    row += 1 + count
    if len(names) != count or row >= len(lines) or lines[row] != "Values:":
        raise MeasureError(f"{path.name} has a garbled variable list")
    words = " ".join(lines[row + 1:]).split()
    if len(words) != points * (count + 1) or points == 0:
        raise MeasureError(f"{path.name} holds {len(words)} words, not {points} points of {count} vectors")
    table = np.array(words, dtype=object).reshape(points, count + 1)
    if any(table[index, 0] != str(index) for index in range(points)):
        raise MeasureError(f"{path.name} has its points out of order")
    try:
        if complex_data:
            values = np.array([[complex(*map(float, word.split(","))) for word in line[1:]] for line in table])
        else:
            values = table[:, 1:].astype(float)
    except (ValueError, TypeError):
        raise MeasureError(f"{path.name} holds a value that is not a number") from None
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path.name} holds a value that is not finite")
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, values[:, index])
    return vectors


def vector(plot, name, source=""):
    if name not in plot:
        raise MeasureError(f"{source or 'the plot'} has no vector {name}")
    return plot[name]


# WAVEFORM HELPERS

def crossings(x, y, level, direction=0):
    """x at each crossing of level by y, linearly interpolated; direction +1 rising, -1 falling, 0 both."""
    x, y = np.asarray(x, float), np.asarray(y, float) - level
    found = []
    for index in range(len(y) - 1):
        before, after = y[index], y[index + 1]
        rising, falling = before < 0 <= after, before > 0 >= after
        if (rising and direction >= 0) or (falling and direction <= 0):
            share = before / (before - after)
            found.append(x[index] + share * (x[index + 1] - x[index]))
    return found


def value_at(x, y, where):
    """y interpolated at x = where, on a monotonic x."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x[0] > x[-1]:
        x, y = x[::-1], y[::-1]
    if np.any(np.diff(x) < 0):
        raise MeasureError("the scale is not monotonic")
    if not x[0] <= where <= x[-1]:
        raise MeasureError(f"{where:g} lies outside {x[0]:g} to {x[-1]:g}")
    return float(np.interp(where, x, y))


def window(t, y, start, stop):
    """Samples with start <= t <= stop, with both ends interpolated in."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} lies outside the record {t[0]:g} to {t[-1]:g}")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    return times, np.interp(times, t, y)


def average(t, y, start, stop):
    times, values = window(t, y, start, stop)
    return float(np.trapezoid(values, times) / (stop - start))


# TRANSIENT FIGURES

def undershoot(t, v, edge, before=1e-6):
    """Largest drop of v below its mean over the time before the edge."""
    level = average(t, v, edge - before, edge)
    _, after = window(t, v, edge, t[-1])
    return level - float(np.min(after))


def overshoot(t, v, edge, final=1e-6):
    """Largest rise of v after the edge above its final value (the mean of the last stretch)."""
    level = average(t, v, t[-1] - final, t[-1])
    _, after = window(t, v, edge, t[-1])
    return float(np.max(after)) - level


def settling_time(t, v, start, band=SETTLE_BAND, final=1e-6):
    """Time from start until v stays within band of its final value; zero if it never leaves the band."""
    level = average(t, v, t[-1] - final, t[-1])
    _, tail = window(t, v, t[-1] - final, t[-1])
    if np.max(np.abs(tail - level)) > band:
        raise MeasureError("the record ends before v settles")
    times, values = window(t, v, start, t[-1])
    outside = np.abs(values - level) > band
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    exits = crossings(times[last:last + 2], np.abs(values[last:last + 2] - level), band, -1)
    return exits[0] - start


def transitions(t, mode, vout, hysteresis=0.05):
    """Times at which MODE crosses half of VOUT. A crossing counts once MODE goes on past
    half of VOUT by the hysteresis (a share of VOUT), so that noise is not counted."""
    share = np.asarray(mode, float) / np.maximum(np.asarray(vout, float), 1e-3) - 0.5
    state, candidate, found = share[0] > 0, None, []
    for index in range(1, len(share)):
        before, after = share[index - 1], share[index]
        if (before <= 0 < after) or (before > 0 >= after):
            crossing = t[index - 1] + before / (before - after) * (t[index] - t[index - 1])
            candidate = crossing if (after > 0) != state else None
        if (not state and after > hysteresis) or (state and after < -hysteresis):
            found.append(t[index] if candidate is None else candidate)
            state, candidate = not state, None
    return found


def first_change(t, y):
    """The time at which y first leaves its starting value (the start of a source's edge)."""
    y = np.asarray(y, float)
    moved = np.nonzero(np.abs(y - y[0]) > 1e-6 * max(np.ptp(y), 1e-12))[0]
    if not len(moved) or np.ptp(y) == 0:
        raise MeasureError("the source never moves")
    return float(t[moved[0] - 1])


def last_change(t, y):
    """The time from which y stays at its final value (the end of a source's last edge)."""
    y = np.asarray(y, float)
    moved = np.nonzero(np.abs(y - y[-1]) > 1e-6 * max(np.ptp(y), 1e-12))[0]
    if not len(moved) or np.ptp(y) == 0:
        raise MeasureError("the source never moves")
    return float(t[moved[-1] + 1])


def level(t, y, start, stop):
    """Mean of y from start to stop, or its value at start where the two are equal."""
    return average(t, y, start, stop) if stop > start else value_at(t, y, start)


def load_edge(t, load, before, after, span=SLOPE_WINDOW):
    """Start, 10 to 90% time and peak slope (A/s, magnitude) of the one edge of a load current that
    lies between the windows before and after, (start, stop) pairs over which its two levels are taken.

    The start is the last crossing of 1% of the step before the 10% point. The slope is the mean slope
    over span (5 ns) on the linearly interpolated record, so that one short solver step can't stand for
    it, taken wherever the middle of that span lies between the 10% and 90% points.
    """
    t, load = np.asarray(t, float), np.asarray(load, float)
    low, high = level(t, load, *before), level(t, load, *after)
    if abs(high - low) < 1e-6:
        raise MeasureError(f"the load moves only {abs(high - low) * 1e6:.3g} uA: there is no edge")
    times, values = window(t, load, before[1], after[0])
    share = (values - low) / (high - low)
    tenth = crossings(times, share, 0.1, 1)
    if not tenth:
        raise MeasureError("the load never passes 10% of its step")
    ninety = [time for time in crossings(times, share, 0.9, 1) if time > tenth[0]]
    if not ninety:
        raise MeasureError("the load never passes 90% of its step")
    start = [time for time in crossings(times, share, 0.01, 1) if time <= tenth[0]]
    if not start:
        raise MeasureError("the load starts its edge above 1% of its step")
    middles = np.arange(tenth[0], ninety[0] + span / 40, span / 20)
    slopes = (np.interp(middles + span / 2, t, load) - np.interp(middles - span / 2, t, load)) / span
    return start[-1], ninety[0] - tenth[0], float(np.max(np.abs(slopes)))


def mode_level(mode, vout):
    """1 for two-stage mode, 0 for FVF mode, None where MODE is at neither level.

    MODE is judged against VOUT, so a MODE that swings to VIN reads high too."""
    share = float(mode) / max(float(vout), 1e-3)
    return 1 if share > MODE_HIGH else 0 if share < MODE_LOW else None


# DC FIGURES

def trip_current(load, mode, vout, rising):
    """Load current at the first change of MODE (half of VOUT) along a sweep, rising (FVF to two-stage) or falling."""
    found = crossings(load, np.asarray(mode, float) / np.maximum(np.asarray(vout, float), 1e-3), 0.5, 1 if rising else -1)
    if not found:
        raise MeasureError(f"MODE never {'rises' if rising else 'falls'} in the sweep")
    return found[0]


def within_load(load, values, top):
    """values at the sweep points with a load from 0 to top, with top itself interpolated in."""
    load, values = np.asarray(load, float), np.asarray(values, float)
    inside = list(values[load <= top])
    return np.array(inside + [value_at(load, values, top)])


# SMALL-SIGNAL FIGURES

def tian_loop_gain(voltage_run, current_run):
    """Loop gain from the two runs of a Tian probe, each a pair (v, i) of complex arrays.

    v is taken at the probe's positive node, where the current is injected, and i is the current through
    the probe's voltage source from its positive node. The first run injects 1 V, the second 1 A.
    """
    a, b = voltage_run
    c, d = current_run
    x = 2 * (b * c - a * d) + a + d
    return -1 / (1 - 1 / x)


def phase_margin(freq, gain):
    """Lowest phase margin in degrees over the unity crossings of the loop gain, falling through unity.

    The phase is unwrapped from the lowest frequency, where it must lie within 90 degrees of zero, and
    the margin at each crossing is 180 degrees plus the phase there, so a loop that is unstable reads
    negative. With every loop crossing the probe the return ratio has no right-half-plane poles, so its
    phase never climbs far above its low-frequency value. A rise of more than 90 degrees means the probe
    misses a loop, and the margin would be meaningless, so it fails.
    """
    freq, gain = np.asarray(freq, float), np.asarray(gain, complex)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"the loop gain has a phase of {phase[0]:.0f} deg at {freq[0]:g} Hz: the loop is not negative feedback")
    highest = int(np.argmax(phase))
    if phase[highest] - phase[0] > PHASE_RISE_LIMIT:
        raise MeasureError(f"the phase rises from {phase[0]:.0f} deg at {freq[0]:g} Hz to {phase[highest]:.0f} deg at "
                           f"{freq[highest]:g} Hz: the probe misses a loop")
    magnitude = np.log10(np.abs(gain))
    if magnitude[-1] >= 0:
        raise MeasureError("the loop gain is above unity at the highest frequency")
    margins = []
    for index in range(len(freq) - 1):
        if magnitude[index] >= 0 > magnitude[index + 1]:
            share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
            margins.append(180 + phase[index] + share * (phase[index + 1] - phase[index]))
    if not margins:
        raise MeasureError("the loop gain never falls through unity")
    return min(margins)


def gain_db_at(freq, ratio, where):
    """20 log10 |ratio| at one frequency, interpolated in dB over log frequency."""
    return value_at(np.log10(np.asarray(freq, float)), 20 * np.log10(np.abs(ratio)), math.log10(where))


def loop_margin(folder, stem):
    """Phase margin from the files STEM_v.raw and STEM_i.raw written for a Tian probe."""
    runs = []
    for kind in ("v", "i"):
        name = f"{stem}_{kind}.raw"
        plot = read_raw(Path(folder) / name)
        freq, v, i = (plot[key] for key in list(plot)[:3])
        if list(plot)[0] != "frequency":
            raise MeasureError(f"{name} is not an AC plot")
        runs.append((freq, v, i))
    if not np.allclose(runs[0][0].real, runs[1][0].real):
        raise MeasureError(f"{stem}: the two runs have different frequencies")
    try:
        return phase_margin(runs[0][0].real, tian_loop_gain(runs[0][1:], runs[1][1:]))
    except MeasureError as error:
        raise MeasureError(f"{stem}: {error}") from None


# NETLISTS

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = {"d": "drain", "g": "gate", "s": "source", "b": "bulk"}
PAIRS = [("g", "s"), ("g", "d"), ("g", "b"), ("d", "s"), ("d", "b"), ("s", "b")]
GROUNDS = {"0", "gnd"}  # ngspice takes gnd as ground in every subcircuit
OTHER_CARDS = {".param", ".params", ".option", ".options", ".temp", ".model", ".ic", ".nodeset", ".save", ".op", ".tran",
               ".dc", ".ac", ".noise", ".meas", ".measure", ".print", ".plot", ".func", ".csparam", ".width"}


class Card:
    """One logical line of a netlist, lowercased and split into words, with its place for messages.
    A card from a library call (.lib FILE SECTION) belongs to the kit."""

    def __init__(self, text, place, kit):
        self.words = re.sub(r"\s*=\s*", "=", text.lower()).split()
        self.place, self.kit = place, kit


def netlist_cards(path, section=None, kit=False, title=False, depth=0):
    """The cards of a netlist file, with .include and .lib calls expanded where they stand.

    A section, where given, is the part of a library file from .lib SECTION to .endl. The title line of
    the top deck, comments, .control blocks and everything after .end are dropped.
    """
    path = Path(path)
    if depth > 20:
        raise MeasureError(f"{path.name}: includes nested more than 20 deep")
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()[1 if title else 0:]
    joined = []
    for number, line in enumerate(lines, 2 if title else 1):
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasureError(f"{path.name}:{number}: a continuation line with nothing to continue")
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([f"{path.name}:{number}", line])

    cards, inside, control = [], section is None, False
    for place, text in joined:
        card = Card(text, place, kit)
        word = card.words[0]
        if section is not None and word in (".lib", ".endl") and len(card.words) == 2:
            if word == ".lib" and card.words[1] == section:
                inside = True
            elif word == ".endl" and inside:
                inside = False
            continue
        if not inside:
            continue
        if control:
            control = word != ".endc"
        elif word == ".control":
            control = True
        elif word == ".end":
            break
        elif word in (".include", ".inc"):
            if len(card.words) != 2:
                raise MeasureError(f"{place}: an .include that names no single file")
            cards += netlist_cards(path.parent / text.split()[1].strip("\"'"), None, kit, False, depth + 1)
        elif word == ".lib" and len(card.words) == 3:
            name = text.split()[1].strip("\"'")
            cards += netlist_cards(path.parent / name, card.words[2], True, False, depth + 1)
        else:
            cards.append(card)
    if section is not None and inside:
        raise MeasureError(f"{path.name}: section {section} has no .endl")
    return cards


def subcircuits(cards):
    """Subcircuit definitions {name: (ports, body cards, from the kit)}, the cards of the top level
    and the global nodes. Kit definitions are kept as headers only, since their devices are leaves."""
    defined, top, nets, current = {}, [], set(GROUNDS), None
    for card in cards:
        word = card.words[0]
        if word == ".subckt":
            if current is not None:
                raise MeasureError(f"{card.place}: a .subckt inside {current[0]}")
            if len(card.words) < 2:
                raise MeasureError(f"{card.place}: a .subckt without a name")
            ports = []
            for item in card.words[2:]:
                if "=" in item or item == "params:":
                    break
                ports.append(item)
            current = (card.words[1], ports, [], card.kit)
        elif word == ".ends":
            if current is None:
                raise MeasureError(f"{card.place}: an .ends without a .subckt")
            name, ports, body, kit = current
            if name in defined and not (kit and defined[name][2]):
                raise MeasureError(f"{card.place}: subcircuit {name} is defined twice")
            defined.setdefault(name, (ports, body, kit))
            current = None
        elif card.kit:
            continue
        elif word == ".global":
            nets.update(card.words[1:])
        elif word in OTHER_CARDS:
            continue
        elif re.fullmatch(r"[a-z]\S*", word) and not word.startswith("."):
            (top if current is None else current[2]).append(card)
        else:
            raise MeasureError(f"{card.place}: can't read the line starting {word}")
    if current is not None:
        raise MeasureError(f"subcircuit {current[0]} has no .ends")
    return defined, top, nets


def instance(card):
    """Name, nodes and subcircuit of an X card."""
    words = card.words
    split = next((index for index, word in enumerate(words) if "=" in word or word == "params:"), len(words))
    if split < 3 or any("=" not in word for word in words[split:] if word != "params:"):
        raise MeasureError(f"{card.place}: can't read instance {words[0]}")
    return words[0], words[1:split - 1], words[split - 1]


def lv_devices(deck):
    """Every sg13_lv device of a deck, flattened from its top level, as (instance path, model,
    {terminal: net}), with each net by its ngspice name and ground as 0."""
    defined, top, nets = subcircuits(netlist_cards(deck, title=True))
    found = []

    def expand(cards, prefix, ports, depth):
        if depth > 50:
            raise MeasureError(f"subcircuits nested more than 50 deep under {prefix}")
        for card in cards:
            if card.words[0][0] != "x":
                continue
            name, nodes, model = instance(card)
            if model not in defined:
                raise MeasureError(f"{card.place}: instance {name} of {model}, which no file defines")
            formal, body, kit = defined[model]
            if len(nodes) != len(formal):
                raise MeasureError(f"{card.place}: instance {name} has {len(nodes)} nodes, and {model} has {len(formal)} ports")
            actual = ["0" if node in GROUNDS else node if node in nets else ports.get(node, prefix + node) for node in nodes]
            if model in LV_MODELS:
                found.append((prefix + name, model, dict(zip(TERMINALS, actual))))
            elif not kit:
                expand(body, f"{prefix}{name}.", dict(zip(formal, actual)), depth + 1)

    expand(top, "", {}, 0)
    return found


# BENCHES

def figure(name, value):
    print(f"{name} = {value:.6g}")


def load_matches(load, target):
    return abs(load - target) <= RATIO_TOLERANCE * target + 1e-6


def stab(folder):
    up, down = (read_raw(Path(folder) / f"stab_{name}.raw") for name in ("up", "down"))
    i_up = trip_current(vector(up, "i(vload)"), vector(up, "v(mode)"), vector(up, "v(vout)"), True)
    i_dn = trip_current(vector(down, "i(vload)"), vector(down, "v(mode)"), vector(down, "v(vout)"), False)
    figure("i_up_ma", i_up * 1e3)
    figure("i_dn_ma", i_dn * 1e3)

    # name, target load, FORCE_2ST, FORCE_FVF, mode (None: the one that the trips give at the load)
    points = [("pm_0ma_deg", 0, 0, 1, None), ("pm_100ua_deg", 100e-6, 0, 1, None), ("pm_1ma_deg", 1e-3, 1, 0, None),
              ("pm_20ma_deg", 20e-3, 1, 0, None), ("pm_below_fvf_deg", 0.9 * i_dn, 0, 1, 0),
              ("pm_below_2st_deg", 0.9 * i_dn, 1, 0, 1), ("pm_above_fvf_deg", 1.1 * i_up, 0, 1, 0),
              ("pm_above_2st_deg", 1.1 * i_up, 1, 0, 1), ("pm_0ma_2st_deg", 0, 1, 0, 1)]
    sweep = np.geomspace(0.9 * i_dn, 20e-3, 10)
    points += [("sweep", load, 1, 0, 1) for load in sweep]
    sweep_margins = []
    for index, (name, target, force_2st, force_fvf, wanted) in enumerate(points):
        op = read_raw(Path(folder) / f"stab_op_{index}.raw")
        load, mode, vout = (float(vector(op, key, f"stab_op_{index}.raw")[0]) for key in ("i(vload)", "v(mode)", "v(vout)"))
        forces = (float(vector(op, "force_2st")[0]), float(vector(op, "force_fvf")[0]))
        if forces != (force_2st, force_fvf):
            raise MeasureError(f"point {index} ({name}) ran with the force inputs {forces}, not {(force_2st, force_fvf)}")
        if wanted is None:
            wanted = 0 if target < i_dn else 1 if target > i_up else mode_level(mode, vout)
        margin = loop_margin(folder, f"stab_{index}")
        good = mode_level(mode, vout) == wanted and wanted is not None and load_matches(load, target)
        print(f"point {index} {name}: load {load * 1e3:.4f} mA, target {target * 1e3:.4f} mA, "
              f"MODE {mode:.3f} V, margin {margin:.2f} deg{'' if good else ', not in the intended state, so not taken'}")
        if not good:
            continue
        if name == "sweep":
            sweep_margins.append(margin)
        else:
            figure(name, margin)
    if len(sweep_margins) == len(sweep):
        figure("pm_2st_min_deg", min(sweep_margins))


def stab_replica(folder):
    for index, wanted in enumerate((0, 1)):
        op = read_raw(Path(folder) / f"replica_op_{index}.raw")
        state = mode_level(vector(op, "v(mode)")[0], vector(op, "v(vout)")[0])
        margin = loop_margin(folder, f"replica_{index}")
        print(f"replica point {index}: MODE level {state}, margin {margin:.2f} deg")
        if state == wanted:
            figure("pm_deg", margin)


def load_figures(t, load, before, after):
    """Prints the edge time and peak slope of the delivered load current; returns the edge's start."""
    start, rise, slope = load_edge(t, load, before, after)
    figure("edge_ns", rise * 1e9)
    figure("slope_ma_per_us", slope * 1e-3)
    return start


def steps(folder, name, main_trip=False, ground=False):
    plot = read_raw(Path(folder) / f"{name}.raw")
    t, vout, load = vector(plot, "time"), vector(plot, "v(vout)"), vector(plot, "i(vload)")
    supply = vector(plot, "i(vin)") if ground else None
    named = first_change(t, vector(plot, "i(vlref)"))
    before = (named - 1e-6, named)
    edge = load_figures(t, load, before, (t[-1] - 1e-6, t[-1]))
    if name == "step_down":
        figure("overshoot_mv", overshoot(t, vout, edge) * 1e3)
        figure("settle_us", settling_time(t, vout, edge) * 1e6)
        return
    figure("load_start_ua", level(t, load, *before) * 1e6)
    figure("undershoot_mv", undershoot(t, vout, edge) * 1e3)
    if main_trip:
        sweep = read_raw(Path(folder) / f"{name}_trip.raw")
        trip = trip_current(vector(sweep, "i(vload)"), vector(sweep, "v(mode)"), vector(sweep, "v(vout)"), True)
        figure("trip_ma", trip * 1e3)
        # Searched from the named edge, because a rising trip below 1% of the step lies before the
        # delivered edge's start.
        mode = [time for time in transitions(t, vector(plot, "v(mode)"), vout) if time >= named]
        main = [time for time in crossings(t, np.abs(vector(plot, "i(vmain)")), 1e-3, 1) if time >= named]
        tripped = [time for time in crossings(t, load, trip, 1) if time >= named]
        if not mode or not main or not tripped:
            raise MeasureError("after the named edge the load never reached the trip, MODE never rose, or M_MAIN never reached 1 mA")
        figure("load_trip_to_mode_ns", (mode[0] - tripped[0]) * 1e9)
        figure("trip_to_main_ns", (main[0] - mode[0]) * 1e9)
        figure("load_trip_to_main_ns", (main[0] - tripped[0]) * 1e9)
    if ground:
        # The input current includes the bench's 2 uA IBIAS source, which draws from VIN.
        end = (t[-1] - 1e-6, t[-1])
        figure("ground_ma", (-average(t, supply, *end) - average(t, load, *end)) * 1e3)


def dc(folder):
    fvf, two = (read_raw(Path(folder) / f"dc_{name}.raw") for name in ("fvf", "2st"))
    load = [vector(plot, "i(vload)") for plot in (fvf, two)]
    vout = [vector(plot, "v(vout)") for plot in (fvf, two)]
    if load[0].min() > 1e-6:
        raise MeasureError("the FVF sweep never reaches zero load")
    if load[1].max() < 20e-3:
        raise MeasureError("the two-stage sweep never reaches 20 mA")
    if load[0].max() < load[1].min():
        raise MeasureError(f"the sweeps leave a gap from {load[0].max() * 1e3:g} to {load[1].min() * 1e3:g} mA")

    inside = np.concatenate([vout[0][load[0] <= 20e-3], within_load(load[1], vout[1], 20e-3)])
    figure("vout_min_v", inside.min())
    figure("vout_max_v", inside.max())
    lightest = int(np.argmin(load[0]))
    full = value_at(load[1], vout[1], 20e-3)
    figure("load_reg_mv_per_ma", abs(full - vout[0][lightest]) * 1e3 / 20)
    headroom = vector(two, "v(xldo.x)") - vector(two, "v(xldo.xfvf.fold)")
    figure("x_headroom_v", value_at(load[1], headroom, 20e-3))


def psr(folder):
    op = read_raw(Path(folder) / "psr_op.raw")
    load = float(vector(op, "i(vload)")[0])
    plot = read_raw(Path(folder) / "psr.raw")
    ratio = vector(plot, "v(vin)") / vector(plot, "v(vout)")
    print(f"load {load * 1e3:.4f} mA")
    if load_matches(load, 10e-3):
        figure("psr_100k_db", gain_db_at(vector(plot, "frequency").real, ratio, 100e3))


def iq(folder):
    plot = read_raw(Path(folder) / "iq.raw")
    t = vector(plot, "time")
    start, stop = t[-1] - 10e-6, t[-1]
    figure("iq_ua", -average(t, vector(plot, "i(vin)"), start, stop) * 1e6)


def handover(folder):
    plot = read_raw(Path(folder) / "handover.raw")
    t, vout, mode, load = (vector(plot, key) for key in ("time", "v(vout)", "v(mode)", "i(vload)"))
    reference = vector(plot, "i(vlref)")
    first, last = first_change(t, reference), last_change(t, reference)
    peak = float(t[np.argmax(reference)])
    _, ramp = window(t, vout, first, last)
    figure("vout_dev_mv", float(np.max(np.abs(ramp - 1.2))) * 1e3)
    figure("switches", len(transitions(t, mode, vout)))
    figure("mode_high_v", float(np.max(window(t, mode, first, last)[1])))
    state = mode_level(mode[-1], vout[-1])
    if state is None:
        raise MeasureError("MODE ends at neither level")
    figure("mode_end", state)
    before = (first - 1e-6, first)
    figure("load_start_ua", level(t, load, *before) * 1e6)
    load_figures(t, load, before, (peak, peak))
    load_figures(t, load, (peak, peak), (last, t[-1]))


STARTUP_CASES = ["ramp1_0ma", "ramp1_20ma", "ramp10_0ma", "ramp10_20ma"]


def startup(folder):
    for name in STARTUP_CASES:
        plot = read_raw(Path(folder) / f"startup_{name}.raw")
        t, vout, supply = vector(plot, "time"), vector(plot, "v(vout)"), vector(plot, "v(vin)")
        ready = last_change(t, supply)
        final = average(t, vout, t[-1] - 1e-6, t[-1])
        print(f"case {name}: VIN from 0 to {supply[-1]:.3f} V in {(ready - t[0]) * 1e6:.3g} us")
        figure("load_ma", average(t, vector(plot, "i(vload)"), t[-1] - 1e-6, t[-1]) * 1e3)
        figure("settle_us", settling_time(t, vout, ready) * 1e6)
        figure("peak_mv", (float(np.max(vout)) - final) * 1e3)


STRESS_CASES = ["ramp1", "ramp10", "vref_late", "no_ibias"]


def stress(folder):
    devices = lv_devices(Path(folder) / "run.sp")
    if not devices:
        raise MeasureError("run.sp holds no sg13_lv device")
    worst = (-1.0, None, None, None, None)
    for case in STRESS_CASES:
        name = f"stress_{case}.raw"
        plot = read_raw(Path(folder) / name)
        t = vector(plot, "time", name)
        figure(f"vout_peak_{case}_v", float(np.max(vector(plot, "v(vout)", name))))
        levels = {"0": np.zeros_like(t)}
        for device, _, terminals in devices:
            for net in terminals.values():
                if net not in levels:
                    if f"v({net})" not in plot:
                        raise MeasureError(f"{name} has no vector v({net}), a terminal of {device}")
                    levels[net] = plot[f"v({net})"]
        for device, model, terminals in devices:
            for first, second in PAIRS:
                across = np.abs(levels[terminals[first]] - levels[terminals[second]])
                peak = int(np.argmax(across))
                if across[peak] > worst[0]:
                    worst = (float(across[peak]), f"{device} ({model})", f"{TERMINALS[first]} to {TERMINALS[second]}",
                             case, float(t[peak]))
    value, device, pair, case, time = worst
    print(f"worst LV stress: {device}, {pair}, {value:.4f} V in case {case} at {time * 1e6:.4g} us")
    figure("lv_stress_max_v", value)


BENCHES = {
    "stab": stab,
    "stab_replica": stab_replica,
    "step_up": lambda folder: steps(folder, "step_up", main_trip=True, ground=True),
    "step_up_fast": lambda folder: steps(folder, "step_up_fast"),
    "step_down": lambda folder: steps(folder, "step_down"),
    "dc": dc,
    "psr": psr,
    "iq": iq,
    "handover": handover,
    "startup": startup,
    "stress": stress,
}


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}} [folder]", file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"measure.py {arguments[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
