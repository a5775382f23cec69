# ==============================================================================
# blocks.py  ·  block decks, ngspice runs and parameter extraction
# ==============================================================================

import math
import os
import subprocess
from dataclasses import dataclass, field

import numpy as np
from scipy import optimize

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP_LEVEL = os.path.join(ROOT, "cells", "ldo.spice")

LOADS      = (0.0, 1e-3, 10e-3, 50e-3)
NOISE_LOAD = 10e-3

AC_SWEEP    = "dec 20 10 100g"
NOISE_SWEEP = "dec 10 100 10meg"
LOW_FREQ    = 10.0
CAP_FREQ    = 100e3

# the specification's output and input range
VOUT_TARGET  = 1.2
SUPPLY_RANGE = (1.55, 1.95)

# the benches' source resistors at the reference, bias and enable inputs
VREF_RESISTOR  = 10e3
IBIAS_RESISTOR = 20e6
EN_RESISTOR    = 1e3

# fb sweep of the static deck around each operating point
STATIC_SPAN = 60e-3
STATIC_STEP = 0.5e-3
DRIFT_TEMPS = (-20.0, 85.0, 15.0)

MOS       = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd", "rhigh", "rsil")


class BlockError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

@dataclass
class Setting:
    corner:  str
    process: str
    vdd:     float
    temp:    float
    vref:    float
    seed:    str
    static:  bool
    ibias:   float
    folder:  str
    header:  str
    netlist: str


def setting_from_environment():
    """Corner, files and options of this run from signoff's environment."""
    names = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_VREF", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError("environment lacks " + ", ".join(missing))
    environ = os.environ
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(environ[name]):
            raise BlockError(f"{name} names no file: {environ[name]}")
    return Setting(
        corner  = environ["SIGNOFF_CORNER"],
        process = environ["SIGNOFF_PROCESS"],
        vdd     = float(environ["SIGNOFF_VDD"]),
        temp    = float(environ["SIGNOFF_TEMP"]),
        vref    = float(environ["SIGNOFF_VREF"]),
        seed    = environ.get("SIGNOFF_SEED", ""),
        static  = environ.get("SIGNOFF_STATIC", "0") not in ("", "0"),
        ibias   = spice_number(environ.get("SIGNOFF_IBIAS", "2u")),
        folder  = environ["SIGNOFF_DIR"],
        header  = os.path.abspath(environ["SIGNOFF_HEADER"]),
        netlist = os.path.abspath(environ["SIGNOFF_NETLIST"]),
    )


def write_spiceinit(folder):
    """The kit's .spiceinit with its paths filled in, so the OSDI models load."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BlockError("PDK_ROOT is not set")
    source = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    with open(source) as handle:
        text = handle.read()
    # $PDK on this machine names another kit, so the kit's name is written in
    text = text.replace("$PDK_ROOT", pdk_root).replace("$PDK", "ihp-sg13g2")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(text)


# ------------------------------------------------------------------------------
# SPICE numbers and netlists
# ------------------------------------------------------------------------------

SCALE = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3),
         ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))


def spice_number(text):
    text = text.strip().lower()
    try:
        return float(text)
    except ValueError:
        pass
    digits = text.rstrip("abcdefghijklmnopqrstuvwxyz")
    suffix = text[len(digits):]
    for name, factor in SCALE:
        if suffix.startswith(name):
            return float(digits) * factor
    raise BlockError(f"not a number: {text}")


@dataclass
class Instance:
    name:   str
    nodes:  list
    model:  str
    params: dict
    text:   str


@dataclass
class Device:
    path:   list
    nodes:  list
    model:  str
    params: dict
    text:   str


def _logical_lines(path):
    with open(path) as handle:
        raw = handle.read().lower().splitlines()
    lines = []
    for line in raw:
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def _instance(line):
    tokens = line.replace(" =", "=").replace("= ", "=").split()
    positional = [t for t in tokens if "=" not in t]
    params = dict(t.split("=", 1) for t in tokens if "=" in t)
    text = " ".join(t for t in tokens if "=" in t)
    name = positional[0]
    if name[0] == "x":
        return Instance(name, positional[1:-1], positional[-1], params, text)
    if name[0] in "rc":
        return Instance(name, positional[1:3], name[0], {"value": positional[3]}, text)
    raise BlockError(f"unexpected element in the netlist: {line}")


def read_subcircuits(path):
    """Every .subckt of a netlist: name -> (ports, instances)."""
    cells, current = {}, None
    for line in _logical_lines(path):
        if line.startswith(".subckt"):
            tokens = line.split()
            current = tokens[1]
            cells[current] = ([t for t in tokens[2:] if "=" not in t], [])
        elif line.startswith(".ends"):
            current = None
        elif current is not None and not line.startswith("."):
            cells[current][1].append(_instance(line))
    return cells


def flatten(cells, name, path=(), nets=None):
    """Devices of a cell with every net named from the cell's top.

    A net inside an instance is named by its path joined with '_', which is how
    the extraction names the drawn core's internal nets, so both forms match.
    The second result maps each such name to its ngspice probe path.
    """
    ports, instances = cells[name]
    nets = nets or {port: port for port in ports}
    probes = {}
    devices = []
    for instance in instances:
        local = []
        for node in instance.nodes:
            if node not in nets:
                nets[node] = "_".join(list(path) + [node])
                probes[nets[node]] = ".".join(list(path) + [node])
            local.append(nets[node])
        if instance.model in cells:
            inner_ports = cells[instance.model][0]
            inner_nets = dict(zip(inner_ports, local))
            inner_devices, inner_probes = flatten(cells, instance.model,
                                                  tuple(path) + (instance.name,), inner_nets)
            devices += inner_devices
            probes.update(inner_probes)
        else:
            devices.append(Device(list(path) + [instance.name], local, instance.model,
                                  instance.params, instance.text))
    for net in nets.values():
        probes.setdefault(net, net)
    return devices, probes


def osdi_name(instance, device):
    """ngspice name of the compact-model device inside a kit MOS subcircuit."""
    return "n." + ".".join([instance] + device.path + ["n" + device.model])


def osdi_vector(instance, device, quantity):
    return f"@{osdi_name(instance, device)}[{quantity}]"


def regulator_noise_name(cell, device):
    """ngspice's name of a kit device's noise in one cell of the noise deck's
    whole regulator: the MOS model inside it, or a resistor's r1."""
    inner = "n" + device.model if device.model in MOS else "nr1"
    return "n." + ".".join([f"xdut{NOISE_TAGS['regulator']}", cell] + device.path + [inner])


# ------------------------------------------------------------------------------
# Core and pass block topology
# ------------------------------------------------------------------------------

# core devices by gate and drain net (None: any drain)
CORE_GROUPS = {
    "input":        ("input device at fb",      "fb",       None),
    "load_n1":      ("stage 1 load at n1",      "xea_cm",   "xea_n1"),
    "stage2":       ("stage 2 pull-up",         "xea_n1",   "gate"),
    "m7":           ("branch A transconductor", "xcomp_ga", "xcomp_ma"),
    "m9":           ("branch B transconductor", "xcomp_gb", "xcomp_mb"),
    "diode_a":      ("branch A bias diode",     "xcomp_da", "xcomp_da"),
    "diode_b":      ("branch B bias diode",     "xcomp_db", "xcomp_db"),
    "mirror_a_in":  ("branch A mirror diode",   "xcomp_ma", "xcomp_ma"),
    "mirror_a_out": ("branch A mirror output",  "xcomp_ma", "gate"),
    "mirror_b_in":  ("branch B mirror diode",   "xcomp_mb", "xcomp_mb_src"),
    "mirror_b_out": ("branch B mirror output",  "xcomp_mb", "xcomp_b_out"),
}


