import subprocess
import sys

import pytest

from helpers import ROOT, near

sys.path.insert(0, str(ROOT / "layout"))
import route_loads  # noqa: E402

NETS = " ".join(route_loads.ROUTES)


def write_case(folder, top_x=40e-15, block_x=5e-15, block_ports="GND a x"):
    top = [f".subckt ldo VIN GND {NETS}"]
    top += [f"Cw{index} {net} GND 1e-15" for index, net in enumerate(route_loads.ROUTES)]
    top += [f"Cw90 x GND {top_x - 11e-15:g}", "Cw91 x mg 10e-15", ".ends"]
    (folder / "top.spice").write_text("\n".join(top) + "\n")
    (folder / "top.sp").write_text("* top\n.subckt ldo VIN GND x mg\nxa GND VIN x blocka $ a block\n"
                                   "xr GND x mg ldo_routes\n.ends\n")
    (folder / "a.spice").write_text(f".subckt blocka {block_ports}\nCw0 x GND {block_x:g}\nCw1 a GND 3e-15\n.ends\n")


def loads(folder):
    return route_loads.route_loads(folder / "top.spice", folder / "top.sp", {"blocka": folder / "a.spice"})


def test_route_is_top_less_block(folder):
    write_case(folder)
    result = loads(folder)
    near(result["x"], 35e-15, 1e-18, "x route")
    near(result["mg"], 11e-15, 1e-18, "mg route, coupling to x counted on both nets")
    near(result["en"], 1e-15, 1e-18, "en route, no block holds it")


def test_block_larger_than_top_fails(folder):
    write_case(folder, top_x=12e-15, block_x=20e-15)
    with pytest.raises(route_loads.RouteError):
        loads(folder)


def test_port_count_mismatch_fails(folder):
    write_case(folder, block_ports="GND a x extra")
    with pytest.raises(route_loads.RouteError):
        loads(folder)


def test_missing_netlist_fails(folder):
    write_case(folder)
    (folder / "a.spice").unlink()
    with pytest.raises(route_loads.RouteError):
        loads(folder)


def test_garbled_capacitor_fails(folder):
    write_case(folder)
    (folder / "top.spice").write_text((folder / "top.spice").read_text().replace("Cw91 x mg 10e-15", "Cw91 x mg ten"))
    with pytest.raises(route_loads.RouteError):
        loads(folder)


def test_writes_routes_subcircuit(folder):
    write_case(folder)
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "route_loads.py"), str(folder / "routes.sp"), "run r1",
                           str(folder / "top.spice"), str(folder / "top.sp"), f"blocka={folder / 'a.spice'}"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    text = (folder / "routes.sp").read_text()
    assert "from run r1" in text and "cx x GND 35.0f" in text and text.rstrip().endswith(".ends ldo_routes")
