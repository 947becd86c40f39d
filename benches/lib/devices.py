#!/usr/bin/env python3
"""Kit devices of a cell, counted through its subcircuits: each instance of an npn13G2, a MOSFET of the kit or an
rsil, rhigh or rppd resistor counts once (an m= or Nx= instance is one device to evaluate). A cap_cmim is a plain
capacitor in the transient and costs about nothing (known-here.md's per-device figures), so the budget of 600
(review R46) leaves it out; the walk still accepts it.

    python3 benches/lib/devices.py cells/*.sp              every cell of the files, and their sum
    python3 benches/lib/devices.py NETLIST CELL [CELL ...]  the named cells (the loop bench's count)
"""
import re
import sys

KIT = {"npn13g2", "rsil", "rhigh", "rppd", "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
FREE = {"cap_cmim"}   # kit devices outside the budget


def subckts(paths):
    """{subcircuit: [model or subcircuit name of each X instance]} of the SPICE files."""
    subs, cur = {}, None
    for path in paths:
        lines = []
        for line in open(path).read().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            toks = line.split(";")[0].split("$")[0].split()
            if not toks or toks[0].startswith("*"):
                continue
            key = toks[0].lower()
            if key == ".subckt":
                cur = toks[1].lower()
                subs[cur] = []
            elif key == ".ends":
                cur = None
            elif cur is not None and key[0] == "x":
                names = [t for t in toks[1:] if "=" not in t]
                subs[cur].append(names[-1].lower())
    return subs


def count(subs, name):
    n = 0
    for model in subs[name.lower()]:
        if model in KIT:
            n += 1
        elif model in FREE:
            continue
        elif model in subs:
            n += count(subs, model)
        else:
            raise SystemExit(f"devices: {name} uses {model}, which is neither a kit device nor a subcircuit here")
    return n


def lv_terminals(netlist, cell, prefix, nodes):
    """Every sg13_lv instance under `cell` in the SPICE file `netlist`, as its four node names flattened the way
    ngspice names them: `prefix` is the cell's instance path in the deck (for example "xdut."), `nodes` the deck's
    nodes on the cell's ports, in order. For the benches' largest-voltage checks (review R2)."""
    return [flat for model, flat in instances(netlist, cell, prefix, nodes) if model.startswith("sg13_lv")]


def tail_terminals(netlist, cell, prefix, nodes, bias="vbn"):
    """Every npn13G2 under `cell` whose base is the cell's port `bias` (the unit tails of docs/blocks.md), as
    (collector, emitter) flattened as in lv_terminals. For the benches' tail headroom (review R32)."""
    cell_ports = [n.lower() for n in nodes]
    top = _parse(netlist)[cell.lower()]["ports"]
    vb = cell_ports[top.index(bias.lower())]
    return [(flat[0], flat[2]) for model, flat in instances(netlist, cell, prefix, nodes)
            if model == "npn13g2" and flat[1] == vb]


def _parse(netlist):
    text = re.sub(r"\n\+", " ", open(netlist).read().lower())
    subs, cur = {}, None
    for line in text.splitlines():
        line = re.split(r"\s[$;]", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        tok = line.split()
        if tok[0] == ".subckt":
            ports = [t for t in tok[2:] if "=" not in t and t != "params:"]
            cur = subs.setdefault(tok[1], {"ports": ports, "lines": []})
        elif tok[0] == ".ends":
            cur = None
        elif cur is not None:
            cur["lines"].append(tok)
    return subs


def instances(netlist, cell, prefix, nodes):
    """Every kit-device instance under `cell`, as (model, its node names flattened as in lv_terminals)."""
    subs = _parse(netlist)
    found = []

    def walk(name, path, nodemap):
        for tok in subs[name]["lines"]:
            if not tok[0].startswith("x"):
                continue
            pos = [t for t in tok[1:] if "=" not in t]
            model, pins = pos[-1], pos[:-1]
            flat = [nodemap.get(n, path + n) for n in pins]
            if model in subs:
                walk(model, path + tok[0] + ".", dict(zip(subs[model]["ports"], flat)))
            else:
                found.append((model, flat))

    cell = cell.lower()
    walk(cell, prefix, dict(zip(subs[cell]["ports"], [n.lower() for n in nodes])))
    return found


def main(argv):
    files = [a for a in argv if a.endswith((".sp", ".spice", ".cir", ".lib"))]
    cells = [a for a in argv if a not in files]
    subs = subckts(files)
    if not cells:
        cells = [c for c in subs if not any(c in v for v in subs.values())]   # top-level cells
    total = 0
    for c in cells:
        n = count(subs, c)
        total += n
        print(f"{c} = {n}")
    print(f"total = {total}")


if __name__ == "__main__":
    main(sys.argv[1:])