class Topology:
    """Device groups of the core and pass block, found by their connections."""

    def __init__(self, netlist):
        cells = read_subcircuits(netlist)
        for cell in ("ldo_core", "ldo_pass", "ldo_bias", "ldo_divider", "ldo_cout"):
            if cell not in cells:
                raise BlockError(f"netlist has no subcircuit {cell}")
        self.core, self.probes = flatten(cells, "ldo_core")
        self.passblock, _ = flatten(cells, "ldo_pass")
        self.bias, _ = flatten(cells, "ldo_bias")
        self.divider, _ = flatten(cells, "ldo_divider")

        mos = [d for d in self.core if d.model in MOS]
        self.groups = {}
        for key, (label, gate, drain) in CORE_GROUPS.items():
            found = [d for d in mos if d.nodes[1] == gate and drain in (None, d.nodes[0])]
            if not found:
                raise BlockError(f"no device of the core's {label} in the netlist")
            self.groups[key] = found
        for net in ("xea_n1", "xea_n2", "xea_cm", "xcomp_ga", "xcomp_gb", "xcomp_da", "xcomp_db"):
            if net not in self.probes:
                raise BlockError(f"core has no net {net}")

        self.rc_a = self._resistor_path("xcomp_da", "xcomp_ga")
        self.rc_b = self._resistor_path("xcomp_db", "xcomp_gb")
        self.load_n1 = self._resistor_path("xea_n1", "xea_cm")
        self.load_n2 = self._resistor_path("xea_n2", "xea_cm")
        self.cc_a = self._capacitors("xcomp_ga", "vout")
        self.cc_b = self._capacitors("xcomp_gb", "vout")
        self.wire_n1 = self._wire_capacitance("xea_n1")
        self.wire_a = self._wire_capacitance("xcomp_ga")
        self.wire_b = self._wire_capacitance("xcomp_gb")

        pass_mos = [d for d in self.passblock if d.model in MOS]
        pass_devices = [d for d in pass_mos if d.nodes[0] == "vout" and d.nodes[1] == "gate"]
        if len(pass_devices) != 1:
            raise BlockError("ldo_pass holds no single device from gate to vout")
        self.pass_device = pass_devices[0]
        self.bleeder = [d for d in pass_mos if d.nodes[0] == "vout" and d is not self.pass_device]
        if not self.bleeder:
            raise BlockError("ldo_pass holds no bleeder at vout")
        self.w_pass = spice_number(self.pass_device.params["w"])

    def probe(self, instance, net):
        return f"{instance}.{self.probes[net]}"

    def _resistor_path(self, start, end):
        """Resistors reached from start without passing through end."""
        resistors = [d for d in self.core if d.model in RESISTORS]
        reached, found, frontier = {start}, [], [start]
        while frontier:
            net = frontier.pop()
            if net == end:
                continue
            for device in resistors:
                a, b = device.nodes[0], device.nodes[1]
                if net in (a, b) and device not in found:
                    found.append(device)
                    other = b if net == a else a
                    if other not in reached:
                        reached.add(other)
                        frontier.append(other)
        if end not in reached:
            raise BlockError(f"no resistor path from {start} to {end} in the core")
        return found

    def _capacitors(self, a, b):
        found = [d for d in self.core if d.model == "cap_cmim" and set(d.nodes[:2]) == {a, b}]
        if not found:
            raise BlockError(f"no cap_cmim from {a} to {b} in the core")
        return found

    def _wire_capacitance(self, net):
        """Wiring at a net from the extraction or the drawn estimate, vout excepted."""
        total = 0.0
        for device in self.core:
            if net not in device.nodes[:2] or "vout" in device.nodes[:2]:
                continue
            if device.model == "c":
                total += spice_number(device.params["value"])
            elif device.model == "cparasitic":
                total += spice_number(device.params["c"])
        return total


# ------------------------------------------------------------------------------
# ngspice runs and raw files
# ------------------------------------------------------------------------------

def read_raw(path):
    """Plots of an ngspice binary raw file, each a dict of name -> array."""
    with open(path, "rb") as handle:
        data = handle.read()
    plots, position = [], 0
    while position < len(data):
        marker = data.find(b"Binary:\n", position)
        if marker < 0:
            raise BlockError(f"{path}: no binary section")
        header = data[position:marker].decode("latin-1").splitlines()
        fields = {}
        names = []
        reading = False
        for line in header:
            if line.startswith("Variables:"):
                reading = True
                continue
            if reading:
                parts = line.split()
                if len(parts) >= 2 and parts[0].isdigit():
                    names.append(parts[1])
                continue
            if ":" in line:
                key, value = line.split(":", 1)
                fields[key.strip()] = value.strip()
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        complex_plot = "complex" in fields.get("Flags", "")
        width = 2 if complex_plot else 1
        size = count * points * width * 8
        start = marker + len(b"Binary:\n")
        values = np.frombuffer(data[start:start + size], dtype="<f8")
        if len(values) * 8 != size:
            raise BlockError(f"{path}: truncated data")
        values = values.reshape(points, count, width)
        plot = {}
        for index, name in enumerate(names):
            column = values[:, index, 0] + 1j * values[:, index, 1] if complex_plot else values[:, index, 0]
            key = name
            while key in plot:
                key += "#"
            plot[key] = column
        plot["__name__"] = fields.get("Plotname", "")
        plots.append(plot)
        position = start + size
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
            position += 1
    return plots


def read_plot(folder, name):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise BlockError(f"ngspice wrote no {name}")
    plots = read_raw(path)
    if len(plots) != 1:
        raise BlockError(f"{name} holds {len(plots)} plots, expected one")
    return plots[0]


def vector(plot, name, source):
    # ngspice names a saved device current i(@...)
    for key in (name.lower(), f"i({name.lower()})"):
        if key in plot:
            return plot[key]
    raise BlockError(f"{source} lacks the vector {name}")


