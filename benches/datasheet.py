#!/usr/bin/env python3
"""Draws the datasheet's curves from the folders of a whole signoff run of signoff/ldo.toml."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
FVF_POINTS = (0, 1, 4, 6)
TWO_STAGE_POINTS = (8, 5, 7, 2, 3) + tuple(range(9, 19))
STARTUP_CASES = ("ramp1_0ma", "ramp1_20ma", "ramp10_0ma", "ramp10_20ma")


def folder(run, bench, where):
    path = Path(run) / "spec" / bench / where
    if not path.is_dir():
        raise measure.MeasureError(f"the run has no folder {bench}/{where}")
    return path


def plot_of(run, bench, where, name):
    return measure.read_raw(folder(run, bench, where) / name)


# CURVES

def steps(run):
    """VOUT around the named edge of the 0 to 20 mA and 20 to 0 mA steps, 1 us edges, 100 pF."""
    curves = {}
    for name in ("step_up", "step_down"):
        for corner in CORNERS:
            plot = plot_of(run, name, corner, f"{name}.raw")
            t = measure.vector(plot, "time")
            named = measure.first_change(t, measure.vector(plot, "i(vlref)"))
            curves[name, corner] = (t - named, measure.vector(plot, "v(vout)"), measure.vector(plot, "i(vload)"))
    return curves


def margins(run, cload):
    """Phase margin against load in each mode, as (load, margin) pairs sorted by load."""
    curves = {}
    for corner in CORNERS:
        where = folder(run, "stab", f"{corner}_cload_{cload}")
        for mode, points in (("FVF", FVF_POINTS), ("two-stage", TWO_STAGE_POINTS)):
            pairs = []
            for index in points:
                op = measure.read_raw(where / f"stab_op_{index}.raw")
                load = float(measure.vector(op, "i(vload)")[0])
                pairs.append((load, measure.loop_margin(where, f"stab_{index}")))
            curves[mode, corner] = sorted(pairs)
    return curves


def rejection(run):
    """Supply rejection against frequency at 10 mA, 1.5 V in."""
    curves = {}
    for corner in CORNERS:
        plot = plot_of(run, "psr", f"{corner}_vdd_1.5", "psr.raw")
        ratio = measure.vector(plot, "v(vin)") / measure.vector(plot, "v(vout)")
        curves[corner] = (measure.vector(plot, "frequency").real, 20 * np.log10(np.abs(ratio)))
    return curves


def load_curves(run):
    """VOUT and the ground current against load, each mode held, no mismatch."""
    curves = {}
    for corner in CORNERS:
        for mode, name in (("FVF", "dc_fvf.raw"), ("two-stage", "dc_2st.raw")):
            plot = plot_of(run, "dc", corner, name)
            load = measure.vector(plot, "i(vload)")
            supply = -measure.vector(plot, "i(vin)")
            curves[mode, corner] = (load, measure.vector(plot, "v(vout)"), supply - load)
    return curves


def startups(run):
    curves = {}
    for corner in CORNERS:
        for case in STARTUP_CASES:
            plot = plot_of(run, "startup", corner, f"startup_{case}.raw")
            curves[case, corner] = (measure.vector(plot, "time"), measure.vector(plot, "v(vin)"),
                                    measure.vector(plot, "v(vout)"))
    return curves


# FIGURES

def draw(run, label, out):
    step_curves, rejection_curves, load_by_mode, startup_curves = steps(run), rejection(run), load_curves(run), startups(run)
    margin_curves = {cload: margins(run, cload) for cload in ("20p", "100p")}

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    pyplot.rcParams.update({"font.size": 8, "figure.dpi": 100})

    def finish(figure, name, title):
        figure.suptitle(f"{title}\n{label}", fontsize=8)
        figure.tight_layout()
        figure.savefig(out / name)
        pyplot.close(figure)
        print(f"wrote {out / name}")

    figure, axes = pyplot.subplots(1, 2, figsize=(7.5, 3))
    for axis, name, heading in zip(axes, ("step_up", "step_down"), ("0 to 20 mA", "20 to 0 mA")):
        for corner in CORNERS:
            t, vout, _ = step_curves[name, corner]
            keep = (t > -0.5e-6) & (t < 4e-6)
            axis.plot(t[keep] * 1e6, vout[keep], color=COLOURS[corner], label=corner, linewidth=0.8)
        axis.set(title=f"{heading} in 1 us, 100 pF", xlabel="time from the edge's start (us)", ylabel="VOUT (V)")
        axis.grid(alpha=0.3)
    axes[0].legend()
    finish(figure, "datasheet_steps.png", "Load steps")

    figure, axes = pyplot.subplots(1, 2, figsize=(7.5, 3), sharey=True)
    for axis, cload in zip(axes, ("20p", "100p")):
        for (mode, corner), pairs in margin_curves[cload].items():
            load, margin = np.array(pairs).T
            axis.semilogx(load * 1e3, margin, "o-" if mode == "FVF" else "s--", color=COLOURS[corner],
                          markersize=3, linewidth=0.8, label=f"{mode}, {corner}")
        axis.axhline(45, color="grey", linewidth=0.8)
        axis.set(title=f"{cload}F", xlabel="load (mA)", ylabel="phase margin (deg)")
        axis.grid(alpha=0.3, which="both")
    axes[1].legend(fontsize=6)
    finish(figure, "datasheet_margin.png", "Phase margin against load, each mode held")

    figure, axis = pyplot.subplots(figsize=(5, 3))
    for corner, (freq, db) in rejection_curves.items():
        axis.semilogx(freq, db, color=COLOURS[corner], label=corner, linewidth=0.8)
    axis.axvline(100e3, color="grey", linewidth=0.8)
    axis.set(xlabel="frequency (Hz)", ylabel="supply rejection (dB)")
    axis.grid(alpha=0.3, which="both")
    axis.legend()
    finish(figure, "datasheet_psr.png", "Supply rejection at 10 mA, 1.5 V in, 100 pF")

    figure, axes = pyplot.subplots(1, 2, figsize=(7.5, 3))
    for (mode, corner), (load, vout, ground) in load_by_mode.items():
        style = "-" if mode == "FVF" else "--"
        keep = load <= 20.5e-3
        axes[0].semilogx(load[keep] * 1e3, vout[keep], style, color=COLOURS[corner], linewidth=0.8,
                         label=f"{mode}, {corner}")
        axes[1].semilogx(load[keep] * 1e3, ground[keep] * 1e6, style, color=COLOURS[corner], linewidth=0.8)
    axes[0].set(xlabel="load (mA)", ylabel="VOUT (V)")
    axes[1].set(xlabel="load (mA)", ylabel="input current less load (uA)")
    for axis in axes:
        axis.grid(alpha=0.3, which="both")
    axes[0].legend(fontsize=6)
    finish(figure, "datasheet_load.png", "VOUT and ground current against load, each mode held")

    figure, axes = pyplot.subplots(1, 2, figsize=(7.5, 3), sharey=True)
    for axis, ramp, heading in zip(axes, ("ramp1", "ramp10"), ("1 us input ramp", "10 us input ramp")):
        for load in ("0ma", "20ma"):
            for corner in CORNERS:
                t, vin, vout = startup_curves[f"{ramp}_{load}", corner]
                axis.plot(t * 1e6, vout, "-" if load == "0ma" else "--", color=COLOURS[corner], linewidth=0.8,
                          label=f"{load[:-2]} mA, {corner}")
        t, vin, _ = startup_curves[f"{ramp}_0ma", "tt"]
        axis.plot(t * 1e6, vin, color="grey", linewidth=0.6)
        axis.set(title=heading, xlabel="time (us)", ylabel="V", xlim=(0, 50))
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=6)
    finish(figure, "datasheet_startup.png", "Start-up: VOUT (coloured) and VIN at tt (grey), 100 pF")


def main(arguments):
    if len(arguments) != 3:
        print("usage: datasheet.py RUN_FOLDER LABEL OUT_FOLDER", file=sys.stderr)
        return 2
    try:
        draw(*arguments)
    except measure.MeasureError as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
