#!/usr/bin/env python3
# ==============================================================================
# ldo_core.py  ·  drawn core from the kit's PCells
# ==============================================================================

# Devices, sizes and nets come from cells/ldo_core.spice by instance name. MOS
# devices are split into single-finger units of at most 10 um, and rppd into an
# even number of straight bars in series, which LVS merges back. Metal lines
# stay under the wide-line widths except the kit's taps and MIM plates.

import atexit
import math
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402

# The kit's PCell library writes its preprocessed modules under fixed names in
# the temp folder and deletes them, so two builds at once break each other.
# Each run gets a temp folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="ldo_core_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

NETLIST = Path(__file__).resolve().parent.parent / "cells" / "ldo_core.spice"
TOP, SUB = "ldo_core", "vss"  # vss is the only substrate net
MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos", "rppd": "res", "cap_cmim": "cap"}
IGNORED = {"cparasitic"}  # the schematic's estimated wire loads: no layout

# Matched groups: name -> (members, dummies at both ends). Names are instance names, case-insensitive.
GROUPS = {
    "tail": ("XMt1 XMt2", True), "pair": ("XM1 XM2", True), "ea_mirror": ("XM4a XM4b XM5", True),
    "load": ("XRn1 XRn2 XRx1 XRx2", False), "sink": ("XMsn XMo1 XMo2 XMo3 XMo4", True),
    "a_diff": ("xmd xm7", True), "a_mirror": ("xma_in xma_o1 xma_o2 xma_o3 xma_o4 xma_o5", True), "rca": ("xrca", False),
    "cca": ("xcca", False), "b_diff": ("xmdp xm9", True), "b_mirror": ("xmb_in xmb_o1 xmb_o2 xmb_o3 xmb_o4 xmb_o5", True),
    "b_cas": ("xmb_cas xmb_c1 xmb_c2 xmb_c3 xmb_c4 xmb_c5", True), "rcb": ("xrcb", False), "ccb": ("xccb", False),
}
# Bands from the bottom up; columns: error amplifier | branch A | branch B. nmos, pmos, res and cap are the
# generic groups of the devices that no matched group names.
GRID = [
    [["load", "ea_mirror", "cap"], ["rca", "cca"], ["rcb", "ccb"]],
    [["tail", "pair"], ["a_diff"], ["b_diff"]],
    [["pmos"], ["a_mirror"], ["b_mirror"]],
    [["sink", "nmos"], [], ["b_cas"]],
]
L = dict(Activ=(1, 0), GatPoly=(5, 0), Cont=(6, 0), Metal1=(8, 0), Via1=(19, 0), Metal2=(10, 0), Via2=(29, 0),
         Metal3=(30, 0), Via3=(49, 0), Metal4=(50, 0), Via4=(66, 0), Metal5=(67, 0), TopVia1=(125, 0),
         TopMetal1=(126, 0), NWell=(31, 0), pSD=(14, 0), ThickGateOx=(44, 0), Metal3_label=(30, 25))
PITCH, SPINE, GROUP_GAP, COLUMN_GAP, RES_MAX, W_MAX = 0.8, 1.0, 3.0, 4.0, 28.0, 10.0  # um
TAP_Y, UNIT_Y = 0.4, 2.6  # tap strip bottom, active bottom, above a group's floor


def fail(message):
    sys.exit(f"ldo_core.py: {message}")


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[afpnumkg])?[a-z]*", text.lower())
    if not match:
        raise ValueError(text)
    return float(match[1]) * {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
                              "meg": 1e6, "g": 1e9}.get(match[2], 1)


def read_netlist(path):
    """{subcircuit: (ports, [(instance, nodes, model, params)])}, all lower case."""
    try:
        text = path.read_text()
    except OSError as error:
        fail(f"cannot read the netlist {path}: {error}")
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"(^|\s)[$;].*", "", raw).strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    subckts, inside = {}, None
    for line in lines:
        words = re.sub(r"\s*=\s*", "=", line.lower()).split()
        if words[0] == ".subckt" and len(words) > 1:
            inside = subckts[words[1]] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends":
            inside = None
        elif inside is not None and words[0][0] in "xmrc":
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            if len(nodes) < 2:
                fail(f"{path}: cannot read the line '{line}'")
            inside[1].append((words[0], nodes[:-1], nodes[-1], params))
    if TOP not in subckts:
        fail(f"{path} has no .subckt {TOP}")
    return subckts


