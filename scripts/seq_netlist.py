#!/usr/bin/env python3
"""The sequencer's routed netlist as a SPICE subcircuit of kit cells.

    python3 scripts/seq_netlist.py write RESULTS OUT.spice
    python3 scripts/seq_netlist.py check RESULTS COMMITTED.spice

RESULTS is the flow's results folder (6_final.v, 6_final.def). `write` reads the routed Verilog and the
kit's cell SPICE and writes subcircuit gempix_seq with every instance in the kit's port order, VPWR and
VPB on VDDD, VGND and VNB on VSSD. Physical-only cells of the DEF (taps, decaps, fill) are kept when the
kit gives them devices. `check` builds the same netlist and compares its cell list with the committed
file's, exiting non-zero on any difference.
"""
import os
import re
import sys
from collections import Counter

SUBCKT = "gempix_seq"
PORTS = ["clk", "rst_n", "en", "dchk", "bias_en", "rst", "az", "azi", "chk", "thr", "ready"]
SUPPLY = {"VPWR": "VDDD", "VPB": "VDDD", "VGND": "VSSD", "VNB": "VSSD"}
CELL_PREFIX = "sky130_fd_sc_hd__"


class NetlistError(Exception):
    """The flow's netlist or the kit's SPICE could not be read as expected."""


def kit_spice_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    return os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def read_text(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as err:
        raise NetlistError(f"cannot read {path}: {err}")


# ---- KIT CELLS

def read_kit_cells(text):
    """{cell: (ports, has_devices)} from the kit's cell SPICE."""
    cells = {}
    name = None
    for raw in text.splitlines():
        line = raw.strip()
        low = line.lower()
        if low.startswith(".subckt"):
            fields = line.split()
            name, ports, devices = fields[1], fields[2:], False
        elif low.startswith(".ends"):
            if name is not None:
                cells[name] = (ports, devices)
            name = None
        elif name is not None and line and line[0] in "XxMmRrCcDd":
            devices = True
    if not cells:
        raise NetlistError("the kit's SPICE defines no subcircuit")
    return cells


# ---- ROUTED VERILOG

def net_name(token):
    """A Verilog net (escaped or a bit select) as a SPICE node name."""
    name = token.strip()
    if name.startswith("\\"):
        name = name[1:]
    if re.fullmatch(r"1'b[01]", name):
        raise NetlistError(f"constant {name} on a pin: the flow should tie it through a kit cell")
    safe = re.sub(r"[^A-Za-z0-9_]", "_", name.replace("]", ""))
    if not safe or safe[0].isdigit():
        safe = "n" + safe
    return safe


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", " ", text)


def read_verilog(text):
    """(ports, aliases, instances) of the one module in the routed netlist; an instance is
    (cell, name, {pin: net})."""
    text = strip_comments(text)
    modules = re.findall(r"\bmodule\s+(\S+)\s*\((.*?)\);(.*?)\bendmodule", text, re.DOTALL)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    _, port_list, body = modules[0]
    ports = [p.strip() for p in port_list.split(",") if p.strip()]

    aliases = []
    instances = []
    for statement in body.split(";"):
        s = " ".join(statement.split())
        if not s or re.match(r"(input|output|inout|wire)\b", s):
            continue
        m = re.match(r"assign\s+(\S+(?: )?)\s*=\s*(\S+(?: )?)$", s)
        if m:
            aliases.append((net_name(m.group(1)), net_name(m.group(2))))
            continue
        m = re.match(r"(\S+)\s+(\\\S+ |\S+)\s*\((.*)\)$", s)
        if not m:
            raise NetlistError(f"unparsed statement: {s[:80]}")
        cell, inst, conns = m.group(1), m.group(2).strip(), m.group(3)
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\\S+ |[^()\s]*)\s*\)", conns):
            pins[pin] = net_name(net) if net.strip() else None
        if not pins and conns.strip():
            raise NetlistError(f"{inst}: unparsed connections: {conns[:80]}")
        instances.append((cell, net_name(inst), pins))
    return ports, aliases, instances


def read_def_components(text):
    """[(name, cell)] of the DEF's COMPONENTS section."""
    m = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, re.MULTILINE | re.DOTALL)
    if not m:
        raise NetlistError("the DEF has no COMPONENTS section")
    return re.findall(r"^\s*-\s+(\S+)\s+(\S+)", m.group(1), re.MULTILINE)


# ---- SUBCIRCUIT

