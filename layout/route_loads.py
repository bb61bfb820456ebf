#!/usr/bin/env python3
"""Writes cir/ldo_routes.sp from the extracted top level less what each block's own extraction holds."""
import sys
from pathlib import Path

ROUTES = ("x", "mg", "isns", "en", "enb", "IBIAS", "pbias", "vcasn", "bgood")  # IBIAS is the blocks' nbias


class RouteError(Exception):
    pass


def cards(path):
    path = Path(path)
    if not path.is_file():
        raise RouteError(f"{path} is missing")
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def net_capacitance(path):
    """Total extracted capacitance on each net (to ground and to every other net), in F, and the ports."""
    totals, ports = {}, None
    for card in cards(path):
        words = card.split()
        if words[0].lower() == ".subckt" and ports is None:
            ports = words[2:]
        elif words[0][0] in "cC" and len(words) >= 4:
            try:
                value = float(words[3])
            except ValueError:
                raise RouteError(f"{Path(path).name}: unreadable capacitor {card!r}") from None
            for net in words[1:3]:
                totals[net] = totals.get(net, 0.0) + value
    if ports is None:
        raise RouteError(f"{Path(path).name} holds no .subckt line")
    return totals, ports


def instances(top_schematic):
    """(block, [nets in the block's port order]) for every block instance of the top level."""
    found = []
    for card in cards(top_schematic):
        words = card.split("$")[0].split()
        if words[0][0] in "xX":
            found.append((words[-1], words[1:-1]))
    if not found:
        raise RouteError(f"{top_schematic} instantiates no block")
    return found


def route_loads(top_netlist, top_schematic, block_netlists):
    """Capacitance of each route net in the top level beyond what the blocks' own extractions hold."""
    top, _ = net_capacitance(top_netlist)
    pins = []   # (capacitance on a block's port, top-level net wired to it)
    for block, nets in instances(top_schematic):
        if block not in block_netlists:
            continue
        totals, ports = net_capacitance(block_netlists[block])
        if len(ports) != len(nets):
            raise RouteError(f"{block} has {len(ports)} ports, the top level wires {len(nets)}")
        pins += [(totals.get(port, 0.0), wired) for port, wired in zip(ports, nets)]
    loads = {}
    for net in ROUTES:
        if net not in top:
            raise RouteError(f"the top level's netlist has no net {net}")
        inside = sum(value for value, wired in pins if wired == net)
        loads[net] = top[net] - inside
        if loads[net] < 0:
            raise RouteError(f"net {net}: the blocks hold {inside * 1e15:.1f} fF, more than the top level's {top[net] * 1e15:.1f} fF")
    return loads


def main(arguments):
    if len(arguments) < 4:
        print("usage: route_loads.py OUT LABEL TOP_NETLIST TOP_SCHEMATIC BLOCK=NETLIST ...", file=sys.stderr)
        return 2
    out, label, top_netlist, top_schematic = arguments[:4]
    blocks = dict(argument.split("=", 1) for argument in arguments[4:])
    try:
        loads = route_loads(top_netlist, top_schematic, blocks)
    except RouteError as error:
        print(f"route_loads.py: {error}", file=sys.stderr)
        return 1
    lines = [f"* capacitance of the routes between the blocks, from {label}",
             "* Written by layout/route_loads.py (make route-loads): each net's extracted capacitance in the drawn",
             "* top level less what the blocks' own extractions hold on their pins.",
             ".subckt ldo_routes GND " + " ".join(ROUTES)]
    lines += [f"c{net} {net} GND {loads[net] * 1e15:.1f}f" for net in ROUTES]
    lines.append(".ends ldo_routes")
    Path(out).write_text("\n".join(lines) + "\n")
    for net in ROUTES:
        print(f"{net} = {loads[net] * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