class Device:
    def __init__(self, name, kind, nodes, params):
        self.name, self.kind, self.nodes = name, kind, nodes
        try:
            um = {k: number(v) * 1e6 for k, v in params.items() if k in ("w", "l")}
            self.w, self.l = um["w"], um["l"]
            self.ng, self.b = int(number(params.get("ng", "1"))), int(number(params.get("b", "0")))
        except (KeyError, ValueError) as error:
            fail(f"instance {name}: cannot read its size ({error})")
        need = {"nmos": 4, "pmos": 4, "res": 2, "cap": 2}[kind]
        if len(nodes) < need:
            fail(f"instance {name} has {len(nodes)} nodes, {need} wanted")
        if kind == "nmos" and nodes[3] != SUB or kind == "res" and len(nodes) > 2 and nodes[2] != SUB:
            fail(f"instance {name}: its body must be {SUB}, the only substrate net")


def flatten(subckts, name, nets, prefix, found):
    for instance, nodes, model, params in subckts[name][1]:
        mapped = [nets.get(node, prefix + node) for node in nodes]
        if model in subckts:
            if len(subckts[model][0]) != len(nodes):
                fail(f"instance {prefix}{instance} gives {len(nodes)} nodes to {model}, which has {len(subckts[model][0])}")
            flatten(subckts, model, dict(zip(subckts[model][0], mapped)), f"{prefix}{instance}_", found)
        elif model in MODELS:
            if instance in found:
                fail(f"two devices are named {instance}")
            found[instance] = Device(instance, MODELS[model], mapped, params)
        elif model not in IGNORED:
            fail(f"instance {prefix}{instance}: unknown model or subcircuit {model}")
    return found


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

layout = db.Layout()
layout.dbu = 0.001
LAYER = {name: layout.layer(*spec) for name, spec in L.items()}
_pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = layout.create_cell(name, "SG13_dev", params)
        if _pcells[key] is None:
            fail(f"the kit's library has no PCell {name}")
    return _pcells[key]


def boxes(cell, layer):
    found = (i.shape().bbox().transformed(i.trans()).to_dtype(layout.dbu) for i in cell.begin_shapes_rec(LAYER[layer]).each()
             if not i.shape().is_text())
    return sorted(found, key=lambda b: (b.left, b.bottom))


def grid(value, step=0.005):
    return round(round(value / step) * step, 3)


