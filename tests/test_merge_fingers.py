import subprocess
import sys

from helpers import CASES, ROOT, near

sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402


def merged_devices(lines):
    devices = {}
    for line in lines:
        if line.startswith("X"):
            fields = line.split()
            values = dict(item.split("=") for item in fields[6:])
            devices[tuple(fields[1:5]) + (values["l"],)] = {key: merge_fingers.number(value) for key, value in values.items()}
    return devices


def test_merge_parallel_fingers():
    lines = merge_fingers.merge((CASES / "merge_fingers.spice").read_text().splitlines(keepends=True))
    devices = merged_devices(lines)
    assert len(devices) == 3, devices
    # drain and source ordered by name, so VIN is the drain of the merged device
    main = devices[("VIN", "x", "VOUT", "VIN", "0.4u")]
    near(main["w"], 12e-6, 1e-12, "width")
    near(main["ng"], 4, 0, "fingers")
    near(main["ad"], 2e-12 + 3e-12 + 2e-12, 1e-18, "drain area")
    near(main["as"], 1e-12 + 0.5e-12 + 1e-12, 1e-18, "source area")
    near(main["pd"], 5e-6 + 6e-6 + 5e-6, 1e-12, "drain perimeter")
    near(main["ps"], 4e-6 + 2e-6 + 4e-6, 1e-12, "source perimeter")
    assert ("VIN", "y", "VOUT", "VIN", "0.4u") in devices and ("VIN", "x", "VOUT", "VIN", "0.8u") in devices
    assert sum(line.startswith("Cw") for line in lines) == 2
    assert lines[-1].startswith(".ends")


def test_merge_garbled_fails(folder):
    text = (CASES / "merge_fingers.spice").read_text()
    for garbled in (text.replace(" w=3u l=0.4u pre_layout=0\nX4", " l=0.4u pre_layout=0\nX4"),
                    text.replace("ad=1p pd=4u as=2p ps=5u w=6u", "ad=1q pd=4u as=2p ps=5u w=6u"),
                    text.replace(".ends cell", "")):
        assert garbled != text
        try:
            merge_fingers.merge(garbled.splitlines(keepends=True))
        except merge_fingers.MergeError:
            continue
        raise AssertionError("no MergeError raised")
    code = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(folder / "missing.spice"),
                           str(folder / "out.spice")], capture_output=True).returncode
    assert code != 0
