import subprocess
import sys

import numpy as np

from helpers import ROOT, fails, near, write_raw

sys.path.insert(0, str(ROOT / "benches"))
import datasheet  # noqa: E402


def dc_run(folder, supply):
    for corner in datasheet.CORNERS:
        where = folder / "spec" / "dc" / corner
        where.mkdir(parents=True)
        for name, load in (("dc_fvf.raw", np.array([0.0, 0.3e-3, 0.6e-3])), ("dc_2st.raw", np.array([22e-3, 1e-3, 50e-6]))):
            write_raw(where / name, "DC transfer characteristic",
                      {"v(v-sweep)": load, "v(vout)": 1.2 - 0.1 * load, "i(vload)": load, "i(vin)": supply(load)})


# GROUND CURRENT

def test_ground_current_is_input_less_load(folder):
    dc_run(folder, lambda load: -(load + 50e-6 + 0.01 * load))
    curves = datasheet.load_curves(folder)
    load, vout, ground = curves["two-stage", "slow_cold"]
    near(ground[0], 50e-6 + 0.01 * 22e-3, 1e-9, "ground current at 22 mA")
    near(ground[2], 50e-6 + 0.01 * 50e-6, 1e-9, "ground current at 50 uA")
    near(vout[1], 1.2 - 0.1e-3, 1e-9, "VOUT at 1 mA")


def test_ground_current_without_input_current_fails(folder):
    dc_run(folder, lambda load: -load)
    for raw in folder.glob("spec/dc/tt/*.raw"):
        text = raw.read_text().replace("i(vin)", "i(vx)")
        raw.write_text(text)
    fails(datasheet.load_curves, folder)


# RUN FOLDER

def test_missing_run_folder_fails(folder):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "datasheet.py"), str(folder / "none"), "label", str(folder)],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "has no folder" in done.stderr
