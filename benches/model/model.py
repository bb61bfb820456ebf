import math
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
SOURCES = [ROOT / "model" / "ldo_model.sv", ROOT / "model" / "ldo_model_tb.sv"]
TOP = "ldo_model_tb"
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


class ModelError(Exception):
    pass


# PARAMETER FILE

def write_parameters(path, parameters):
    lines = []
    for name, value in parameters.items():
        if not NAME.match(name):
            raise ModelError(f"{name!r} is not a parameter name")
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is {value}")
        lines.append(f"{name} = {value:.7g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[1] != "=" or not NAME.match(words[0]):
            raise ModelError(f"{path.name} line {number} is not 'name = value'")
        try:
            value = float(words[2])
        except ValueError:
            raise ModelError(f"{path.name} line {number}: {words[2]!r} is not a number") from None
        if not math.isfinite(value) or words[0] in parameters:
            raise ModelError(f"{path.name} line {number}: {words[0]} is not finite or is given twice")
        parameters[words[0]] = value
    return parameters


# STIMULUS AND TRACE

def write_stimulus(path, points):
    """points: (time_ns, input, value) in any order of inputs, each input's times rising."""
    Path(path).write_text("".join(f"{time:.6f} {name} {value:.9g}\n" for time, name, value in points))


def read_trace(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time_ns", "vout_v", "iin_ma", "mode"]:
        raise ModelError(f"{path.name} has no trace header")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise ModelError(f"{path.name} holds a value that is not a number") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != 4 or not np.all(np.isfinite(table)):
        raise ModelError(f"{path.name} is not a trace of four finite columns")
    return {"time": table[:, 0] * 1e-9, "vout": table[:, 1], "iin": table[:, 2] * 1e-3, "mode": table[:, 3]}


# BUILD AND RUN

def build(folder):
    """Verilates the model and its testbench into folder; returns the executable."""
    folder = Path(folder)
    command = ["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-Wall", "-Wno-DECLFILENAME",
               "--top-module", TOP, "-Mdir", str(folder), *map(str, SOURCES)]
    done = subprocess.run(command, capture_output=True, text=True)
    binary = folder / f"V{TOP}"
    if done.returncode != 0 or not binary.is_file():
        raise ModelError(f"verilator failed:\n{done.stdout[-3000:]}{done.stderr[-3000:]}")
    return binary


def run(binary, parameters, stimulus, trace, cload_pf, stop_ns, step_ps=10, trace_ns=1):
    """Runs the model; returns the trace. A model that stops with an error raises ModelError with its message."""
    command = [str(binary), f"+parameters={parameters}", f"+stimulus={stimulus}", f"+trace={trace}",
               f"+cload_pf={cload_pf}", f"+stop_ns={stop_ns}", f"+step_ps={step_ps}", f"+trace_ns={trace_ns}"]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"the model stopped with exit code {done.returncode}:\n"
                         f"{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return read_trace(trace)