def build(verilog, kit, components):
    """Lines of the subcircuit, and the cell list {cell: count}."""
    ports, aliases, instances = read_verilog(verilog)
    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"ports {ports} are not the sequencer's {PORTS}")

    # assign a = b: one node, named after a port where there is one. Two ports stay two nodes, joined
    # by a 0 V source, since a subcircuit cannot list one node under two port names.
    node = {}
    def find(n):
        while node.get(n, n) != n:
            n = node[n]
        return n
    def spice_net(n):
        n = find(n)
        return n.upper() if n in PORTS else n

    lines = []
    for a, b in aliases:
        ra, rb = find(a), find(b)
        if ra == rb:
            continue
        if ra in PORTS and rb in PORTS:
            lines.append(f"Valias_{len(lines) + 1} {ra.upper()} {rb.upper()} 0")
            continue
        keep, drop = (ra, rb) if ra in PORTS else (rb, ra)
        node[drop] = keep

    cells = Counter()
    unconnected = 0
    logical = set()
    for cell, inst, pins in instances:
        if cell not in kit:
            raise NetlistError(f"{inst}: {cell} is not in the kit's SPICE")
        kit_ports, _ = kit[cell]
        extra = set(pins) - set(kit_ports)
        if extra:
            raise NetlistError(f"{inst}: pins {sorted(extra)} are not ports of {cell}")
        nodes = []
        for port in kit_ports:
            if port in SUPPLY:
                nodes.append(SUPPLY[port])
            elif pins.get(port):
                nodes.append(spice_net(pins[port]))
            else:
                unconnected += 1
                nodes.append(f"nc_{unconnected}")
        lines.append(f"X{inst} {' '.join(nodes)} {cell}")
        cells[cell] += 1
        logical.add(inst)

    # physical-only cells, kept where they hold devices
    for inst, cell in components:
        inst = inst.replace("\\", "")   # the DEF escapes brackets one by one
        if net_name(inst) in logical:
            continue
        if cell not in kit:
            raise NetlistError(f"DEF component {inst}: {cell} is not in the kit's SPICE")
        kit_ports, devices = kit[cell]
        if not devices:
            continue
        if any(p not in SUPPLY for p in kit_ports):
            raise NetlistError(f"DEF component {inst}: {cell} has signal pins but is not in the Verilog")
        lines.append(f"X{net_name(inst)} {' '.join(SUPPLY[p] for p in kit_ports)} {cell}")
        cells[cell] += 1
    return lines, cells


def cell_lines(cells, width=100):
    """The cell list as comment lines."""
    lines, line = [], "* Cells:"
    for cell, count in sorted(cells.items()):
        item = f" {cell[len(CELL_PREFIX):]} {count},"
        if len(line) + len(item) > width:
            lines.append(line)
            line = "*"
        line += item
    lines.append(line.rstrip(","))
    return lines


def build_from(results):
    """Netlist lines and cell list of the flow's results folder."""
    kit = read_kit_cells(read_text(kit_spice_path()))
    verilog = read_text(os.path.join(results, "6_final.v"))
    components = read_def_components(read_text(os.path.join(results, "6_final.def")))
    return build(verilog, kit, components)


def write(results, out):
    lines, cells = build_from(results)
    header = [
        "* Generated by scripts/seq_netlist.py from the routed netlist of flow/run.sh (ORFS, sky130hd);",
        "* rebuild with `make seq-netlist`, never by hand.",
        *cell_lines(cells),
        "",
        f".subckt {SUBCKT} {' '.join(p.upper() for p in PORTS)} VDDD VSSD",
    ]
    with open(out, "w") as f:
        f.write("\n".join(header + lines + [f".ends {SUBCKT}", ""]))
    return cells


def committed_cells(text):
    """Cell list {cell: count} of a netlist that this script wrote."""
    cells = Counter()
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == SUBCKT:
            inside = True
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "Xx":
            cells[fields[-1]] += 1
    if not cells:
        raise NetlistError(f"no instance in a subcircuit {SUBCKT}")
    return cells


def check(results, committed):
    _, fresh = build_from(results)
    old = committed_cells(read_text(committed))
    diff = {c: (old.get(c, 0), fresh.get(c, 0)) for c in set(old) | set(fresh) if old.get(c, 0) != fresh.get(c, 0)}
    return fresh, diff


def main(argv):
    if len(argv) != 4 or argv[1] not in ("write", "check"):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        if argv[1] == "write":
            cells = write(argv[2], argv[3])
            print(f"seq_netlist: {sum(cells.values())} cells written to {argv[3]}")
            return 0
        fresh, diff = check(argv[2], argv[3])
    except NetlistError as err:
        print(f"seq_netlist: {err}", file=sys.stderr)
        return 1
    if diff:
        for cell, (old, new) in sorted(diff.items()):
            print(f"seq_netlist: {cell}: {old} committed, {new} in this run", file=sys.stderr)
        print(f"seq_netlist: {argv[3]} is stale; run `make seq-netlist`", file=sys.stderr)
        return 1
    print(f"seq_netlist: {argv[3]} matches this run ({sum(fresh.values())} cells)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
