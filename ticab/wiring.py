"""Drawn wiring between the leaves against the estimated wire loads.

The benches of signoff/ticab.toml load each net between leaves with the capacitor cw_NET of
netlist/ticab_analog.spice or netlist/ticab_core.spice. The top cell's extraction holds the same
nets with the leaves' own parasitics, so the wiring is the top's capacitance on a net less what
each leaf's extraction puts on the port that joins it. Run as a command bench of
signoff/ticab_analog.toml, after `make extract` has written the leaves' extractions.
"""

import os
import re
import sys
from collections import defaultdict
from pathlib import Path

from ticab.measure import netlist_lines

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = (ROOT / "netlist" / "ticab_analog.spice", ROOT / "netlist" / "ticab_core.spice")
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
TOP = "ticab_analog"


def value(text):
    """A SPICE number such as 15f or 1.3e-15, in farads."""
    match = VALUE.fullmatch(text.strip())
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"not a capacitance: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def subcircuits(text):
    """Ports and element lines of every subcircuit in a netlist, by name."""
    found = {}
    current = None
    for line in netlist_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise ValueError(f"subcircuit without a name: {line!r}")
            current = words[1]
            found[current] = {"ports": words[2:], "lines": []}
        elif head == ".ends":
            current = None
        elif current is not None:
            found[current]["lines"].append(words)
    return found


def net_capacitance(lines):
    """Sum of the capacitors on each node of a subcircuit, a capacitor between two nodes counted on both."""
    total = defaultdict(float)
    for words in lines:
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise ValueError(f"capacitor line without a value: {' '.join(words)!r}")
        farads = value(words[3])
        for node in words[1:3]:
            total[node] += farads
    return dict(total)


def flatten(definitions, cell, nets, prefix, leaves):
    """Leaf ports and estimated wire loads under a subcircuit, with nets named as in a flat extraction.

    Returns ([(leaf, port, net)], {net: farads}); a net inside instance x1 is named x1_net.
    """
    joined = []
    loads = {}

    def name(net):
        return nets.get(net, f"{prefix}{net}")

    for words in definitions[cell]["lines"]:
        head = words[0].lower()
        if head.startswith("cw_"):
            if len(words) < 4:
                raise ValueError(f"wire load without a value: {' '.join(words)!r}")
            loads[name(words[1])] = value(words[3])
        if not head.startswith("x"):
            continue
        child, actual = words[-1], [name(net) for net in words[1:-1]]
        formal = definitions[child]["ports"] if child in definitions else leaves.get(child, {}).get("ports")
        if formal is None:
            raise ValueError(f"{words[0]}: no extraction of {child}")
        if len(formal) != len(actual):
            raise ValueError(f"{words[0]}: {len(actual)} nets for the {len(formal)} ports of {child}")
        if child in definitions:
            more, more_loads = flatten(definitions, child, dict(zip(formal, actual)), f"{prefix}{words[0]}_", leaves)
            joined += more
            loads.update(more_loads)
        else:
            joined += [(child, port, net) for port, net in zip(formal, actual)]
    return joined, loads


def wiring(top_text, leaf_texts, netlist_texts):
    """Drawn wiring and estimate of each estimated net, in farads, as {net: (wiring, estimate)}."""
    definitions = {}
    for text in netlist_texts:
        definitions.update(subcircuits(text))
    if TOP not in definitions:
        raise ValueError(f"no subcircuit {TOP} in the netlists")
    leaves = {}
    for cell, text in leaf_texts.items():
        found = subcircuits(text)
        if cell not in found:
            raise ValueError(f"the extraction of {cell} holds no subcircuit {cell}")
        leaves[cell] = found[cell]
    extracted = subcircuits(top_text)
    if TOP not in extracted:
        raise ValueError(f"the top extraction holds no subcircuit {TOP}")

    # Take the leaves' own share off the top's capacitance on each net
    top = net_capacitance(extracted[TOP]["lines"])
    own = {cell: net_capacitance(leaf["lines"]) for cell, leaf in leaves.items()}
    nets = {port: port for port in definitions[TOP]["ports"]}
    joined, loads = flatten(definitions, TOP, nets, "", leaves)
    shares = defaultdict(float)
    for cell, port, net in joined:
        shares[net] += own[cell].get(port, 0.0)
    result = {}
    for net, estimate in loads.items():
        if net not in top:
            raise ValueError(f"net {net} is not in the top extraction")
        result[net] = (top[net] - shares[net], estimate)
    if not result:
        raise ValueError("no estimated wire loads")
    return result


def worst(result):
    """Net whose drawn wiring is the largest share of its estimate, with that ratio."""
    if not result:
        raise ValueError("no nets to compare")
    for net, (_, estimate) in result.items():
        if estimate <= 0:
            raise ValueError(f"estimate of {net} is not positive")
    net = max(sorted(result), key=lambda net: result[net][0] / result[net][1])
    return net, result[net][0] / result[net][1]


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise SystemExit("wiring: SIGNOFF_NETLIST is not set")
    top_text = Path(netlist).read_text()
    definitions = {}
    for path in NETLISTS:
        definitions.update(subcircuits(path.read_text()))

    # Read each leaf's extraction
    cells = set()
    for definition in definitions.values():
        cells |= {words[-1] for words in definition["lines"] if words[0].lower().startswith("x")}
    leaf_texts = {}
    for cell in sorted(cells - set(definitions)):
        path = ROOT / "build" / "extracted" / f"{cell}.spice"
        if not path.is_file():
            raise SystemExit(f"wiring: {path.relative_to(ROOT)} is missing; run make extract")
        leaf_texts[cell] = path.read_text()

    print(f"wiring: comparing {len(cells - set(definitions))} leaves' extractions with the top's")
    result = wiring(top_text, leaf_texts, [path.read_text() for path in NETLISTS])
    for net, (drawn, estimate) in sorted(result.items()):
        print(f"wiring: {net:12s} drawn {drawn * 1e15:7.2f} fF, estimated {estimate * 1e15:7.2f} fF")
    net, ratio = worst(result)
    print(f"wiring: worst net {net}")
    print(f"load_ratio = {ratio:.4g}")
    print(f"drawn_total_ff = {sum(drawn for drawn, _ in result.values()) * 1e15:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        sys.exit(1)
