import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402


def near(value, expected, tolerance, what="value"):
    if not abs(value - expected) <= tolerance:
        raise AssertionError(f"{what} {value:.6g}, expected {expected:.6g} within {tolerance:g}")


def fails(function, *arguments):
    try:
        function(*arguments)
    except measure.MeasureError:
        return
    raise AssertionError("no MeasureError raised")


# RAW FILES AND RUNS

def write_raw(path, plotname, vectors):
    """An ngspice ASCII raw file of one plot; the first vector is the scale."""
    names = list(vectors)
    data = [np.atleast_1d(vectors[name]) for name in names]
    is_complex = any(np.iscomplexobj(column) for column in data)
    lines = [f"Title: {path.stem}", "Date: none", f"Plotname: {plotname}", f"Flags: {'complex' if is_complex else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {len(data[0])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if name == 'frequency' else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")

    def text(value):
        value = complex(value)
        return f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value.real:.15e}"

    for row in range(len(data[0])):
        lines.append(f" {row}\t{text(data[0][row])}")
        lines += [f"\t{text(column[row])}" for column in data[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


def run_measure(bench, folder):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), bench, str(folder)],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures.setdefault(name, []).append(float(value))
    return done.returncode, figures, done.stderr


def run_ngspice(deck, folder, kit=False):
    """Runs a case deck in folder, with the kit's models on the source path when kit is set."""
    environment = dict(os.environ)
    init = ["set num_threads=1"]
    if kit:
        models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
        init += [f"osdi {path}" for path in sorted((models / "osdi").glob("*.osdi"))]
        init.append(f"setcs sourcepath = ( $sourcepath {models / 'models'} {ROOT} )")
        environment["PDK"] = "ihp-sg13g2"
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    environment["SPICE_USERINIT_DIR"] = str(folder)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment, capture_output=True, text=True)
    errors = [line for line in done.stdout.splitlines() + done.stderr.splitlines() if line.lower().startswith(("error", "fatal"))]
    if done.returncode or errors:
        raise AssertionError(f"ngspice failed on {deck.name}: {errors[:2] or done.returncode}")


def ideal_probe_files(folder, stem, freq, gain):
    """The two Tian runs of an ideal probe (nothing loads VSNS) around a loop of gain T."""
    write_raw(folder / f"{stem}_v.raw", "AC Analysis", {"frequency": freq + 0j, "v(a)": 1 / (1 + gain), "i(b)": 0 * gain})
    write_raw(folder / f"{stem}_i.raw", "AC Analysis", {"frequency": freq + 0j, "v(a)": 0 * gain, "i(b)": 1 + 0 * gain})


def two_pole_margin(gain, pole1, pole2):
    """Phase margin of T0 / ((1 + s/p1)(1 + s/p2)), poles in rad/s, from the closed-form crossing."""
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - gain ** 2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(omega / pole1) + math.atan(omega / pole2))


def three_pole(freq, gain, pole):
    return gain / (1 + 2j * np.pi * freq / pole) ** 3
