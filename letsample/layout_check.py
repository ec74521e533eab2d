"""Matching checks of the drawn switch"""

import argparse
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile

CENTROID_TOL_UM = 0.05
COUPLING_TOL = 0.05

MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A", "libs.tech", "magic", "sky130A.magicrc")
UNIT_MARK = "layout_check: um per unit"

EXTRACT_SCRIPT = """\
gds read {gds}
load {cell}
flatten {cell}_flat
load {cell}_flat
select top cell
extract all
puts "{mark} [cif scale out]"
quit -noprompt
"""

SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class LayoutCheckError(Exception):
    pass


class Finger:
    def __init__(self, model, x, y, l, w, gate, terminals):
        self.model = model
        self.x = x
        self.y = y
        self.l = l
        self.w = w
        self.gate = gate
        self.terminals = terminals


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise LayoutCheckError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise LayoutCheckError(f"{where}: {text!r} is not finite")
    return value


def read_ext(text, um_per_unit):
    """Fingers and port labels from a flat Magic .ext file, positions in um."""
    if not um_per_unit > 0:
        raise LayoutCheckError(f"unit of {um_per_unit} um is not positive")
    fingers = []
    ports = {}
    for number, line in enumerate(text.splitlines(), 1):
        where = f"line {number}"
        if not line.strip():
            continue
        try:
            tokens = shlex.split(line)
        except ValueError as err:
            raise LayoutCheckError(f"{where}: {err}") from None
        if tokens[0] == "port":
            if len(tokens) != 8:
                raise LayoutCheckError(f"{where}: a port line has {len(tokens)} fields, 8 expected")
            name = tokens[1]
            box = [_number(t, where) * um_per_unit for t in tokens[3:7]]
            ports[name] = ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        elif tokens[0] == "device":
            fingers.append(_device(tokens, um_per_unit, where))
    if not fingers:
        raise LayoutCheckError("no device lines in the .ext file")
    return fingers, ports


def _device(tokens, um_per_unit, where):
    # device CLASS MODEL xl yl xh yh PARAM=... SUBSTRATE (NODE LENGTH ATTRIBUTES)...
    if len(tokens) < 7:
        raise LayoutCheckError(f"{where}: a device line is too short")
    model = tokens[2]
    x, y = (_number(t, where) * um_per_unit for t in tokens[3:5])
    params = {}
    rest = tokens[7:]
    while rest and "=" in rest[0]:
        key, value = rest.pop(0).split("=", 1)
        params[key] = _number(value, where)
    if "l" not in params or "w" not in params:
        raise LayoutCheckError(f"{where}: the device has no l or w")
    if len(rest) < 1 + 3 * 3 or (len(rest) - 1) % 3:
        raise LayoutCheckError(f"{where}: the device's terminals are not whole (node, length, "
                               f"attributes) triples")
    triples = [rest[i:i + 3] for i in range(1, len(rest), 3)]
    gate = triples[0][0]
    terminals = [t[0] for t in triples[1:]]
    return Finger(model, x, y, params["l"] * um_per_unit, params["w"] * um_per_unit, gate,
                  terminals)


def centroid(fingers):
    # Magic marks each device by a corner of its gate: only identical fingers share the offset
    if not fingers:
        raise LayoutCheckError("no fingers to take a centroid of")
    sizes = {(round(f.l, 6), round(f.w, 6), f.model) for f in fingers}
    if len(sizes) != 1:
        raise LayoutCheckError(f"the fingers differ in size or model: {sorted(sizes)}")
    n = len(fingers)
    return sum(f.x for f in fingers) / n, sum(f.y for f in fingers) / n


def centroids(fingers, main="phi_m", dummy="phi_d"):
    """Centroids of the main and the dummy fingers (gates on main and dummy) and their offset."""
    mains = [f for f in fingers if f.gate == main]
    dummies = [f for f in fingers if f.gate == dummy]
    if not mains:
        raise LayoutCheckError(f"no finger has its gate on {main}")
    if not dummies:
        raise LayoutCheckError(f"no finger has its gate on {dummy}")
    cm = centroid(mains)
    cd = centroid(dummies)
    if (mains[0].l, mains[0].w, mains[0].model) != (dummies[0].l, dummies[0].w, dummies[0].model):
        raise LayoutCheckError("main and dummy fingers differ in size or model")
    offset = max(abs(cm[0] - cd[0]), abs(cm[1] - cd[1]))
    return {"main": cm, "dummy": cd, "offset_um": offset, "n_main": len(mains),
            "n_dummy": len(dummies)}


