#!/usr/bin/env python3
"""ls_seq gate netlist to SPICE."""
import argparse
import json
import os
import re
import subprocess
import sys
import tempfile

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = LIBRARY + "/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELLS = LIBRARY + "/spice/sky130_fd_sc_hd.spice"
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
PORTS = ["clk", "pd", "test"] + ["hcnt%d" % i for i in range(8)] + [
    "seq_en", "seq_track", "test_sw", "tdone", "vdd", "vss"]


def expand(path):
    return path.replace("$PDK_ROOT", PDK_ROOT)


def read_kit_cells(path):
    """Port order and device count of every .subckt in the kit's SPICE."""
    cells = {}
    name = None
    with open(path) as f:
        for line in f:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                cells[name] = {"ports": words[2:], "devices": 0}
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0].upper() in "XMDRCQ":
                cells[name]["devices"] += 1
    return cells


def read_netlist(verilog, top):
    """The gate netlist as Yosys's JSON, the kit's cells as black boxes from Liberty."""
    with tempfile.TemporaryDirectory() as tmp:
        out = os.path.join(tmp, "netlist.json")
        script = "read_liberty -lib %s; read_verilog %s; hierarchy -check -top %s; write_json %s" % (
            expand(LIBERTY), verilog, top, out)
        subprocess.run(["yosys", "-q", "-p", script], check=True)
        with open(out) as f:
            modules = json.load(f)["modules"]
    directions = {name: {pin: info["direction"] for pin, info in module["ports"].items()}
                  for name, module in modules.items() if name != top}
    return modules[top], directions


def spice_name(name):
    name = name.lstrip("\\").strip()
    name = re.sub(r"\[(\d+)\]$", r"\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def net_names(module):
    """One SPICE name a bit: the port's, else a public wire's, else n<bit>."""
    names = {0: "vss", 1: "vdd", "0": "vss", "1": "vdd"}
    taken = set(names.values())
    for port, info in module["ports"].items():
        bits = info["bits"]
        for i, bit in enumerate(bits):
            name = spice_name(port if len(bits) == 1 else "%s%d" % (port, i))
            if name not in PORTS:
                sys.exit("gen_ls_seq: port %s is not a port of ls_seq" % name)
            names[bit] = name
            taken.add(name)
    for wire, info in sorted(module["netnames"].items(), key=lambda item: item[1]["hide_name"]):
        bits = info["bits"]
        for i, bit in enumerate(bits):
            if bit in names:
                continue
            base = spice_name(wire if len(bits) == 1 else "%s%d" % (wire, i))
            if info["hide_name"] or not base or base in taken:
                base = "n%s" % bit
            names[bit] = base
            taken.add(base)
    return names


def convert(verilog, top):
    module, directions = read_netlist(verilog, top)
    kit = read_kit_cells(expand(CELLS))
    names = net_names(module)
    lines = []
    dropped = {}
    unused = 0
    for inst, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in kit:
            sys.exit("gen_ls_seq: %s (%s) is not a cell of the kit's SPICE" % (inst, kind))
        if kit[kind]["devices"] == 0:
            dropped[kind] = dropped.get(kind, 0) + 1
            continue
        nodes = []
        for pin in kit[kind]["ports"]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin, [])
            if len(bits) > 1:
                sys.exit("gen_ls_seq: %s.%s is a bus" % (inst, pin))
            if not bits:
                if directions.get(kind, {}).get(pin) != "output":
                    sys.exit("gen_ls_seq: input %s.%s is not connected" % (inst, pin))
                unused += 1
                nodes.append("unused%d" % unused)
                continue
            if bits[0] not in names:
                sys.exit("gen_ls_seq: %s.%s is on a net with no name" % (inst, pin))
            nodes.append(names[bits[0]])
        lines.append("X%s %s %s" % (spice_name(inst), " ".join(nodes), kind))
    return lines, dropped


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="gate-level netlist of ls_seq (sky130_fd_sc_hd cells)")
    parser.add_argument("-o", "--output", default="netlist/ls_seq.spice")
    args = parser.parse_args()

    # convert
    print("gen_ls_seq: reading %s" % args.verilog)
    lines, dropped = convert(args.verilog, "ls_seq")
    for kind, count in sorted(dropped.items()):
        print("gen_ls_seq: dropped %d %s (no devices)" % (count, kind))

    # write
    head = [
        "* ls_seq: the test sequencer as the kit's standard cells at transistor level",
        "* Generated by netlist/gen_ls_seq.py from %s; do not edit." % args.verilog,
        "* The cells' transistor netlists are the kit's (%s)." % CELLS,
        "* Supplies: VPWR and VPB on vdd, VGND and VNB on vss.",
        ".subckt ls_seq " + " ".join(PORTS),
    ]
    with open(args.output, "w") as f:
        f.write("\n".join(head + lines + [".ends ls_seq"]) + "\n")
    print("gen_ls_seq: wrote %s, %d cells" % (args.output, len(lines)))


if __name__ == "__main__":
    main()
