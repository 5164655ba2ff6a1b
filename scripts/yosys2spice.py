#!/usr/bin/env python3
"""Write a Yosys JSON netlist of sg13g2 standard cells as a SPICE subcircuit.

Each instance lists its nets in the port order of the kit's own .subckt line (taken from the
kit's sg13g2_stdcell.spice), matched by pin name; VDD and VSS go to the subcircuit's supplies.

usage: yosys2spice.py NETLIST.json STDCELL.spice OUT.sp [--top seq] [--ports VDD VSS CLK ...]
"""
import argparse
import json
import re
import sys

SUPPLIES = ("VDD", "VSS")


def read_subckts(path):
    """Return {cell: [port, ...]} from the .subckt lines of a SPICE library."""
    ports = {}
    with open(path) as f:
        lines = f.read().splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.lower().startswith(".subckt"):
            toks = line.split()
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                toks += lines[i][1:].split()
            ports[toks[1]] = [t for t in toks[2:] if "=" not in t]
        i += 1
    return ports


def net_names(module):
    """Map each bit id to one net name: ports first, then public names, then generated ones."""
    names = {}
    for pname, p in module["ports"].items():
        for k, b in enumerate(p["bits"]):
            names[b] = pname if len(p["bits"]) == 1 else f"{pname}_{k}"
    ranked = sorted(module["netnames"].items(), key=lambda kv: (kv[1].get("hide_name", 0), kv[0]))
    for nname, n in ranked:
        base = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", nname.lstrip("\\$"))
        for k, b in enumerate(n["bits"]):
            if isinstance(b, int) and b not in names:
                if n.get("hide_name", 0):
                    names[b] = f"n{b}"
                else:
                    names[b] = base if len(n["bits"]) == 1 else f"{base}_{k}"
    return names


def convert(netlist, lib, top, port_order):
    mod = netlist["modules"].get(top)
    if mod is None:
        raise SystemExit(f"yosys2spice: module {top} not in the netlist")
    names = net_names(mod)
    lower = {}
    for n in set(names.values()):
        if n.lower() in lower and lower[n.lower()] != n:
            raise SystemExit(f"yosys2spice: nets {n} and {lower[n.lower()]} differ only in case")
        lower[n.lower()] = n
    for p in port_order:
        if p not in SUPPLIES and p not in mod["ports"]:
            raise SystemExit(f"yosys2spice: port {p} is not a port of {top}")
    for p in mod["ports"]:
        if p not in port_order:
            raise SystemExit(f"yosys2spice: port {p} of {top} missing from --ports")
    out = []
    for idx, (iname, cell) in enumerate(sorted(mod["cells"].items())):
        ctype = cell["type"]
        if ctype not in lib:
            raise SystemExit(f"yosys2spice: cell {ctype} ({iname}) not in the SPICE library")
        conns = cell["connections"]
        nets = []
        for pin in lib[ctype]:
            if pin in SUPPLIES:
                nets.append(pin)
                continue
            bits = conns.get(pin)
            if bits is None or len(bits) != 1:
                raise SystemExit(f"yosys2spice: {iname} ({ctype}) pin {pin} is not connected")
            b = bits[0]
            if not isinstance(b, int):
                raise SystemExit(f"yosys2spice: {iname} ({ctype}) pin {pin} tied to constant {b}; map constants to tie cells")
            nets.append(names[b])
        extra = set(conns) - set(lib[ctype])
        if extra:
            raise SystemExit(f"yosys2spice: {iname} ({ctype}) pins {sorted(extra)} not in the SPICE cell")
        out.append(f"Xc{idx} {' '.join(nets)} {ctype}")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("library")
    ap.add_argument("out")
    ap.add_argument("--top", default="seq")
    ap.add_argument("--ports", nargs="+", default=["VDD", "VSS", "CLK", "EN", "RST", "VALID"])
    a = ap.parse_args(argv)
    with open(a.netlist) as f:
        netlist = json.load(f)
    lib = read_subckts(a.library)
    body = convert(netlist, lib, a.top, a.ports)
    with open(a.out, "w") as f:
        f.write(f"* {a.top}: synthesised from rtl/{a.top}.sv to sg13g2_stdcell (yosys2spice.py)\n")
        f.write(f"* {len(body)} cells; instances in the port order of the kit's .subckt lines\n")
        f.write(f".subckt {a.top} {' '.join(a.ports)}\n")
        f.write("\n".join(body) + "\n")
        f.write(f".ends {a.top}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
