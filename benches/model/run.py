#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.dont_write_bytecode = True  # the bench writes nothing outside SIGNOFF_DIR
HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(HERE))
import fit  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
from measure import read_raw, vector  # noqa: E402

VREF = 1.2  # the bench environment's reference
FORCE_HIGH = 1.2  # force inputs are 1.2 V logic
CLOAD_PF = 100
FIT_LIMIT = 0.25  # largest error of a channel fit, as a share of the current
FULL_LOAD = 20e-3


SUPPLIES = {"VIN": "VIN", "GND": "0"}
BIASES = {"pbias": "pbias", "vcasn": "vcasn", "bgood": "bgood"}  # and nbias, which is the IBIAS net
LEAF_NODES = {
    "ldo_bias": {**SUPPLIES, **BIASES, "IBIAS": "IBIAS", "VOUT": "VOUT"},
    "ldo_fvf": {**SUPPLIES, **BIASES, "nbias": "IBIAS", "VOUT": "VOUT", "VSNS": "VSNS", "VREF": "VREF", "x": "x",
                "en": "en", "enb": "enb", "vamp": "vctrl", "vctrl": "vctrl"},
    "ldo_stage2": {**SUPPLIES, "x": "x", "mg": "mg", "enb": "enb", "nbias": "IBIAS", "bgood": "bgood"},
    "ldo_modecmp": {**SUPPLIES, "VOUT": "VOUT", "isns": "isns", "nbias": "IBIAS", "bgood": "bgood", "FORCE_2ST": "0", "FORCE_FVF": "0",
                    "en": "en", "enb": "enb", "MODE": "MODE"},
    "ldo_pass": {**SUPPLIES, "VOUT": "VOUT", "VMAIN": "VOUT", "x": "x", "mg": "mg", "isns": "isns"},
    "ldo_routes": {"GND": "0", "x": "x", "mg": "mg", "isns": "isns", "en": "en", "enb": "enb", "IBIAS": "IBIAS", **BIASES},
}


class BenchError(Exception):
    pass


# ENVIRONMENT

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: the bench runs under signoff")
    return {name: os.environ[name] for name in names}


def subcircuit_ports(*paths):
    """Port lists of every .subckt in the files, continuation lines included."""
    ports = {}
    for path in paths:
        text = re.sub(r"\n\+", " ", Path(path).read_text())
        for line in text.splitlines():
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