def start_run(setting, name, deck):
    """Write a deck into the run folder and start ngspice on it."""
    path = os.path.join(setting.folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = open(os.path.join(setting.folder, name + ".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=setting.folder,
                               stdout=log, stderr=subprocess.STDOUT)
    return name, process, log


FAILURES = ("simulation(s) aborted", "timestep too small", "no convergence", "fatal",
            "too many args")


def finish_run(setting, run, fallback_allowed):
    name, process, log = run
    code = process.wait()
    log.close()
    with open(os.path.join(setting.folder, name + ".log")) as handle:
        text = handle.read()
    problems = [line.strip() for line in text.splitlines()
                if line.lower().lstrip().startswith("error")
                or any(words in line.lower() for words in FAILURES)]
    # A block deck starts from the regulator's solution, so a transient
    # operating point there means its levels are not the regulator's.
    if not fallback_allowed and "transient op started" in text.lower():
        problems.append("operating point only through the transient fallback")
    if code != 0 or problems:
        detail = problems[0] if problems else f"exit code {code}"
        raise BlockError(f"ngspice run {name} failed: {detail}")
    return text


def run_decks(setting, decks, fallback_allowed=False):
    """Run decks two at a time and return their logs."""
    logs, pending = {}, list(decks.items())
    while pending:
        batch, pending = pending[:2], pending[2:]
        runs = [start_run(setting, name, deck) for name, deck in batch]
        failure = None
        for run in runs:
            try:
                logs[run[0]] = finish_run(setting, run, fallback_allowed)
            except BlockError as error:
                failure = failure or error
        if failure:
            raise failure
    return logs


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def deck_head(setting, title, supply_ac=0):
    return "\n".join([
        f"bidwell-regulator model: {title}",
        f".include {setting.header}",
        f".include {setting.netlist}",
        f".include {TOP_LEVEL}",
        "",
        "* supply",
        f"vvdd vdd 0 dc {{vdd}} ac {supply_ac}",
        "",
    ])


def bench_sources(setting, tag, reference=True):
    """The benches' reference, bias and enable sources for one instance."""
    lines = []
    if reference:
        lines += [f"vvref{tag} vrefs{tag} 0 dc {{vref}} ac 0",
                  f"rvref{tag} vrefs{tag} vref{tag} {VREF_RESISTOR:.6g}"]
    lines += [f"iibias{tag} vdd ibias{tag} {setting.ibias:.6g}",
              f"ribias{tag} vdd ibias{tag} {IBIAS_RESISTOR:.6g}",
              f"ren{tag} vdd en{tag} {EN_RESISTOR:.6g}"]
    return lines


def bias_instance(tag):
    return (f"xb{tag} vdd 0 ibias{tag} en{tag} enb{tag} ntail{tag} nbias{tag} "
            f"ncas{tag} pbias{tag} pcas{tag} ldo_bias")


def regulator(setting, tag, load, level=None):
    guess = nodesets(level, tag) if level else []
    return ["* whole regulator"] + bench_sources(setting, tag) + [
        f"iload{tag} vout{tag} 0 {load:.6g}",
        f"xdut{tag} vdd 0 vout{tag} vref{tag} ibias{tag} en{tag} ldo",
    ] + guess + [""]


def core_block(setting, tag, level):
    return ["* core with its bias, fb, vout and gate held"] + bench_sources(setting, tag) + [
        bias_instance(tag),
        f"xc{tag} vdd 0 vref{tag} fb{tag} vo{tag} g{tag} ntail{tag} nbias{tag} "
        f"ncas{tag} pbias{tag} pcas{tag} ldo_core",
        f"vfb{tag} fb{tag} 0 dc {level['fb']:.10g} ac 0",
        f"vvo{tag} vo{tag} 0 dc {level['vout']:.10g} ac 0",
        f"vg{tag} g{tag} 0 dc {level['gate']:.10g} ac 0",
    ] + nodesets(level, tag, {"xcore": "xc", "xbias": "xb"}) + [""]


def pass_block(setting, tag, level):
    return ["* pass block with its own bias, gate and vout held"] + \
        bench_sources(setting, tag, reference=False) + [
        bias_instance(tag),
        f"xp{tag} vdd 0 g{tag} vo{tag} en{tag} nbias{tag} ldo_pass",
        f"vg{tag} g{tag} 0 dc {level['gate']:.10g} ac 0",
        f"vvo{tag} vo{tag} 0 dc {level['vout']:.10g} ac 0",
    ] + nodesets(level, tag, {"xpass": "xp", "xbias": "xb"}) + [""]


def divider_block(tag, level):
    return ["* divider, vout held and fb open",
            f"xd{tag} vo{tag} fb{tag} 0 ldo_divider",
            f"vvo{tag} vo{tag} 0 dc {level['vout']:.10g} ac 0",
            ""]


def divider_port(tag, level):
    return ["* divider, vout held and fb driven",
            f"xd{tag} vo{tag} fb{tag} 0 ldo_divider",
            f"vvo{tag} vo{tag} 0 dc {level['vout']:.10g} ac 0",
            f"vfb{tag} fb{tag} 0 dc {level['fb']:.10g} ac 0",
            ""]


def cout_block(tag, level):
    return ["* load capacitor",
            f"xo{tag} vo{tag} 0 ldo_cout",
            f"vvo{tag} vo{tag} 0 dc {level['vout']:.10g} ac 0",
            ""]


def passive_alone(tag, devices, start, end, start_level, end_level):
    """Copies of core devices between two nets, driven alone at their levels."""
    lines = [f"* {start} to {end} of the core, alone"]
    for index, device in enumerate(devices):
        nodes = []
        for node in device.nodes:
            if node == start:
                nodes.append(f"pa{tag}")
            elif node == end:
                nodes.append(f"pb{tag}")
            elif node == "vss":
                nodes.append("0")
            else:
                nodes.append(f"{tag}_{node}")
        lines.append(f"x{tag}{index} {' '.join(nodes)} {device.model} {device.text}")
    lines += [f"va{tag} pa{tag} 0 dc {start_level:.10g} ac 1",
              f"vb{tag} pb{tag} 0 dc {end_level:.10g} ac 0",
              ""]
    return lines


def control(lines):
    return "\n".join([".control", "set num_threads=1", "set filetype=binary"] + lines
                     + [".endc", "", ".end", ""])


# ------------------------------------------------------------------------------
# Operating points of the whole regulator
# ------------------------------------------------------------------------------

LEVEL_NETS = {"fb": "fb", "gate": "gate", "da": "xcomp_da", "db": "xcomp_db",
              "ga": "xcomp_ga", "gb": "xcomp_gb", "n1": "xea_n1", "n2": "xea_n2",
              "cm": "xea_cm"}

LOAD_STEP = 1e-3


def operating_points(setting, topology):
    """Sweep the whole regulator's load and return its levels and node voltages."""
    body = regulator(setting, "w", 0.0)
    top = LOADS[-1]
    deck = deck_head(setting, "operating points") + "\n".join(body) + "\n" + control([
        f"dc iloadw 0 {top:.6g} {LOAD_STEP:.6g}",
        "write op.raw all",
    ])
    # The load sweep may start through the transient fallback; its levels are checked below.
    run_decks(setting, {"op": deck}, fallback_allowed=True)
    plot = read_plot(setting.folder, "op.raw")
    sweep = -np.real(vector(plot, "i(vvdd)", "op.raw"))
    count = len(sweep)
    if count != round(top / LOAD_STEP) + 1:
        raise BlockError(f"load sweep of the regulator stopped after {count} points")
    levels = {}
    for load in LOADS:
        index = round(load / LOAD_STEP)
        level = {"vout": float(vector(plot, "v(voutw)", "op.raw")[index])}
        for key, net in LEVEL_NETS.items():
            level[key] = float(vector(plot, f"v({_regulator_probe(topology, 'w', net)})", "op.raw")[index])
        if abs(level["vout"] - VOUT_TARGET) > 0.1 * VOUT_TARGET:
            raise BlockError(f"regulator operating point at {load * 1e3:g} mA failed: "
                             f"vout = {level['vout']:.4f} V")
        level["nodes"] = {name: float(np.real(values[index])) for name, values in plot.items()
                          if name.startswith("v(xdutw.") and "#" not in name}
        levels[load] = level
    return levels


def _regulator_probe(topology, tag, net):
    if net in ("fb", "gate"):
        return f"xdut{tag}.{net}"
    return f"xdut{tag}.xcore.{topology.probes[net]}"


HELD = ("fb", "gate", "vout", "vdd", "vref", "vss", "ibias", "en")


def nodesets(level, tag, cells=None):
    """Node voltages of the whole regulator as the starting guess of a block.

    The blocks sit at the regulator's levels, so its solution is theirs; without
    it every operating point of a block deck takes seconds of gmin stepping.
    cells maps the regulator's instances to the block's; None means a regulator.
    """
    lines = []
    for name, value in level["nodes"].items():
        path = name[len("v(xdutw."):-1].split(".")
        if cells is None:
            node = ".".join([f"xdut{tag}"] + path)
        elif len(path) == 1:
            if path[0] in HELD or "xbias" not in cells:
                continue
            node = path[0] + tag
        elif path[0] in cells:
            node = ".".join([cells[path[0]] + tag] + path[1:])
        else:
            continue
        lines.append(f".nodeset v({node})={value:.10g}")
    return lines


# ------------------------------------------------------------------------------
# AC deck of every block at every load
# ------------------------------------------------------------------------------

# PSP gives intrinsic capacitances (cgg = cgs + cgd + cgb) and overlaps apart
CORE_OSDI = ("gm", "gds", "ids", "cgg", "cgsol", "cgdol", "cjd")
PASS_OSDI = ("gm", "gds", "ids", "cgg", "cgs", "cgd", "cgb", "cgsol", "cgdol", "cjd")

# every MOS of the core, its bias and the pass block at the noise load, for the noise model
NOISE_OSDI = ("gm", "gds", "ids")

EXCITATIONS = ("fb", "vout", "gate", "vdd")
SAVE_PART   = 100


def _core_devices(topology):
    return [device for devices in topology.groups.values() for device in devices]


def noise_instances(topology):
    """Each block's MOS at the noise load: (block, instance in the ac deck, devices)."""
    index = LOADS.index(NOISE_LOAD)
    return [(block, instance, [d for d in devices if d.model in MOS])
            for block, instance, devices in (("core", f"xcc{index}", topology.core),
                                              ("bias", f"xbc{index}", topology.bias),
                                              ("pass", f"xpp{index}", topology.passblock))]


def ac_deck(setting, topology, levels):
    body, op_vectors, ac_vectors = [], [], []
    sources = {name: [] for name in EXCITATIONS}
    sources["vdd"].append("vvdd")
    for index, load in enumerate(LOADS):
        core, passtag = f"c{index}", f"p{index}"
        body += core_block(setting, core, levels[load])
        body += pass_block(setting, passtag, levels[load])
        sources["fb"].append(f"vfb{core}")
        sources["vout"] += [f"vvo{core}", f"vvo{passtag}"]
        sources["gate"] += [f"vg{core}", f"vg{passtag}"]
        ac_vectors += [f"i(vfb{core})", f"i(vvo{core})", f"i(vg{core})",
                       f"i(vvo{passtag})", f"i(vg{passtag})"]
        for net in ("xea_n1", "xcomp_ga", "xcomp_gb"):
            ac_vectors.append(f"v({topology.probe('xc' + core, net)})")
        for device in _core_devices(topology):
            op_vectors += [osdi_vector("xc" + core, device, q) for q in CORE_OSDI]
        for device in [topology.pass_device] + topology.bleeder:
            op_vectors += [osdi_vector("xp" + passtag, device, q) for q in PASS_OSDI]

    for _, instance, devices in noise_instances(topology):
        op_vectors += [osdi_vector(instance, device, q) for device in devices for q in NOISE_OSDI]

    typical = levels[NOISE_LOAD]
    body += divider_block("d", typical)
    body += divider_port("f", typical)
    body += cout_block("o", typical)
    body += passive_alone("ra", topology.rc_a, "xcomp_da", "xcomp_ga", typical["da"], typical["ga"])
    body += passive_alone("rb", topology.rc_b, "xcomp_db", "xcomp_gb", typical["db"], typical["gb"])
    body += passive_alone("ca", topology.cc_a, "xcomp_ga", "vout", typical["ga"], typical["vout"])
    body += passive_alone("cb", topology.cc_b, "xcomp_gb", "vout", typical["gb"], typical["vout"])
    body += passive_alone("l1", topology.load_n1, "xea_n1", "xea_cm", typical["n1"], typical["cm"])
    body += passive_alone("l2", topology.load_n2, "xea_n2", "xea_cm", typical["n2"], typical["cm"])
    sources["vout"] += ["vvod", "vvoo"]
    sources["fb"].append("vfbf")
    ac_vectors += ["i(vvod)", "v(fbd)", "i(vfbf)", "i(vvoo)", "i(vara)", "i(varb)", "i(vaca)", "i(vacb)",
                   "i(val1)", "i(val2)"]

    # ngspice refuses a command line of too many words, so the saves come in parts
    saved = list(dict.fromkeys(op_vectors + ac_vectors))
    lines = ["save " + " ".join(saved[k:k + SAVE_PART]) for k in range(0, len(saved), SAVE_PART)]
    lines += ["op", "write op_blocks.raw all"]
    for name in EXCITATIONS:
        lines += [f"alter {source} acmag=1" for source in sources[name]]
        lines += [f"ac {AC_SWEEP}", f"write ac_{name}.raw " + " ".join(ac_vectors)]
        lines += [f"alter {source} acmag=0" for source in sources[name]]
    return deck_head(setting, "block admittances") + "\n".join(body) + "\n" + control(lines)


# ------------------------------------------------------------------------------
# Noise deck at the noise load
# ------------------------------------------------------------------------------

# instance tags of the noise deck
NOISE_TAGS = {"core": "n", "pass": "q", "divider": "e", "regulator": "r"}


def noise_deck(setting, levels):
    level, tags = levels[NOISE_LOAD], NOISE_TAGS
    body = core_block(setting, tags["core"], level)
    body += pass_block(setting, tags["pass"], level)
    body += divider_block(tags["divider"], level)
    body += regulator(setting, tags["regulator"], NOISE_LOAD, level)
    # The H sources read each holding source's current as a noiseless voltage.
    body += ["* short-circuit currents as voltages",
             f"hcore ncore 0 vg{tags['core']} 1",
             f"hpass npass 0 vvo{tags['pass']} 1",
             ""]
    outputs = {"core": "v(ncore)", "pass": "v(npass)", "divider": f"v(fb{tags['divider']})",
               "regulator": f"v(vout{tags['regulator']})"}
    lines = []
    for index, name in enumerate(NOISE_TAGS):
        lines += [f"noise {outputs[name]} vvdd {NOISE_SWEEP} 1",
                  f"setplot noise{2 * index + 1}",
                  f"write noise_{name}.raw all"]
    return deck_head(setting, "noise at 10 mA", supply_ac=1) + "\n".join(body) + "\n" + control(lines)


# ------------------------------------------------------------------------------
# Unit devices: the noise model's coefficients of each MOS type
# ------------------------------------------------------------------------------
# The design's unit, 4/0.5 um at 2 uA with 0.6 V across it, one of each type.
# Its gate is held by a diode copy of itself; the unit's own contribution to
# its drain current is read, so the copy's noise does not enter.

UNIT_DEVICE = {"w": 4e-6, "l": 0.5e-6, "current": 2e-6, "vds": 0.6}
UNIT_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")

# channel thermal noise of PSP: the uncorrelated part, the part correlated with
# the induced gate noise, and the edge transistor's
CHANNEL_NOISE = ("idid", "igig", "ididedge")


def unit_deck(setting):
    u = UNIT_DEVICE
    size = f"w={u['w']:.6g} l={u['l']:.6g} ng=1"
    body, save, lines = ["* unit devices, drain current read by an H source"], [], []
    for index, model in enumerate(UNIT_MODELS):
        tag = f"u{index}"
        if "nmos" in model:
            body += [f"i{tag} vdd g{tag} {u['current']:.6g}",
                     f"xd{tag} g{tag} g{tag} 0 0 {model} {size}",
                     f"xm{tag} d{tag} g{tag} 0 0 {model} {size}",
                     f"vd{tag} d{tag} 0 dc {u['vds']:.6g}"]
        else:
            body += [f"i{tag} g{tag} 0 {u['current']:.6g}",
                     f"xd{tag} g{tag} g{tag} vdd vdd {model} {size}",
                     f"xm{tag} d{tag} g{tag} vdd vdd {model} {size}",
                     f"vd{tag} d{tag} 0 dc {{vdd - {u['vds']:.6g}}}"]
        body.append(f"h{tag} o{tag} 0 vd{tag} 1")
        lines += [f"noise v(o{tag}) vvdd {NOISE_SWEEP} 1",
                  f"setplot noise{2 * index + 1}",
                  f"write unit_{index}.raw all"]
        save += [f"@n.xm{tag}.n{model}[{q}]" for q in NOISE_OSDI]
    lines += ["save " + " ".join(save), "op", "write unit_op.raw all"]
    return deck_head(setting, "unit devices", supply_ac=1) + "\n".join(body) + "\n" + control(lines)


def read_unit(setting):
    """Each unit's operating point and its flicker and channel noise, A^2/Hz."""
    op = read_plot(setting.folder, "unit_op.raw")
    units = {}
    for index, model in enumerate(UNIT_MODELS):
        source = f"unit_{index}.raw"
        plot = read_plot(setting.folder, source)
        base = f"onoise_n.xmu{index}.n{model}"
        flicker = [key for key in plot if key.startswith(base + "_flicker")]
        if not flicker:
            raise BlockError(f"{source} lists no flicker noise of the unit {model}")
        unit = {q: float(np.real(vector(op, f"@n.xmu{index}.n{model}[{q}]", "unit_op.raw")[0]))
                for q in NOISE_OSDI}
        unit.update({
            "w": UNIT_DEVICE["w"], "l": UNIT_DEVICE["l"],
            "freq": np.real(vector(plot, "frequency", source)),
            "flicker": sum(np.real(plot[key]) ** 2 for key in flicker),
            "channel": sum(np.real(vector(plot, f"{base}_{name}", source)) ** 2
                           for name in CHANNEL_NOISE),
        })
        units[model] = unit
    return units


# ------------------------------------------------------------------------------
# Static deck: fb against the core's gate current at every load
# ------------------------------------------------------------------------------

def static_deck(setting, levels, drift):
    first = levels[LOADS[0]]
    body = core_block(setting, "s", first) + divider_block("t", levels[NOISE_LOAD])
    lines = ["save i(vgs) v(fbt) i(vvot)", "op", "write divider.raw v(fbt) i(vvot)"]
    # One core instance serves every load, so a mismatch draw stays the same across them.
    for index, load in enumerate(LOADS):
        level = levels[load]
        lines += [f"alter vgs dc={level['gate']:.10g}",
                  f"alter vvos dc={level['vout']:.10g}",
                  f"dc vfbs {level['fb'] - STATIC_SPAN:.10g} {level['fb'] + STATIC_SPAN:.10g} "
                  f"{STATIC_STEP:.6g}",
                  f"write static_{index}.raw i(vgs)"]
    if drift:
        level = levels[NOISE_LOAD]
        low, high, step = DRIFT_TEMPS
        lines += [f"alter vgs dc={level['gate']:.10g}",
                  f"alter vvos dc={level['vout']:.10g}",
                  f"dc vfbs {level['fb'] - STATIC_SPAN:.10g} {level['fb'] + STATIC_SPAN:.10g} "
                  f"{STATIC_STEP:.6g} temp {low:g} {high:g} {step:g}",
                  "write drift.raw i(vgs) v(fbt)"]
    return deck_head(setting, "static levels") + "\n".join(body) + "\n" + control(lines)


def zero_crossing(fb, current, source):
    """fb at which the core's gate current changes sign."""
    sign = np.sign(current)
    steps = np.nonzero(sign[:-1] != sign[1:])[0]
    if len(steps) != 1:
        raise BlockError(f"{source}: the core's gate current crosses zero {len(steps)} times "
                         "within the fb sweep")
    k = steps[0]
    share = current[k] / (current[k] - current[k + 1])
    return float(fb[k] + share * (fb[k + 1] - fb[k]))


# ------------------------------------------------------------------------------
# Measurement: everything the model takes from simulation
# ------------------------------------------------------------------------------

@dataclass
class Measurement:
    setting:   Setting
    levels:    dict
    params:    dict = field(default_factory=dict)
    freq:      np.ndarray = None
    core:      dict = field(default_factory=dict)
    passblock: dict = field(default_factory=dict)
    probes:    dict = field(default_factory=dict)
    divider:   dict = field(default_factory=dict)
    passive:   dict = field(default_factory=dict)
    cout:      np.ndarray = None
    noise:     dict = field(default_factory=dict)
    static:    dict = field(default_factory=dict)
    osdi:      dict = field(default_factory=dict)
    unit:      dict = field(default_factory=dict)
    devices:   list = field(default_factory=list)
    resistors: dict = field(default_factory=dict)


def _at(freq, values, target):
    index = int(np.argmin(np.abs(np.log(freq / target))))
    if abs(math.log(freq[index] / target)) > 0.05:
        raise BlockError(f"sweep has no point near {target:g} Hz")
    return values[index]


def read_ac(setting, topology, measurement):
    folder = setting.folder
    plots = {name: read_plot(folder, f"ac_{name}.raw") for name in EXCITATIONS}
    freq = np.real(plots["fb"]["frequency"])
    for name, plot in plots.items():
        if len(plot["frequency"]) != len(freq):
            raise BlockError(f"ac_{name}.raw has a different sweep")
    measurement.freq = freq

    def current(plot, source, name):
        # current into the block at the port that the source holds
        return -vector(plot, f"i({source})", f"ac_{name}.raw")

    for index, load in enumerate(LOADS):
        core, passtag = f"c{index}", f"p{index}"
        y = {}
        for name, plot in plots.items():
            y["gate", name] = current(plot, f"vg{core}", name)
            y["vout", name] = current(plot, f"vvo{core}", name)
            y["fb", name] = current(plot, f"vfb{core}", name)
        measurement.core[load] = y
        measurement.probes[load] = {
            net: {name: vector(plot, f"v({topology.probe('xc' + core, net)})", f"ac_{name}.raw")
                  for name, plot in plots.items()}
            for net in ("xea_n1", "xcomp_ga", "xcomp_gb")}
        y = {}
        for name in ("gate", "vout", "vdd"):
            y["gate", name] = current(plots[name], f"vg{passtag}", name)
            y["vout", name] = current(plots[name], f"vvo{passtag}", name)
        measurement.passblock[load] = y

    vout_plot = plots["vout"]
    measurement.divider = {"beta": vector(vout_plot, "v(fbd)", "ac_vout.raw"),
                           "y": current(vout_plot, "vvod", "vout"),
                           "y_fb": current(plots["fb"], "vfbf", "fb")}
    measurement.cout = current(vout_plot, "vvoo", "vout")
    passive = {}
    for tag in ("ra", "rb", "ca", "cb", "l1", "l2"):
        passive[tag] = current(vout_plot, f"va{tag}", "vout")
    return passive


def read_osdi(setting, topology):
    plot = read_plot(setting.folder, "op_blocks.raw")
    values = {}
    for index, load in enumerate(LOADS):
        core, passtag = f"c{index}", f"p{index}"
        groups = {}
        for label, devices in topology.groups.items():
            groups[label] = {q: sum(float(vector(plot, osdi_vector("xc" + core, d, q), "op_blocks.raw")[0])
                                    for d in devices) for q in CORE_OSDI}
        for label, devices in (("pass", [topology.pass_device]), ("bleeder", topology.bleeder)):
            groups[label] = {q: sum(float(vector(plot, osdi_vector("xp" + passtag, d, q), "op_blocks.raw")[0])
                                    for d in devices) for q in PASS_OSDI}
        values[load] = groups
    return values


def read_devices(setting, topology):
    """Nets, size, gm, gds and drain current of every MOS at the noise load.

    Each is named as ngspice names its noise in the whole regulator's run.
    """
    plot = read_plot(setting.folder, "op_blocks.raw")
    cells = {"core": "xcore", "bias": "xbias", "pass": "xpass"}
    records = []
    for block, instance, devices in noise_instances(topology):
        for device in devices:
            record = {"name": regulator_noise_name(cells[block], device), "block": block,
                      "model": device.model, "drain": device.nodes[0], "gate": device.nodes[1],
                      "source": device.nodes[2], "w": spice_number(device.params["w"]),
                      "l": spice_number(device.params["l"]),
                      "m": spice_number(device.params.get("m", "1"))}
            for quantity in NOISE_OSDI:
                record[quantity] = float(np.real(vector(plot, osdi_vector(instance, device, quantity),
                                                        "op_blocks.raw")[0]))
            records.append(record)
    return records


def noise_resistors(topology):
    """ngspice's names of the regulator's resistors, by the chain each belongs to."""
    tag = NOISE_TAGS["regulator"]

    def names(cell, devices):
        return [regulator_noise_name(cell, d) for d in devices]

    chains = {"load_n1": names("xcore", topology.load_n1),
              "load_n2": names("xcore", topology.load_n2),
              "rc_a": names("xcore", topology.rc_a),
              "rc_b": names("xcore", topology.rc_b)}
    drawn = set(chains["load_n1"] + chains["load_n2"] + chains["rc_a"] + chains["rc_b"])
    stray = [n for n in names("xcore", [d for d in topology.core if d.model in RESISTORS])
             if n not in drawn]
    if stray:
        raise BlockError(f"core resistor {stray[0]} belongs to no chain of the noise model")
    divider = [d for d in topology.divider if d.model in RESISTORS]
    chains["divider_top"] = names("xdivider", [d for d in divider if "vout" in d.nodes[:2]])
    chains["divider_bottom"] = names("xdivider", [d for d in divider if "vout" not in d.nodes[:2]])
    chains["bias_lines"] = names("xbias", [d for d in topology.bias if d.model in RESISTORS])
    chains["vref"], chains["ibias"], chains["en"] = [f"rvref{tag}"], [f"ribias{tag}"], [f"ren{tag}"]
    return chains


def read_noise(setting):
    """Noise spectra with per-device contributions, checked against their totals."""
    spectra = {}
    for name in NOISE_TAGS:
        source = f"noise_{name}.raw"
        plot = read_plot(setting.folder, source)
        freq = np.real(vector(plot, "frequency", source))
        total = np.real(vector(plot, "onoise_spectrum", source))
        devices = _device_totals(plot)
        spectra[name] = {"freq": freq, "total": total, "devices": devices}
        if name == "regulator":
            continue
        grouped = sum(value ** 2 for device, value in devices.items() if noise_group(device))
        if np.max(np.abs(grouped / total ** 2 - 1)) > 1e-3:
            raise BlockError(f"{source}: the grouped contributions miss part of the total")
    core, divider = NOISE_TAGS["core"], NOISE_TAGS["divider"]
    _check_resistor_noise(spectra["core"]["devices"], f".xc{core}.", "the core's rppd")
    _check_resistor_noise(spectra["divider"]["devices"], f".xd{divider}.", "the divider's rhigh")
    return spectra


def _device_totals(plot):
    """Each device's own total, leaving out its per-source vectors."""
    names = [n for n in plot if n.startswith("onoise_") and n != "onoise_spectrum" and "#" not in n]
    names.sort()
    totals, kept = {}, set()
    for name in names:
        cuts = [k for k, letter in enumerate(name) if letter == "_"]
        if any(name[:k] in kept for k in cuts):
            continue
        kept.add(name)
        totals[name[len("onoise_"):]] = np.real(plot[name])
    return totals


def _check_resistor_noise(devices, prefix, label):
    resistors = {name: value for name, value in devices.items()
                 if prefix in name and name.endswith(".nr1")}
    if not resistors:
        raise BlockError(f"noise run lists no contribution of {label} resistors")
    silent = [name for name, value in resistors.items() if not np.all(value > 0)]
    if silent:
        raise BlockError(f"{label} resistors make no thermal noise in .noise: {silent[0]}")


NOISE_GROUPS = ("core", "bias", "vref", "divider", "pass")


def noise_group(name):
    """Block of the model that a device of the noise decks belongs to."""
    core, passtag, divider = NOISE_TAGS["core"], NOISE_TAGS["pass"], NOISE_TAGS["divider"]
    if f".xc{core}." in name:
        return "core"
    if f".xb{core}." in name or name in (f"ribias{core}", f"ren{core}"):
        return "bias"
    if name == f"rvref{core}":
        return "vref"
    if f".xp{passtag}." in name or f".xb{passtag}." in name or name in (f"ribias{passtag}", f"ren{passtag}"):
        return "pass"
    if f".xd{divider}." in name:
        return "divider"
    return None


def read_static(setting, levels, drift):
    divider = read_plot(setting.folder, "divider.raw")
    fb = float(vector(divider, "v(fbt)", "divider.raw")[0])
    drawn = -float(vector(divider, "i(vvot)", "divider.raw")[0])
    vout = levels[NOISE_LOAD]["vout"]
    result = {"beta": fb / vout, "r_fb1": (vout - fb) / drawn, "r_fb2": fb / drawn, "fb_zero": {}}
    for index, load in enumerate(LOADS):
        plot = read_plot(setting.folder, f"static_{index}.raw")
        sweep = np.real(vector(plot, "v(v-sweep)", f"static_{index}.raw"))
        result["fb_zero"][load] = zero_crossing(sweep, np.real(vector(plot, "i(vgs)", f"static_{index}.raw")),
                                                f"static sweep at {load * 1e3:g} mA")
    if drift:
        plot = read_plot(setting.folder, "drift.raw")
        sweep = np.real(vector(plot, "v(v-sweep)", "drift.raw"))
        current = np.real(vector(plot, "i(vgs)", "drift.raw"))
        ratio = np.real(vector(plot, "v(fbt)", "drift.raw")) / vout
        low, high, step = DRIFT_TEMPS
        temps = np.arange(low, high + step / 2, step)
        points = len(sweep) // len(temps)
        if points * len(temps) != len(sweep):
            raise BlockError("drift sweep has an unexpected length")
        result["drift"] = []
        for k, temp in enumerate(temps):
            part = slice(k * points, (k + 1) * points)
            fb_zero = zero_crossing(sweep[part], current[part], f"drift sweep at {temp:g} C")
            result["drift"].append((float(temp), fb_zero, float(ratio[part][0])))
    return result


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
# The parameter mapping (params.json), SI units, angular frequencies in rad/s:
#
#   beta            divider ratio fb/vout at DC
#   r_fb1, r_fb2    divider resistances above and below fb
#   c_l             load capacitor at 100 kHz
#   r_c_a, r_c_b    branch resistors RC of branches A and B
#   c_c_a, c_c_b    branch capacitors CC of branches A and B
#   gm7, gm9        branch transconductors at the noise load
#   gm_da, gm_db    branch bias diodes, 1/gm_d in series with RC
#   k_a, k_b        branch mirror gains
#   c_i1, c_i2      branch gate capacitances, compact model and wiring
#   w_pass          pass device width
#   c_ov_gs/gd      pass device overlap capacitance per width
#   noise           noise spectra at the noise load, each a list:
#     freq            their frequencies
#     ea_core         core devices, referred to fb, V/rtHz
#     ea_bias         bias cell, referred to fb, V/rtHz
#     ea_vref         10 kOhm reference source, referred to fb, V/rtHz
#     divider         divider's open-circuit fb noise, V/rtHz
#     pass            pass block's short-circuit vout current, A/rtHz
#   r_load_n1, r_load_n2  stage 1 load resistor chains from n1 and n2 to cm
#   r_vref, r_ibias       the benches' reference and bias source resistors
#   noise_devices   every MOS of the core, its bias and the pass block at the
#                   noise load: ngspice noise name, block, model, drain, gate,
#                   source, w, l, m, gm, gds, ids
#   noise_resistors ngspice noise names of the resistors, by chain
#   unit_noise      per MOS model, the unit device's gm, gds, ids, w, l and
#                   its own flicker and channel noise, A^2/Hz, on freq
#   loads           per load current:
#     vout, vgate, vfb  levels of the whole regulator
#     gm1, r_o1, c_o1   stage 1 input device, gain resistance, n1 capacitance
#     gm3               stage 2 pull-up
#     g_ea              core's DC transconductance from fb to gate current
#     lag_pole          first stage's lag pole, fitted
#     lag_zero          first stage's lag zero, fitted
#     n1_pole           first stage's output pole p5, fitted
#     r_g               gate resistance to ground, core and pass block
#     c_o2              core's gate capacitance
#     c_g               core and pass block gate capacitance
#     g_dd, c_dd        core's supply-to-gate transadmittance besides branch B
#     gm8, gm10         branch output transconductances, k·gm7 and k·gm9
#     gm_p, gds_p       pass device, from the pass block's port admittances
#     c_gs_p            pass block gate capacitance less c_gd_p, taken to vdd
#     c_gd_p            pass device gate to vout
#     c_db_p            pass device drain junction to its well at vdd
#     g_out             pass block's other conductance at vout (bleeder)
#     r_l, r_o, c_o     load resistance, output resistance and capacitance

# first-stage fit band and its worst allowed relative error
FIT_TOP   = 20e6
FIT_LIMIT = 0.1
FIT_STARTS = 4

def _capacitance(freq, y):
    return float(np.imag(_at(freq, y, CAP_FREQ)) / (2 * math.pi * CAP_FREQ))


def _conductance(freq, y):
    return float(np.real(_at(freq, y, LOW_FREQ)))


def _gate_total(values):
    return values["cgg"] + values["cgsol"] + values["cgdol"]


def first_stage(s, g_ea, lag_zero, lag_pole, n1_pole):
    """g_ea(s), the core's fb-to-gate transconductance as a small rational form."""
    return g_ea * (1 + s / lag_zero) / ((1 + s / lag_pole) * (1 + s / n1_pole))


def fit_first_stage(freq, y_gate_fb, source):
    """Lag zero, lag pole and n1 pole fitted to the fb-to-gate admittance.

    The fit runs on log magnitude and phase below FIT_TOP from a grid of
    starts across the band, and fails when any point misses by over FIT_LIMIT.
    """
    g_ea = -float(np.real(_at(freq, y_gate_fb, LOW_FREQ)))
    band = freq <= FIT_TOP
    if np.count_nonzero(band) < 10:
        raise BlockError(f"{source}: too few points below {FIT_TOP:g} Hz for the first-stage fit")
    s = 2j * math.pi * freq[band]
    measured = -y_gate_fb[band]

    def residual(x):
        ratio = np.log(first_stage(s, g_ea, *np.exp(x)) / measured)
        return np.concatenate([ratio.real, ratio.imag])

    # starts and bounds span the band and a decade beyond
    low, high = math.log(2 * math.pi * freq[band][1]), math.log(20 * math.pi * FIT_TOP)
    grid = np.linspace(low, high, FIT_STARTS)
    best = None
    for start in ((a, b, c) for a in grid for b in grid for c in grid):
        result = optimize.least_squares(residual, start, bounds=(low, high))
        if best is None or result.cost < best.cost:
            best = result
    if best is None or not best.success:
        raise BlockError(f"{source}: the first-stage fit did not converge")

    lag_zero, first, second = np.exp(best.x)
    lag_pole, n1_pole = sorted((first, second))
    error = np.abs(first_stage(s, g_ea, lag_zero, lag_pole, n1_pole) / measured - 1)
    worst = int(np.argmax(error))
    if error[worst] > FIT_LIMIT:
        raise BlockError(f"{source}: the first-stage fit misses the core's fb-to-gate admittance "
                         f"by {error[worst] * 100:.1f} % at {freq[band][worst] / 1e6:.3g} MHz")
    return {"lag_zero": float(lag_zero), "lag_pole": float(lag_pole), "n1_pole": float(n1_pole)}


def branch_transfer(s, r_c, c_c, gm_d, c_i):
    """v_g/v_o of a differentiator: CC into RC and 1/gm_d in series, c_i at its gate."""
    series = r_c + 1 / gm_d
    return s * c_c * series / (1 + s * (c_c + c_i) * series)


def core_supply(measurement, params, load, gm10):
    """g_dd and c_dd: the core's vdd-to-gate transadmittance besides branch B.

    Branch B's transconductor and diode sit on vdd, so the network refers that
    branch to vdd; its share in the lumped form, gm10 times its transfer, is
    taken out here so that it is not counted twice.
    """
    freq = measurement.freq
    s = 2j * math.pi * freq
    branch = gm10 * branch_transfer(s, params["r_c_b"], params["c_c_b"], params["gm_db"],
                                    params["c_i2"])
    rest = measurement.core[load]["gate", "vdd"] - branch
    return {"g_dd": -_conductance(freq, rest), "c_dd": -_capacitance(freq, rest)}


def noise_spectra(measurement):
    """The blocks' noise densities at the noise load, the core's referred to fb."""
    spectra, freq = measurement.noise, measurement.freq
    noise_freq = spectra["core"]["freq"]
    index = np.array([int(np.argmin(np.abs(np.log(freq / f)))) for f in noise_freq])
    if np.max(np.abs(freq[index] / noise_freq - 1)) > 1e-6:
        raise BlockError("noise sweep is not a subset of the ac sweep")
    g_ea = np.abs(measurement.core[NOISE_LOAD]["gate", "fb"][index])

    power = {"core": 0.0, "bias": 0.0, "vref": 0.0, "divider": 0.0, "pass": 0.0}
    for run in ("core", "divider", "pass"):
        for device, density in spectra[run]["devices"].items():
            group = noise_group(device)
            if group is not None:
                power[group] = power[group] + density ** 2
    for group, value in power.items():
        if not np.all(np.asarray(value) > 0):
            raise BlockError(f"noise runs give no {group} noise")
    return {"freq":    noise_freq.tolist(),
            "ea_core": (np.sqrt(power["core"]) / g_ea).tolist(),
            "ea_bias": (np.sqrt(power["bias"]) / g_ea).tolist(),
            "ea_vref": (np.sqrt(power["vref"]) / g_ea).tolist(),
            "divider": np.sqrt(power["divider"]).tolist(),
            "pass":    np.sqrt(power["pass"]).tolist()}


def branch_input_capacitance(measurement, load):
    """C_i1 and C_i2 from each differentiator's transfer from vout.

    With vout driven, the gate node's own admittance is y_cc·(1/h - 1); this
    includes the RC's distributed capacitance and, through RC, the bias diode's.
    """
    result = {}
    for key, net, capacitor in (("c_i1", "xcomp_ga", "ca"), ("c_i2", "xcomp_gb", "cb")):
        h = measurement.probes[load][net]["vout"]
        result[key] = _capacitance(measurement.freq, measurement.passive[capacitor] * (1 / h - 1))
    return result


def pass_osdi(values):
    """The pass device's figures from its compact-model operating point."""
    return {"gm_p":   values["gm"],
            "gds_p":  values["gds"],
            "c_gs_p": values["cgs"] + values["cgb"] + values["cgsol"],
            "c_gd_p": values["cgd"] + values["cgdol"],
            "c_db_p": values["cjd"]}


def build_params(measurement, topology):
    setting, freq, passive = measurement.setting, measurement.freq, measurement.passive
    static, osdi = measurement.static, measurement.osdi
    typical = osdi[NOISE_LOAD]
    params = {
        "corner": setting.corner,
        "vdd":    setting.vdd,
        "temp":   setting.temp,
        "beta":   static["beta"],
        "r_fb1":  static["r_fb1"],
        "r_fb2":  static["r_fb2"],
        "c_l":    _capacitance(freq, measurement.cout),
        "r_c_a":  float(np.real(1 / _at(freq, passive["ra"], LOW_FREQ))),
        "r_c_b":  float(np.real(1 / _at(freq, passive["rb"], LOW_FREQ))),
        "c_c_a":  _capacitance(freq, passive["ca"]),
        "c_c_b":  _capacitance(freq, passive["cb"]),
        "gm7":    typical["m7"]["gm"],
        "gm9":    typical["m9"]["gm"],
        "gm_da":  typical["diode_a"]["gm"],
        "gm_db":  typical["diode_b"]["gm"],
        "k_a":    typical["mirror_a_out"]["ids"] / typical["mirror_a_in"]["ids"],
        "k_b":    typical["mirror_b_out"]["ids"] / typical["mirror_b_in"]["ids"],
        "c_i1":   _gate_total(typical["m7"]) + topology.wire_a,
        "c_i2":   _gate_total(typical["m9"]) + topology.wire_b,
        "w_pass": topology.w_pass,
        "c_ov_gs": osdi[LOADS[0]]["pass"]["cgsol"] / topology.w_pass,
        "c_ov_gd": osdi[LOADS[0]]["pass"]["cgdol"] / topology.w_pass,
        "loads":  {},
    }
    for load in LOADS:
        level, groups = measurement.levels[load], osdi[load]
        core, passblock = measurement.core[load], measurement.passblock[load]
        # R_O1 is the one that gives the simulated gain from fb to n1 with gm1
        gm1 = groups["input"]["gm"]
        r_o1 = float(abs(measurement.probes[load]["xea_n1"]["fb"][0])) / gm1

        # C_O1: stage 2 gates, the drains at n1 and the wiring
        drains = [groups["input"], groups["load_n1"]]
        c_o1 = (_gate_total(groups["stage2"]) + sum(d["cjd"] + d["cgdol"] for d in drains)
                + topology.wire_n1)
        c_gd = -_capacitance(freq, passblock["gate", "vout"])
        g_out = groups["bleeder"]["gds"]
        gds_p = _conductance(freq, passblock["vout", "vout"]) - g_out
        r_l = level["vout"] / load if load > 0 else math.inf
        # The kit's substrate network makes vout's admittance look like some 280 pF
        # below 1 MHz (gmb through the well resistance), so Cdb is the junction's.
        c_db = groups["pass"]["cjd"]
        conductance = gds_p + g_out + 1 / (params["r_fb1"] + params["r_fb2"])
        if load > 0:
            conductance += 1 / r_l
        params["loads"][load] = {
            "iload": load,
            "vout":  level["vout"],
            "vgate": level["gate"],
            "vfb":   level["fb"],
            "gm1":   gm1,
            "r_o1":  r_o1,
            "c_o1":  c_o1,
            "gm3":   groups["stage2"]["gm"],
            "g_ea":  -_conductance(freq, core["gate", "fb"]),
            "r_g":   1 / _conductance(freq, core["gate", "gate"] + passblock["gate", "gate"]),
            "c_o2":  _capacitance(freq, core["gate", "gate"]),
            "c_g":   _capacitance(freq, core["gate", "gate"] + passblock["gate", "gate"]),
            "gm8":   params["k_a"] * groups["m7"]["gm"],
            "gm10":  params["k_b"] * groups["m9"]["gm"],
            "gm_p":  _conductance(freq, passblock["vout", "gate"]),
            "gds_p": gds_p,
            "c_gs_p": _capacitance(freq, passblock["gate", "gate"]) - c_gd,
            "c_gd_p": c_gd,
            "c_db_p": c_db,
            "g_out": g_out,
            "r_l":   r_l,
            "r_o":   1 / conductance,
            "c_o":   params["c_l"] + c_db,
        }
        figures = params["loads"][load]
        figures.update(fit_first_stage(freq, core["gate", "fb"],
                                       f"core at {load * 1e3:g} mA"))
        figures.update(core_supply(measurement, params, load, figures["gm10"]))
    params["noise"] = noise_spectra(measurement)

    # the noise model's device records, unit devices and resistor chains
    params["r_load_n1"] = float(np.real(1 / _at(freq, passive["l1"], LOW_FREQ)))
    params["r_load_n2"] = float(np.real(1 / _at(freq, passive["l2"], LOW_FREQ)))
    params["r_vref"] = VREF_RESISTOR
    params["r_ibias"] = IBIAS_RESISTOR
    params["noise_devices"] = measurement.devices
    params["noise_resistors"] = measurement.resistors
    params["unit_noise"] = {model: {key: (value.tolist() if isinstance(value, np.ndarray) else value)
                                    for key, value in unit.items()}
                            for model, unit in measurement.unit.items()}
    return params


def measure(setting=None):
    """Every block at the corner: admittances, noise, static levels and parameters."""
    setting = setting or setting_from_environment()
    os.makedirs(setting.folder, exist_ok=True)
    write_spiceinit(setting.folder)
    topology = Topology(setting.netlist)
    levels = operating_points(setting, topology)
    measurement = Measurement(setting, levels)
    if setting.static:
        run_decks(setting, {"static": static_deck(setting, levels, drift=False)})
        measurement.static = read_static(setting, levels, drift=False)
        return measurement
    run_decks(setting, {"blocks": ac_deck(setting, topology, levels),
                        "noise": noise_deck(setting, levels)})
    run_decks(setting, {"static": static_deck(setting, levels, drift=True),
                        "unit": unit_deck(setting)})
    measurement.static = read_static(setting, levels, drift=True)
    measurement.osdi = read_osdi(setting, topology)
    measurement.unit = read_unit(setting)
    measurement.devices = read_devices(setting, topology)
    measurement.resistors = noise_resistors(topology)
    measurement.passive = read_ac(setting, topology, measurement)
    measurement.noise = read_noise(setting)
    measurement.params = build_params(measurement, topology)
    return measurement


def characterise(setting=None):
    """The parameter mapping of one corner."""
    return measure(setting).params