def rect(cell, layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(grid, (x1, y1, x2, y2))
    cell.shapes(LAYER[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(parent, child, x, y):
    x, y = grid(x), grid(y)
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))
    return x, y


def cut(cell, layer, x, y, size=0.19):
    x, y = grid(x), grid(y)
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def um(value):
    return f"{round(value, 3):g}u"


def centroid(members):
    """Unit order, symmetric about the middle: half of each device's units go left (round robin) and are
    mirrored on the right; odd units sit in the middle, the first device's at the centre."""
    left = []
    for k in range(max(n for _, n in members) // 2):
        left += [d for d, n in members if n // 2 > k]
    middle = []
    for k, dev in enumerate(d for d, n in members if n % 2):
        middle = [dev] + middle if k % 2 == 0 and k else middle + [dev]
    return left + middle + left[::-1]


class Group:
    """A row of devices in a cell of its own; terms are (x, y, net): the foot of each Metal2 stub."""

    def __init__(self, name, kind, devices, dummies, body=None):
        self.name, self.kind, self.terms = name, kind, []
        self.cell = layout.create_cell(f"{TOP}_{name}")
        self.width = self.height = 0.0
        self.metal4 = []  # boxes that spines must keep clear of
        if devices:
            getattr(self, kind)(devices, dummies, body)

    def mos(self, devices, dummies, body):
        c, pmos = self.cell, self.kind == "pmos"
        count = {d.name: d.ng * math.ceil(d.w / d.ng / W_MAX - 1e-6) for d in devices}  # LU.b: short rows
        members = [(d, count[d.name]) for d in devices]
        units = centroid(members) if dummies else [d for d, n in members for _ in range(n)]
        first = devices[0]
        if dummies:
            units = [None] + units + [None]
        x, top, actives = 1.2, 0.0, []
        for dev in units:
            w, l = grid((dev or first).w / count[(dev or first).name], 0.01), (dev or first).l
            d, g, s = dev.nodes[:3] if dev else (body,) * 3
            unit = pcell("pmosHV" if pmos else "nmosHV", w=um(w), l=um(l), ng=1)
            bb = unit.dbbox()
            ox, _ = place(c, unit, x - bb.left, UNIT_Y)
            strips = [b.center().x + ox for b in boxes(unit, "Metal1")]
            poly = boxes(unit, "GatPoly")[0]
            gx = poly.center().x + ox
            for sx, net in zip((strips[0], strips[-1]), (s, d)):  # via on each source/drain strip, near its top
                vy = UNIT_Y + w - 0.2
                rect(c, "Metal1", sx - 0.105, vy - 0.145, sx + 0.105, vy + 0.145)
                cut(c, "Via1", sx, vy)
                self.terms.append((sx, vy, net))
            gy = UNIT_Y + w + 0.355  # poly contact above the active, with a via beside or on it
            vx = gx if l >= 0.45 else strips[-1] + 0.5
            rect(c, "GatPoly", poly.left + ox, UNIT_Y + w, poly.right + ox, gy + 0.15)
            cut(c, "Cont", gx, gy, 0.16)
            rect(c, "Metal1", min(gx, vx) - 0.16, gy - 0.15, max(gx, vx) + 0.16, gy + 0.15)
            cut(c, "Via1", vx, gy)
            self.terms.append((vx, gy, g))
            actives.append((ox, ox + boxes(unit, "Activ")[-1].right))
            top = max(top, UNIT_Y + w)
            x += bb.width() + (0.5 if l < 0.45 else 0)
        x0, x1 = actives[0][0], actives[-1][1]
        ext = 0.62 if pmos else 0.52  # the PCells' thick-oxide (and NWell) margin
        rect(c, "ThickGateOx", x0 - ext, UNIT_Y - ext, x1 + ext, top + ext)
        tap = pcell("ntap1" if pmos else "ptap1", w=um(x + 0.2), l=um(1.0 if pmos else 0.78))  # the body tie
        place(c, tap, 0, TAP_Y)
        ty = TAP_Y + boxes(tap, "Activ")[0].center().y
        rect(c, "Metal1", 0.4, ty - 0.15, 0.7, ty + 0.15)
        cut(c, "Via1", 0.55, ty)
        self.terms.append((0.55, ty, body))
        if pmos:
            rect(c, "pSD", x0 - 0.18, UNIT_Y - 0.4, x1 + 0.18, top + 0.6)
            rect(c, "NWell", -0.3, TAP_Y - 0.3, max(x + 0.5, x1 + 0.62), top + 0.65)
        self.width, self.height = max(x + 0.5, x1 + ext), top + 0.8

    nmos = pmos = mos

    def res(self, devices, dummies, body):
        c, x = self.cell, 0.5
        for dev in devices:
            n = 1 if dev.b else 2 * math.ceil(dev.l / (2 * RES_MAX))  # fold a straight bar into an even count
            seg = pcell("rppd", w=um(dev.w), l=um(grid(dev.l / n, 0.01)), b=dev.b)
            pads = []
            for k in range(n):
                bb = seg.dbbox()
                ox, oy = place(c, seg, x - bb.left, 1.0 - bb.bottom)
                pins = sorted((b.moved(db.DVector(ox, oy)) for b in boxes(seg, "Metal1")),
                              key=lambda b: b.center().y)
                pads.append(pins)
                x += bb.width() + 0.8
                self.height = max(self.height, 1.0 + bb.height() + 0.5)
            for k in range(n - 1):  # series straps, alternately at the bottom and the top
                a, b = pads[k][k % 2 * -1], pads[k + 1][k % 2 * -1]
                rect(c, "Metal1", a.left, a.bottom, b.right, a.top)
            ends = [pads[0][-1], pads[-1][-1] if n % 2 == 0 else pads[-1][0]]
            for pad, net in zip(ends, dev.nodes[:2]):
                cut(c, "Via1", pad.center().x, pad.center().y)
                self.terms.append((pad.center().x, pad.center().y, net))
            x += 1.0
        self.width = x

    def cap(self, devices, dummies, body):
        c, x = self.cell, 0.0
        for dev in devices:
            mim = pcell("cmim", w=um(dev.w), l=um(dev.l))
            bb = mim.dbbox()
            ox, oy = place(c, mim, x - bb.left, 0.5 - bb.bottom)
            plate, top_plate = boxes(mim, "Metal5")[0].moved(db.DVector(ox, oy)), boxes(mim, "TopMetal1")[0].moved(
                db.DVector(ox, oy))
            vy = grid(plate.top + 1.3)
            xb, xt = grid(plate.left + 1.0), grid(top_plate.right - 1.2)
            rect(c, "Metal5", xb - 0.5, plate.top - 0.5, xb + 0.5, vy + 0.5)  # bottom plate tab
            rect(c, "Metal5", xt - 0.5, vy - 0.5, xt + 0.5, vy + 0.5)  # island under the top plate's via
            rect(c, "TopMetal1", xt - 0.82, top_plate.top - 0.5, xt + 0.82, vy + 0.82)
            cut(c, "TopVia1", xt, vy, 0.42)
            for vx, net in ((xt, dev.nodes[0]), (xb, dev.nodes[1])):  # the first node is the top plate
                for via, metal in (("Via4", "Metal4"), ("Via3", "Metal3"), ("Via2", "Metal2")):
                    cut(c, via, vx, vy)
                    rect(c, metal, vx - 0.19, vy - 0.19, vx + 0.19, vy + 0.19)
                self.metal4.append((vx - 0.19, vy - 0.19, vx + 0.19, vy + 0.19))
                self.terms.append((vx, vy, net))
            x = plate.right + 2.5
            self.height = max(self.height, vy + 1.2)
        self.width = x - 2.0


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    if len(sys.argv) != 2:
        fail("usage: ldo_core.py OUT.gds")
    subckts = read_netlist(NETLIST)
    devices = flatten(subckts, TOP, {p: p for p in subckts[TOP][0]}, "", {})
    ports = subckts[TOP][0]
    taken, groups = set(), {}
    for name, (members, dummies) in GROUPS.items():
        chosen = []
        for member in members.lower().split():
            if member not in devices:
                fail(f"matched group {name} names {member}, which is not in {NETLIST.name}")
            chosen.append(devices[member])
        kinds, bodies = {d.kind for d in chosen}, {d.nodes[3] if d.kind in ("nmos", "pmos") else SUB for d in chosen}
        if len(kinds) != 1 or len(bodies) != 1:
            fail(f"matched group {name} mixes device kinds or bodies: {sorted(kinds)} {sorted(bodies)}")
        groups[name] = [Group(name, kinds.pop(), chosen, dummies, bodies.pop())]
        taken |= {d.name for d in chosen}
    rest = [d for d in devices.values() if d.name not in taken]
    for kind in ("nmos", "pmos", "res", "cap"):  # generic groups, one for each body net
        bodies = sorted({d.nodes[3] if kind in ("nmos", "pmos") else SUB for d in rest if d.kind == kind})
        groups[kind] = [Group(f"{kind}_{b}", kind, [d for d in rest if d.kind == kind and
                                                    (d.nodes[3] if kind in ("nmos", "pmos") else SUB) == b], False, b)
                        for b in bodies]
    top = layout.create_cell(TOP)

    # place: columns as wide as their widest slot, bands as tall as their tallest group
    slot = lambda names: [g for n in names for g in groups[n] if g.width]  # noqa: E731
    widths = [max(sum(g.width + GROUP_GAP for g in slot(band[k])) for band in GRID) for k in range(len(GRID[0]))]
    column_x = [grid(sum(widths[:k]) + COLUMN_GAP * k) for k in range(len(widths))]
    bands, blocked = [], []  # (groups at x, terminals, height); Metal4 boxes as (x0, x1, band)
    for b, band in enumerate(GRID):
        placed, terms = [], []
        height = max([g.height for names in band for g in slot(names)] or [0])
        for k, names in enumerate(band):
            x = column_x[k]
            for g in slot(names):  # each group at the top of its band, near the channel
                placed.append((g, grid(x), grid(height - g.height)))
                terms += [(grid(tx + x), ty + grid(height - g.height), net) for tx, ty, net in g.terms]
                blocked += [(x0 + x, x1 + x, b) for x0, _, x1, _ in g.metal4]
                x += g.width + GROUP_GAP
        bands.append((placed, terms, height))
    stubs = [{} for _ in bands]  # channel -> net -> stub x
    for b, (_, terms, _) in enumerate(bands):
        for x, _, net in terms:
            stubs[b].setdefault(net, []).append(x)

    # Metal4 spines join a net's tracks in several channels, each near the middle of its stubs, clear of the others
    spine, spans = {}, []
    for net in sorted({n for s in stubs for n in s}, key=lambda n: (-sum(n in s for s in stubs), n)):  # by name on ties, so every run draws alike
        used = [b for b, s in enumerate(stubs) if net in s]
        if len(used) < 2:
            continue
        i, j = used[0], used[-1]
        xs = sorted(x for b in used for x in stubs[b][net])
        for x in (grid(xs[len(xs) // 2] + sign * k * SPINE) for k in range(1000) for sign in (1, -1)):
            if not any(x - 0.45 < x1 and x0 < x + 0.45 and (lo <= j and i <= hi) for x0, x1, lo, hi in spans) and \
                    not any(x - 0.45 < x1 and x0 < x + 0.45 and i < b <= j for x0, x1, b in blocked):
                break
        spine[net] = x
        spans.append((x - 0.15, x + 0.15, i, j))

    # tracks: nets whose spans do not overlap share a Metal3 track; internal nets and nets with many stubs lowest
    y, base, tracks = 0.0, [], []
    for b, (placed, terms, height) in enumerate(bands):
        base.append(y)
        y = grid(y + height + 0.8)
        rows, track = [], {}
        for net in sorted(stubs[b], key=lambda n: (n in ports, -len(stubs[b][n]), n)):
            xs = stubs[b][net] + ([spine[net]] if net in spine else [])
            lo, hi = min(xs) - 0.15, max(max(xs) + 0.15, min(xs) + 0.65)  # 0.144 um2 at least
            k = next((k for k, row in enumerate(rows) if all(hi + 0.6 < a or lo > z + 0.6 for a, z in row)), len(rows))
            rows[k:] = rows[k:] or [[]]
            rows[k].append((lo, hi))
            track[net] = (grid(y + PITCH * k), lo, hi)
        tracks.append(track)
        y = grid(y + len(rows) * PITCH + 1.2)

    # draw: groups, Metal2 stubs from each terminal straight up to its track, tracks, spines
    labelled = set()
    for b, (placed, terms, _) in enumerate(bands):
        for g, x, dy in placed:
            place(top, g.cell, x, base[b] + dy)
        order = sorted((x, net) for x, _, net in terms)
        for (xa, na), (xb, nb) in zip(order, order[1:]):
            if na != nb and xb - xa < 0.41:
                fail(f"stubs of {na} and {nb} at x = {xa:.2f} and {xb:.2f} um are too close")
        for x, ty, net in terms:
            rect(top, "Metal2", x - 0.1, base[b] + ty - 0.145, x + 0.1, tracks[b][net][0] + 0.145)
            cut(top, "Via2", x, tracks[b][net][0])
        for net, (ty, lo, hi) in tracks[b].items():
            rect(top, "Metal3", lo, ty - 0.15, hi, ty + 0.15)
            if net in spine:
                cut(top, "Via3", spine[net], ty)
            if net in ports and net not in labelled:
                labelled.add(net)
                top.shapes(LAYER["Metal3_label"]).insert(db.DText(net, db.DTrans(db.DVector(lo + 0.3, ty))))
    for net, x in spine.items():
        ys = [t[net][0] for t in tracks if net in t]
        rect(top, "Metal4", x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)
    for k, net in enumerate(p for p in ports if p not in labelled):  # a port that reaches no device
        print(f"ldo_core.py: warning: the port {net} reaches no device; it gets a piece of Metal3 of its own")
        rect(top, "Metal3", 0, y + PITCH * k - 0.15, 1.0, y + PITCH * k + 0.15)
        top.shapes(LAYER["Metal3_label"]).insert(db.DText(net, db.DTrans(db.DVector(0.5, grid(y + PITCH * k)))))

    out = Path(sys.argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(out), options)
    bb = top.dbbox()
    print(f"{out}: {len(devices)} devices, {bb.width():.1f} x {bb.height():.1f} um = {bb.area():.0f} um2")


if __name__ == "__main__":
    main()