class Decks:
    """Writes and runs this bench's ngspice decks in SIGNOFF_DIR, each on the corner's header and cells."""

    def __init__(self, settings):
        self.folder = Path(settings["SIGNOFF_DIR"])
        self.header = settings["SIGNOFF_HEADER"]
        self.netlist = settings["SIGNOFF_NETLIST"]
        self.vdd = float(settings["SIGNOFF_VDD"])
        self.ports = subcircuit_ports(self.netlist, ROOT / "cir" / "ldo.sp")

    def instance(self, name, cell, **nodes):
        """An instance line with its nodes given by port name, so that a changed port list stops the bench."""
        if cell not in self.ports:
            raise BenchError(f"{cell} is not among the cells of this run")
        ports = self.ports[cell]
        if set(ports) != set(nodes):
            raise BenchError(f"{cell} has the ports {' '.join(ports)}; the bench connects {' '.join(nodes)}")
        return f"{name} {' '.join(nodes[port] for port in ports)} {cell}"

    def leaves(self, *cells, **changes):
        """Instance lines of the leaves, wired as in cir/ldo.sp unless a cell's changes name other nodes."""
        lines = []
        for cell in cells:
            nodes = dict(LEAF_NODES[cell])
            nodes.update(changes.get(cell, {}))
            lines.append(self.instance(f"x{cell.removeprefix('ldo_')}", cell, **nodes))
        return "\n".join(lines)

    def run(self, name, title, body, top=False):
        includes = [self.header, self.netlist]
        if top:
            includes += [ROOT / "cir" / "ldo.sp", ROOT / "benches" / "fixture.sp"]
        text = "\n".join([title] + [f".include {path}" for path in includes] + [body.strip(), ".end", ""])
        (self.folder / f"{name}.sp").write_text(text)
        with open(self.folder / f"{name}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=log,
                                  stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise BenchError(f"ngspice stopped on {name}.sp with exit code {done.returncode}; see {name}.log")
        print(f"ran {name}.sp")

    def raw(self, name):
        return read_raw(self.folder / f"{name}.raw")


def control(commands):
    return "\n".join([".control", "set filetype=ascii"] + commands + [".endc"])


def mode_of(plot, name, index=-1):
    level = measure.mode_level(vector(plot, "v(mode)", name)[index], vector(plot, "v(vout)", name)[index])
    if level is None:
        raise BenchError(f"{name}: MODE is at neither level")
    return level


# REGULATOR: DC LEVELS AND QUIESCENT CURRENT

def regulator(decks):
    ldo = decks.instance("xldo", "ldo", VIN="VIN", GND="0", VOUT="VOUT", VSNS="VSNS", VREF="VREF", IBIAS="IBIAS",
                         FORCE_2ST="force_2st", FORCE_FVF="force_fvf", MODE="MODE")
    saved = "v(vout) i(vload) v(xldo.x) i(vin) v(mode)"
    body = f"""
vin VIN 0 dc {decks.vdd}
xenv VIN VREF IBIAS MODE 0 bench_env
{ldo}
vsense VSNS VOUT dc 0
cload VOUT 0 {CLOAD_PF}p
vforce_2st force_2st 0 dc 0
vforce_fvf force_fvf 0 dc {FORCE_HIGH}
vload VOUT load dc 0
xload load reference 0 load_sink
iload 0 reference dc 0
"""
    # The fixture's mirror gives ten times its reference, so the two-stage sweep reaches 22 mA.
    commands = [f"save {saved}",
                "dc iload 0 50u 5u", f"write regulator_fvf.raw {saved}",
                "alter vforce_fvf dc = 0", f"alter vforce_2st dc = {FORCE_HIGH}",
                "dc iload 2.2m 0 -0.1m", f"write regulator_2st.raw {saved}",
                "alter vforce_2st dc = 0",
                "tran 50n 10u", f"write iq_fvf.raw {saved}",
                f"alter vforce_2st dc = {FORCE_HIGH}",
                "tran 50n 10u", f"write iq_2st.raw {saved}"]
    decks.run("regulator", "Regulator levels against load and quiescent current, each mode held",
              body + control(commands), top=True)

    figures = {}
    for index, name in enumerate(("fvf", "2st")):
        plot = decks.raw(f"regulator_{name}")
        if any(mode_of(plot, name, point) != index for point in range(len(plot["v(vout)"]))):
            raise BenchError(f"the {name} sweep left its mode")
        load, vout, x = (vector(plot, key) for key in ("i(vload)", "v(vout)", "v(xldo.x)"))
        lightest = int(np.argmin(load))
        if load[lightest] > 1e-6:
            raise BenchError(f"the {name} sweep does not reach zero load")
        figures[f"offset_{name}_mv"] = (vout[lightest] - VREF) * 1e3
        figures[f"x_zero_{name}_v"] = x[lightest]
        figures[f"reg_x_{name}_mv_per_v"] = fit.line(x, vout)[0] * 1e3
        if name == "2st":
            if load.max() < FULL_LOAD:
                raise BenchError("the two-stage sweep does not reach 20 mA")
            ground = -vector(plot, "i(vin)") - load
            figures["ground_20ma_ua"] = measure.value_at(load, ground, FULL_LOAD) * 1e6
            figures["x_full_v"] = measure.value_at(load, x, FULL_LOAD)

        settled = decks.raw(f"iq_{name}")
        if mode_of(settled, f"iq_{name}") != index:
            raise BenchError(f"iq_{name}: the regulator is not in {name} mode")
        t = vector(settled, "time")
        figures[f"iq_{name}_ua"] = -measure.average(t, vector(settled, "i(vin)"), t[-1] - 5e-6, t[-1]) * 1e6
    return figures


# CONTROL STAGE: CONTROL CURRENT, MILLER BRANCH AND x CAPACITANCE

def control_stage(decks, levels, thermal):
    vdd = decks.vdd
    parts = decks.leaves("ldo_bias", "ldo_fvf", "ldo_stage2", "ldo_pass", ldo_pass={"VOUT": "vpass", "VMAIN": "vpass"})
    figures = {}
    for index, name in enumerate(("fvf", "2st")):
        vout = VREF + levels[f"offset_{name}_mv"] * 1e-3
        x = levels[f"x_zero_{name}_v"]
        body = f"""
vin VIN 0 dc {vdd}
ibias VIN IBIAS dc 2u
rbias VIN IBIAS 50meg
vref VREF 0 dc {VREF}
vout VOUT 0 dc {vout} ac 0
vpass vpass 0 dc {vout}
vsns VSNS 0 dc {vout}
vx x 0 dc {x} ac 1
vmg mg 0 dc {vdd}
ven en 0 dc {vdd if index else 0}
venb enb 0 dc {0 if index else vdd}
visns isns 0 dc 0.6
{parts}
"""
        # The sweep stops 0.4 V above the output, past the point where the cascode lets x charge at its largest current.
        sweep = "i(vx) i(vsns) i(vout)"
        small = "i(vx)"
        commands = [f"save {sweep}", f"dc vsns {vout - 0.3:.4f} {vout + 0.4:.4f} 5m",
                    f"write control_dc_{name}.raw {sweep}",
                    f"alter vsns dc = {vout}", "ac dec 10 100k 10meg", f"write control_xx_{name}.raw {small}",
                    "alter vx ac = 0", "alter vout ac = 1", "ac dec 10 100k 10meg",
                    f"write control_xo_{name}.raw {small}"]
        decks.run(f"control_{name}", f"Control stage in {name} mode, x and the output held",
                  body + control(commands))

        sweep_plot = decks.raw(f"control_dc_{name}")
        vsense = vector(sweep_plot, "v(v-sweep)")
        current = -vector(sweep_plot, "i(vsns)")
        charge = vector(sweep_plot, "i(vx)")
        figures[f"x_charge_max_{name}_ua"] = float(charge.max()) * 1e6
        if name == "fvf":
            figures["bleed_ua"] = -measure.value_at(vsense, vector(sweep_plot, "i(vout)"), vout) * 1e6

        # Fitted from 0.2 uA up to 0.15 V above the output, below where the cascode runs out of current
        keep = (current > 0.2e-6) & (vsense < vout + 0.15)
        ispec, von, slope, _, error = fit.fit_channel(vsense[keep] - VREF, np.full(keep.sum(), 10.0), current[keep],
                                                      thermal, mobility=False)
        if error > FIT_LIMIT:
            raise BenchError(f"the control current of {name} mode fits only within {error:.0%}")
        figures.update({f"ctrl_ispec_{name}_ua": ispec * 1e6, f"ctrl_von_{name}_mv": von * 1e3,
                        f"ctrl_slope_{name}": slope, f"ctrl_fit_{name}_pct": error * 100})
        gm = float(np.gradient(current, vsense)[np.argmin(np.abs(vsense - vout))])
        figures[f"gm_c_{name}_us"] = gm * 1e6

        # x held with the output at AC ground, then the output driven with x held
        own = decks.raw(f"control_xx_{name}")
        branch = decks.raw(f"control_xo_{name}")
        frequency = vector(own, "frequency").real

        def at(plot, where):
            values = vector(plot, "i(vx)")
            return complex(np.interp(math.log10(where), np.log10(frequency), values.real),
                           np.interp(math.log10(where), np.log10(frequency), values.imag))

        # R_Z at 5 MHz, near the frequencies of the step's first 100 ns; C_M at 1 MHz, where R_Z barely counts
        figures[f"zero_{name}_kohm"] = (1 / at(branch, 5e6)).real * 1e-3
        if name == "fvf":
            omega = 2 * math.pi * 1e6
            figures["miller_pf"] = -1 / (omega * (1 / at(branch, 1e6)).imag) * 1e12
            figures["x_cap_pf"] = -(at(own, 1e6) + at(branch, 1e6)).imag / omega * 1e12
    return figures


# MODE COMPARATOR: TRIPS AND DELAYS IN isns

def comparator(decks):
    vdd = decks.vdd
    parts = decks.leaves("ldo_bias", "ldo_modecmp")
    # Slow ramps 0.5 to 6 uA and back over 20 us each for the trips, then 1 to 20 uA and 20 to 0.2 uA in
    # 100 ns for the delays, as the pass current rises and falls in the load steps.
    body = f"""
vin VIN 0 dc {vdd}
ibias VIN IBIAS dc 2u
rbias VIN IBIAS 50meg
vout VOUT 0 dc {VREF}
iisns 0 isns pwl(0 0.5u 2u 0.5u 22u 6u 24u 6u 44u 0.5u 46u 0.5u 46.1u 1u 48u 1u 48.1u 20u 50u 20u 50.1u 0.2u 52u 0.2u)
cisns isns 0 30f
{parts}
cen en 0 50f
cenb enb 0 50f
cmode MODE 0 100f
.options trtol=1
"""
    saved = "v(en) v(isns)"
    commands = [f"save {saved}", "tran 20n 52u", f"write comparator.raw {saved}"]
    decks.run("comparator", "Mode comparator: trips on slow ramps of isns and delays on fast ones",
              body + control(commands))

    plot = decks.raw("comparator")
    t, en, isns = vector(plot, "time"), vector(plot, "v(en)"), vector(plot, "v(isns)")
    half = vdd / 2
    up, down = fit.first_rise(t, en, half, 2e-6), fit.first_rise(t, -en, -half, 24e-6)
    fast_up, fast_down = fit.first_rise(t, en, half, 48e-6), fit.first_rise(t, -en, -half, 50e-6)
    if not (up < 22e-6 and down < 44e-6 and fast_up < 50e-6):
        raise BenchError("the comparator missed a trip on the ramps of isns")
    trip_up = fit.ramp_level(up, 2e-6, 22e-6, 0.5e-6, 6e-6)
    trip_dn = fit.ramp_level(down, 24e-6, 44e-6, 6e-6, 0.5e-6)
    return {"trip_up_isns_ua": trip_up * 1e6, "trip_dn_isns_ua": trip_dn * 1e6,
            "isns_up_v": measure.value_at(t, isns, up), "isns_dn_v": measure.value_at(t, isns, down),
            "cmp_delay_up_ns": (fast_up - 48e-6 - (trip_up - 1e-6) / 19e-6 * 100e-9) * 1e9,
            "cmp_delay_dn_ns": (fast_down - 50e-6 - (20e-6 - trip_dn) / 19.8e-6 * 100e-9) * 1e9}


# PASS DEVICES: CURRENT AGAINST GATE, MIRROR AND SENSE RATIOS

def pass_devices(decks, vout, sensing, thermal):
    vdd = decks.vdd
    part = decks.leaves("ldo_pass")
    body = f"""
vin VIN 0 dc {vdd}
vout VOUT 0 dc {vout}
vx x 0 dc {vdd}
vmg mg 0 dc {vdd}
visns isns 0 dc {sensing["isns_up_v"]}
{part}
"""
    saved = "i(vout) i(vmg) i(visns)"
    # Each device swept alone with the other's gate at VIN, at the output level and 0.1 V below VIN
    commands = [f"save {saved}",
                f"dc vx {vdd} 0 -10m", f"write pass_sub_up.raw {saved}",
                f"alter visns dc = {sensing['isns_dn_v']}",
                f"dc vx {vdd} 0 -10m", f"write pass_sub_dn.raw {saved}",
                f"alter vout dc = {vdd - 0.1}",
                f"dc vx {vdd} 0 -10m", f"write pass_sub_triode.raw {saved}",
                f"alter vx dc = {vdd}",
                f"dc vmg {vdd} 0 -10m", f"write pass_main_triode.raw {saved}",
                f"alter vout dc = {vout}",
                f"dc vmg {vdd} 0 -10m", f"write pass_main.raw {saved}"]
    decks.run("pass", "Pass devices: current against gate voltage, with the sense copies",
              body + control(commands))

    figures = {}
    for device, saturated, gate in (("sub", "pass_sub_up", "x"), ("main", "pass_main", "mg")):
        points = []
        for name, vsd in ((saturated, vdd - vout), (f"pass_{device}_triode", 0.1)):
            plot = decks.raw(name)
            gate_voltage = vector(plot, "v(v-sweep)")
            drain = np.full(gate_voltage.size, vsd)
            points.append(np.column_stack([vdd - gate_voltage, drain, vector(plot, "i(vout)")]))
        table = np.vstack(points)
        # From 1 uA to 40 mA, which covers each device's share of the load at any gate drive the loop uses
        table = table[(table[:, 2] > 1e-6) & (table[:, 2] < 40e-3)]
        ispec, vth, slope, theta, error = fit.fit_channel(table[:, 0], table[:, 1], table[:, 2], thermal)
        if error > FIT_LIMIT:
            raise BenchError(f"the channel of M_{device.upper()} fits only within {error:.0%}")
        figures.update({f"{device}_ispec_ma": ispec * 1e3, f"{device}_vth_v": vth, f"{device}_slope": slope,
                        f"{device}_theta_per_v": theta, f"{device}_fit_pct": error * 100})

    main = decks.raw("pass_main")
    current, diode = vector(main, "i(vout)"), vector(main, "i(vmg)")
    conducting = current > 1e-6
    if np.any(np.diff(current[conducting]) <= 0):
        raise BenchError("M_MAIN's current does not rise along the sweep of mg")
    figures["main_ratio"] = float(np.interp(math.log(FULL_LOAD / 4), np.log(current[conducting]),
                                            current[conducting] / diode[conducting]))

    # Trips as M_SUB currents, each where the sense copy carries the comparator's trip at its isns voltage
    for direction in ("up", "dn"):
        plot = decks.raw(f"pass_sub_{direction}")
        gate, current, sensed = (vector(plot, key) for key in ("v(v-sweep)", "i(vout)", "i(visns)"))
        trip = sensing[f"trip_{direction}_isns_ua"] * 1e-6
        at_trip = measure.value_at(gate, current, fit.first_crossing(gate, sensed, trip))
        figures[f"trip_{direction}_ma"] = at_trip * 1e3
        figures[f"sense_ratio_{direction}"] = at_trip / trip
    return figures


# STAGE 2: SINK AGAINST M_SUB CURRENT, OFFSET AND KEEPER

def stage2(decks, vout, devices, thermal):
    vdd = decks.vdd
    sub = [devices[f"sub_{key}"] for key in ("ispec_ma", "vth_v", "slope", "theta_per_v")]
    sub[0] *= 1e-3
    main = [devices[f"main_{key}"] for key in ("ispec_ma", "vth_v", "slope", "theta_per_v")]
    main[0] *= 1e-3
    parts = decks.leaves("ldo_bias", "ldo_stage2", "ldo_pass")
    # mg is held where M_MAIN carries half the full load, so the mirror and I_off stay saturated
    mg = vdd - fit.gate_for_current(FULL_LOAD / 2, *main, vdd - vout, thermal)
    x_high = vdd - fit.gate_for_current(10e-6, *sub, vdd - vout, thermal)
    x_low = vdd - fit.gate_for_current(5e-3, *sub, vdd - vout, thermal)
    body = f"""
vin VIN 0 dc {vdd}
ibias VIN IBIAS dc 2u
rbias VIN IBIAS 50meg
vout VOUT 0 dc {vout}
venb enb 0 dc 0
vx x 0 dc {vdd}
vmg mg 0 dc {mg:.4f}
visns isns 0 dc 0.6
{parts}
"""
    saved = "i(vmg)"
    commands = [f"save {saved}",
                f"dc vx {x_high:.4f} {x_low:.4f} -5m", f"write stage2_on.raw {saved}",
                f"alter venb dc = {vdd}",
                f"dc vx {x_high:.4f} {x_low:.4f} -5m", f"write stage2_off.raw {saved}",
                f"alter vx dc = {vdd}", f"alter vmg dc = {vdd}",
                "op", f"write stage2_keeper.raw {saved}"]
    decks.run("stage2", "Stage 2: sink current against the M_SUB current, with mg held",
              body + control(commands))

    on, off = decks.raw("stage2_on"), decks.raw("stage2_off")
    x = vector(on, "v(v-sweep)")
    if not np.allclose(x, vector(off, "v(v-sweep)")):
        raise BenchError("the two stage 2 sweeps ran at different points")
    sink_less_offset = vector(off, "i(vmg)") - vector(on, "i(vmg)")
    sub_current = fit.channel(vdd - x, vdd - vout, *sub, thermal)
    keep = (sub_current > 0.1e-3) & (sub_current < 4e-3)
    gain, intercept = fit.line(sub_current[keep], sink_less_offset[keep])
    keeper = -float(vector(decks.raw("stage2_keeper"), "i(vmg)")[0])
    if not (gain > 0 and -intercept > 0 and keeper > 0):
        raise BenchError(f"stage 2 reads a gain of {gain:g}, I_off of {-intercept:g} A and a keeper of {keeper:g} A")
    return {"stage2_gain": gain, "stage2_offset_ua": -intercept * 1e6, "keeper_na": keeper * 1e9,
            "entry_sub_ma": -intercept / gain * 1e3}


# MODE CHANGE WITH x HELD: KICK ON x AND M_MAIN'S TAKEOVER

def handover(decks, vout, figures, thermal):
    vdd = decks.vdd
    sub = [figures[f"sub_{key}"] for key in ("ispec_ma", "vth_v", "slope", "theta_per_v")]
    sub[0] *= 1e-3
    main = [figures[f"main_{key}"] for key in ("ispec_ma", "vth_v", "slope", "theta_per_v")]
    main[0] *= 1e-3
    entry = figures["entry_sub_ma"] * 1e-3
    x = vdd - fit.gate_for_current(2 * entry, *sub, vdd - vout, thermal)
    x_trip = vdd - fit.gate_for_current(figures["trip_up_ma"] * 1e-3, *sub, vdd - vout, thermal)
    parts = decks.leaves("ldo_bias", "ldo_fvf", "ldo_stage2", "ldo_modecmp", "ldo_pass", "ldo_routes",
                         ldo_modecmp={"FORCE_FVF": "FORCE_FVF"}, ldo_pass={"VMAIN": "VMAIN"})
    # x is held where M_SUB carries twice the entry current, then where it carries the rising trip current,
    # and FORCE_FVF lets the comparator go at 2 us.
    body = f"""
vin VIN 0 dc {vdd}
ibias VIN IBIAS dc 2u
rbias VIN IBIAS 50meg
vref VREF 0 dc {VREF}
vout VOUT 0 dc {vout}
vsns VSNS 0 dc {vout}
vmain VMAIN 0 dc {vout}
vx x 0 dc {x:.5f}
vforce FORCE_FVF 0 pwl(0 {FORCE_HIGH} 2u {FORCE_HIGH} 2.001u 0)
{parts}
cmode MODE 0 100f
"""
    saved = "i(vx) i(vmain) v(en)"
    commands = [f"save {saved}", "tran 0.2n 2.4u 0 0.2n", f"write handover.raw {saved}",
                f"alter vx dc = {x_trip:.5f}", "tran 0.2n 2.4u 0 0.2n", f"write handover_trip.raw {saved}"]
    decks.run("handover", "Mode change with x and the output held", body + control(commands))

    plot = decks.raw("handover")
    t, charge, main_current, en = (vector(plot, key) for key in ("time", "i(vx)", "i(vmain)", "v(en)"))
    start = fit.first_rise(t, en, vdd / 2, 2e-6)
    kick, kick_time = fit.kick(t, charge, start)
    takeover = fit.first_rise(t, main_current, entry, start) - start
    plot = decks.raw("handover_trip")
    t, charge, en = (vector(plot, key) for key in ("time", "i(vx)", "v(en)"))
    kick_trip, _ = fit.kick(t, charge, fit.first_rise(t, en, vdd / 2, 2e-6))

    # The model's mg node moves from its idle level to the entry current under the same drive
    keeper = figures["keeper_na"] * 1e-9
    drive = figures["stage2_gain"] * 2 * entry - figures["stage2_offset_ua"] * 1e-6 + keeper
    ratio = figures["main_ratio"]

    def diode(vsg):
        return float(fit.channel(vsg, vsg, *main, thermal)) / ratio
    idle = fit.gate_for_current(keeper * ratio, *main, None, thermal)
    entered = fit.gate_for_current(entry, *main, vdd - vout, thermal)
    mg_cap = takeover / fit.settle_integral(drive, diode, idle, entered)
    return {"kick_trip_ua": kick_trip * 1e6, "kick_ua": kick * 1e6, "kick_ns": kick_time * 1e9,
            "takeover_ns": takeover * 1e9, "mg_cap_pf": mg_cap * 1e12}


# STEP: TRANSISTORS

def step(decks):
    ldo = decks.instance("xldo", "ldo", VIN="VIN", GND="0", VOUT="VOUT", VSNS="VSNS", VREF="VREF", IBIAS="IBIAS",
                         FORCE_2ST="0", FORCE_FVF="0", MODE="MODE")
    body = f"""
vin VIN 0 dc {decks.vdd}
xenv VIN VREF IBIAS MODE 0 bench_env
{ldo}
vsense VSNS VOUT dc 0
cload VOUT 0 {CLOAD_PF}p
vload VOUT load dc 0
xload load reference 0 load_sink
vlref drive reference dc 0
iload 0 drive pwl(0 0 10u 0 11u 2m)
"""
    saved = "v(vout) v(mode) i(vload) i(vlref)"
    commands = [f"save {saved}", "tran 1n 12.5u 0 2n", f"write step.raw {saved}"]
    decks.run("step", "Regulator load step from 0 to 20 mA with a 1 us edge", body + control(commands),
              top=True)
    plot = decks.raw("step")
    t, vout, load = vector(plot, "time"), vector(plot, "v(vout)"), vector(plot, "i(vload)")
    named = measure.first_change(t, vector(plot, "i(vlref)"))
    edge = measure.load_edge(t, load, (named - 1e-6, named), (t[-1] - 0.5e-6, t[-1]))[0]
    if mode_of(plot, "step") != 1:
        raise BenchError("the transistors end the step in FVF mode")
    return t, load, edge, measure.undershoot(t, vout, edge)


# STEP: MODEL

PARAMETERS = ["temperature_c", "bleed_ua", "offset_fvf_mv", "offset_2st_mv", "x_zero_fvf_v", "x_zero_2st_v",
              "reg_x_fvf_mv_per_v", "reg_x_2st_mv_per_v", "ctrl_ispec_fvf_ua", "ctrl_von_fvf_mv",
              "ctrl_slope_fvf", "ctrl_ispec_2st_ua", "ctrl_von_2st_mv", "ctrl_slope_2st", "x_charge_max_fvf_ua",
              "x_charge_max_2st_ua", "miller_pf", "zero_fvf_kohm", "zero_2st_kohm", "x_cap_pf", "sub_ispec_ma",
              "sub_vth_v", "sub_slope", "sub_theta_per_v", "main_ispec_ma", "main_vth_v", "main_slope",
              "main_theta_per_v", "main_ratio", "stage2_gain", "stage2_offset_ua", "keeper_na", "mg_cap_pf",
              "kick_trip_ua", "kick_ua", "kick_ns", "trip_up_ma", "trip_dn_ma", "cmp_delay_up_ns",
              "cmp_delay_dn_ns", "iq_fvf_ua", "iq_2st_ua", "ground_20ma_ua"]


def model_step(folder, parameters, vdd, t, load, edge):
    parameter_file, stimulus_file, trace_file = (folder / name for name in
                                                 ("model_parameters.txt", "model_stimulus.txt", "model_trace.txt"))
    model.write_parameters(parameter_file, {name: parameters[name] for name in PARAMETERS})
    rising = np.concatenate(([True], np.diff(t) > 0))
    points = [(0.0, "vin", vdd), (0.0, "vref", VREF), (0.0, "ibias", 1), (0.0, "force_2st", 0), (0.0, "force_fvf", 0)]
    points += [(time * 1e9, "load_ma", current * 1e3) for time, current in zip(t[rising], load[rising])]
    model.write_stimulus(stimulus_file, points)
    binary = model.build(folder / "model_build")
    trace = model.run(binary, parameter_file, stimulus_file, trace_file, CLOAD_PF, t[-1] * 1e9, trace_ns=0.5)
    if trace["mode"][-1] != 1:
        raise BenchError("the model ends the step in FVF mode")
    return measure.undershoot(trace["time"], trace["vout"], edge)


# MAIN

def main():
    settings = environment()
    decks = Decks(settings)
    thermal = fit.thermal_voltage(float(settings["SIGNOFF_TEMP"]))
    figures = {"temperature_c": float(settings["SIGNOFF_TEMP"])}
    figures.update(regulator(decks))
    figures.update(control_stage(decks, figures, thermal))
    figures.update(comparator(decks))
    vout = VREF + figures["offset_fvf_mv"] * 1e-3
    figures.update(pass_devices(decks, vout, figures, thermal))
    figures.update(stage2(decks, VREF + figures["offset_2st_mv"] * 1e-3, figures, thermal))
    figures.update(handover(decks, vout, figures, thermal))

    t, load, edge, transistor = step(decks)
    modelled = model_step(decks.folder, figures, decks.vdd, t, load, edge)
    for name, value in figures.items():
        measure.figure(name, value)
    measure.figure("undershoot_transistor_mv", transistor * 1e3)
    measure.figure("undershoot_model_mv", modelled * 1e3)
    measure.figure("undershoot_err_pct", 100 * abs(modelled - transistor) / transistor)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, measure.MeasureError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