def extract(gds, cell, workdir):
    """Run Magic's extraction of the flattened cell in workdir; return the .ext text and unit."""
    magic = shutil.which("magic")
    if magic is None:
        raise LayoutCheckError("magic is not on PATH")
    if not os.path.isfile(gds):
        raise LayoutCheckError(f"{gds}: no such layout")
    if not os.path.isfile(MAGICRC):
        raise LayoutCheckError(f"{MAGICRC}: no such Magic start-up file (is PDK_ROOT set?)")
    script = os.path.join(workdir, "extract.tcl")
    with open(script, "w") as f:
        f.write(EXTRACT_SCRIPT.format(gds=os.path.abspath(gds), cell=cell, mark=UNIT_MARK))
    proc = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", MAGICRC, script],
                          cwd=workdir, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    units = [line.split(UNIT_MARK, 1)[1] for line in proc.stdout.splitlines()
             if line.startswith(UNIT_MARK)]
    ext = os.path.join(workdir, f"{cell}_flat.ext")
    if proc.returncode != 0 or len(units) != 1 or not os.path.isfile(ext):
        raise LayoutCheckError(f"Magic's extraction of {gds} failed (exit {proc.returncode}):\n"
                               f"{proc.stdout[-2000:]}{proc.stderr[-2000:]}")
    # Magic reports its unit in single precision (0.004999999888 um)
    with open(ext) as f:
        return f.read(), round(_number(units[0].strip(), "Magic's unit"), 9)


def layout_centroids(gds, cell="ls_switch"):
    with tempfile.TemporaryDirectory(prefix="layout_check_") as workdir:
        text, unit = extract(gds, cell, workdir)
    fingers, ports = read_ext(text, unit)
    for port in ("phi_m", "phi_d"):
        if port not in ports:
            raise LayoutCheckError(f"{gds}: no port label {port}")
    return centroids(fingers)


def _value(text, where):
    match = re.fullmatch(r"([-+.0-9eE]+)([a-zA-Z]?)", text)
    if not match or match.group(2).lower() not in ("", *SI):
        raise LayoutCheckError(f"{where}: {text!r} is not a capacitance")
    number, unit = match.groups()
    return _number(number, where) * SI.get(unit.lower(), 1.0)


def read_couplings(text):
    """Capacitors between two nets of a flat SPICE subcircuit, summed for each pair."""
    couplings = {}
    for number, line in enumerate(text.splitlines(), 1):
        tokens = line.split()
        if not tokens or tokens[0][0].upper() != "C":
            continue
        where = f"line {number}"
        if len(tokens) < 4:
            raise LayoutCheckError(f"{where}: a capacitor needs two nodes and a value")
        pair = frozenset(tokens[1:3])
        if len(pair) != 2:
            raise LayoutCheckError(f"{where}: a capacitor between a net and itself")
        value = _value(tokens[3], where)
        if value < 0:
            raise LayoutCheckError(f"{where}: negative capacitance")
        couplings[pair] = couplings.get(pair, 0.0) + value
    if not couplings:
        raise LayoutCheckError("no capacitors in the netlist")
    return couplings


def balance(couplings, net="hold", first="phi_m", second="phi_d"):
    """The two couplings of net and their mismatch, the larger over the smaller, less one."""
    values = []
    for other in (first, second):
        value = couplings.get(frozenset((net, other)))
        if value is None:
            raise LayoutCheckError(f"no capacitance between {net} and {other}")
        if value <= 0:
            raise LayoutCheckError(f"the capacitance between {net} and {other} is not positive")
        values.append(value)
    a, b = values
    return {first: a, second: b, "mismatch": max(a, b) / min(a, b) - 1}


def netlist_balance(path):
    if not os.path.isfile(path):
        raise LayoutCheckError(f"{path}: no such netlist")
    with open(path) as f:
        return balance(read_couplings(f.read()))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Centroids and hold's couplings of ls_switch")
    parser.add_argument("--gds", default="build/layout/ls_switch.gds")
    parser.add_argument("--netlist", default="build/extracted/ls_switch.spice")
    args = parser.parse_args(argv)
    try:
        c = layout_centroids(args.gds)
        b = netlist_balance(args.netlist)
    except LayoutCheckError as err:
        print(f"layout_check: {err}", file=sys.stderr)
        return 1
    print(f"main centroid  = {c['main'][0]:.4f} {c['main'][1]:.4f} um ({c['n_main']} fingers)")
    print(f"dummy centroid = {c['dummy'][0]:.4f} {c['dummy'][1]:.4f} um ({c['n_dummy']} fingers)")
    print(f"centroid offset = {c['offset_um']:.4f} um (at most {CENTROID_TOL_UM})")
    print(f"hold-phi_m = {b['phi_m'] * 1e15:.4f} fF")
    print(f"hold-phi_d = {b['phi_d'] * 1e15:.4f} fF")
    print(f"mismatch = {b['mismatch'] * 100:.2f} % (at most {COUPLING_TOL * 100:g} %)")
    ok = c["offset_um"] <= CENTROID_TOL_UM and b["mismatch"] <= COUPLING_TOL
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
