# ==============================================================================
# noise.py  ·  output noise from device equations
# ==============================================================================
# Each MOS makes channel thermal noise 4kT·γ·gm and flicker noise
# K(f)·gm²/(W·L) in its drain current, with γ and K(f) of its type taken once
# from the .noise run of one unit device. Each resistor makes 4kT/R. A source
# reaches the output through the model's own gains:
#   - at n1 and n2 (input pair, stage 1 loads) directly, over gm1, to fb;
#   - at a later node through its current gain into the gate, then over
#     g_ea(s), the core's transconductance ahead of the gate, to fb;
#   - the divider and the reference resistor as resistors at fb;
#   - the pass block at vout, through the closed loop's output impedance;
# and fb to vout through the closed loop's input gain.

import math

import numpy as np

from model.blocks import NOISE_LOAD, first_stage
from model.network import Network, NetworkError

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15
RAILS     = ("vdd", "vss")

# the specification's frequency for output noise
NOISE_FREQ = 10e3

# a device below this drain current is idle: a dummy, a switch or the enable inverter
IDLE_CURRENT = 1e-9
# a gm or gds above minus this is a dummy's numerical zero
ZERO_CONDUCTANCE = 1e-15


class NoiseError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Where a current into each net goes
# ------------------------------------------------------------------------------
# A device's drain current noise enters the net at its drain. A cascode's
# (source on another device's drain) is cut by that device's gds over its own gm.

NET_PATHS = {
    # core
    "xea_n1": "stage1", "xea_n2": "stage1", "xea_tail": "common",
    "gate": "gate", "xea_sc": "gate", "xcomp_b_out": "gate",
    "xea_sd": "sink", "xea_sdd": "sink",
    "xcomp_a_src": "branch_a", "xcomp_da": "branch_a", "xcomp_ma": "mirror_a",
    "xcomp_b_src": "branch_b", "xcomp_db": "branch_b",
    "xcomp_mb": "mirror_b", "xcomp_mb_src": "mirror_b",
    # bias cell: each line's reference stack
    "ibias": "nbias", "ncas": "nbias", "nbias": "nbias", "nref": "nbias",
    "pcas": "pbias", "pbias": "pbias", "pref": "pbias", "nleg": "pbias",
    "ntail": "ntail", "tref": "ntail", "ptail": "ntail",
    # pass block
    "vout": "vout", "sense": "sense", "replica": "replica", "limit": "replica",
    "refdiode": "refdiode",
    # the enable inverter drives only switches held off; rails take no signal
    "enb": "none", "vdd": "none", "vss": "none",
}

# contributor key and label of each device, by drain, gate and source
LABELS = {
    ("xea_n1", "fb", "xea_tail"):           ("input_fb", "input device at fb (XM2)"),
    ("xea_n2", "vref", "xea_tail"):         ("input_vref", "input device at vref (XM1)"),
    ("xea_n1", "xea_cm", "vdd"):            ("load_n1", "stage 1 load at n1 (XM4b)"),
    ("xea_n2", "xea_cm", "vdd"):            ("load_n2", "stage 1 load at n2 (XM4a)"),
    ("xea_tail", "ntail", "vss"):           ("tail", "stage 1 tail (XMt1, XMt2)"),
    ("gate", "xea_n1", "vdd"):              ("pullup", "stage 2 pull-up (XM3)"),
    ("xea_sd", "xea_n2", "vdd"):            ("sink_in", "stage 2 sink input (XM5)"),
    ("xea_sd", "ncas", "xea_sdd"):          ("sink_in_cas", "stage 2 sink input cascode (XMdc)"),
    ("xea_sdd", "xea_sd", "vss"):           ("sink_diode", "stage 2 sink mirror diode (XMsn)"),
    ("xea_sc", "xea_sd", "vss"):            ("sink_out", "stage 2 sink output units (XMo1 to XMo4)"),
    ("gate", "ncas", "xea_sc"):             ("sink_out_cas", "stage 2 sink output cascode (XMc)"),
    ("xcomp_a_src", "pbias", "vdd"):        ("a_source", "branch A bias source (xpa_src)"),
    ("xcomp_da", "pcas", "xcomp_a_src"):    ("a_source_cas", "branch A bias cascode (xpa_cas)"),
    ("xcomp_da", "xcomp_da", "vss"):        ("a_diode", "branch A bias diode (xmd)"),
    ("xcomp_ma", "xcomp_ga", "vss"):        ("m7", "branch A transconductor (xm7)"),
    ("xcomp_ma", "xcomp_ma", "vdd"):        ("a_mirror_in", "branch A mirror diode (xma_in)"),
    ("gate", "xcomp_ma", "vdd"):            ("a_mirror_out", "branch A mirror outputs (xma_o1 to xma_o5)"),
    ("xcomp_b_src", "nbias", "vss"):        ("b_sink", "branch B bias sink (xnb_src)"),
    ("xcomp_db", "ncas", "xcomp_b_src"):    ("b_sink_cas", "branch B bias cascode (xnb_cas)"),
    ("xcomp_db", "xcomp_db", "vdd"):        ("b_diode", "branch B bias diode (xmdp)"),
    ("xcomp_mb", "xcomp_gb", "vdd"):        ("m9", "branch B transconductor (xm9)"),
    ("xcomp_mb", "ncas", "xcomp_mb_src"):   ("b_mirror_cas", "branch B mirror input cascode (xmb_cas)"),
    ("xcomp_mb_src", "xcomp_mb", "vss"):    ("b_mirror_in", "branch B mirror diode (xmb_in)"),
    ("xcomp_b_out", "xcomp_mb", "vss"):     ("b_mirror_out", "branch B mirror outputs (xmb_o1 to xmb_o5)"),
    ("gate", "ncas", "xcomp_b_out"):        ("b_out_cas", "branch B output cascodes (xmb_c1 to xmb_c5)"),
    ("nref", "nbias", "vss"):               ("bias_n0", "bias nbias diode (XMn0)"),
    ("nbias", "ncas", "nref"):              ("bias_nc0", "bias nbias cascode (XMnc0)"),
    ("nleg", "nbias", "vss"):               ("bias_n1", "bias PMOS-leg sink (XMn1)"),
    ("pcas", "ncas", "nleg"):               ("bias_nc1", "bias PMOS-leg cascode (XMnc1)"),
    ("pref", "pbias", "vdd"):               ("bias_p1", "bias pbias diode (XMp1)"),
    ("pbias", "pcas", "pref"):              ("bias_pc1", "bias pbias cascode (XMpc1)"),
    ("ptail", "pbias", "vdd"):              ("bias_p2", "bias tail-leg source (XMp2)"),
    ("ntail", "pcas", "ptail"):             ("bias_pc2", "bias tail-leg cascode (XMpc2)"),
    ("tref", "ntail", "vss"):               ("bias_t0", "bias ntail diode (XMt0)"),
    ("ntail", "ncas", "tref"):              ("bias_tc0", "bias ntail cascode (XMtc0)"),
    ("vout", "gate", "vdd"):                ("pass", "pass device (xmpass)"),
    ("vout", "sense", "vss"):               ("bleeder", "bleeder (xmbleed)"),
    ("sense", "sense", "vss"):              ("sense_diode", "bleeder sense diode (xmsensediode)"),
    ("sense", "replica", "vss"):            ("rep_gain", "replica gain (xmrepgain)"),
    ("replica", "replica", "vss"):          ("rep_diode", "replica diode (xmrepdiode)"),
    ("replica", "gate", "limit"):           ("replica", "replica (xmreplica)"),
    ("limit", "refdiode", "vdd"):           ("limit", "replica limit (xmlimit)"),
    ("refdiode", "refdiode", "vdd"):        ("ref_diode", "reference diode (xmrefdiode)"),
    ("refdiode", "nbias", "vss"):           ("ref_sink", "reference sink (xmrefsink)"),
    ("sense", "refdiode", "vdd"):           ("ref_source", "reference source (xmrefsource)"),
}

# resistor chains: key, label, how their noise enters, and the mapping's value
RESISTORS = {
    "load_n1":        ("stage 1 load resistors at n1 (XRn1, XRx1)", "current", "stage1", "r_load_n1"),
    "load_n2":        ("stage 1 load resistors at n2 (XRn2, XRx2)", "current", "stage1", "r_load_n2"),
    "rc_a":           ("branch A resistor RC (xrca)", "voltage", "rc_a", "r_c_a"),
    "rc_b":           ("branch B resistor RC (xrcb)", "voltage", "rc_b", "r_c_b"),
    "divider_top":    ("divider top unit (xr1)", "current", "divider", "r_fb1"),
    "divider_bottom": ("divider bottom units (xr2 to xr8)", "current", "divider", "r_fb2"),
    "vref":           ("reference source resistor (bench, 10 kOhm)", "voltage", "input", "r_vref"),
    "ibias":          ("bias input source resistor (bench, 20 MOhm)", "current", "nbias", "r_ibias"),
}

# chains whose noise reaches no signal path: the bias cell's resistors carry a
# fixed current beside a cascode gate, and en drives only gates
SILENT_CHAINS = ("bias_lines", "en")

GROUP_OF_CHAIN = {"load_n1": "core", "load_n2": "core", "rc_a": "core", "rc_b": "core",
                  "divider_top": "divider", "divider_bottom": "divider", "vref": "vref",
                  "ibias": "bias"}
GROUPS = ("core", "bias", "vref", "divider", "pass")


def noise_index(freq):
    """Index of 10 kHz in a noise sweep."""
    index = int(np.argmin(np.abs(np.log(np.asarray(freq) / NOISE_FREQ))))
    if abs(freq[index] / NOISE_FREQ - 1) > 1e-6:
        raise NoiseError("the noise sweep has no point at 10 kHz")
    return index


def thermal_energy(temp):
    """4kT in joules at temp in degrees Celsius."""
    return 4 * BOLTZMANN * (temp + KELVIN)


# ------------------------------------------------------------------------------
# Mapping checks
# ------------------------------------------------------------------------------

def _finite(record, key, where, positive=False):
    if key not in record:
        raise NoiseError(f"{where} lacks {key}")
    try:
        value = float(record[key])
    except (TypeError, ValueError) as error:
        raise NoiseError(f"{where}: {key} = {record[key]!r} is not a number") from error
    if not math.isfinite(value) or (positive and value <= 0):
        raise NoiseError(f"{where}: {key} = {value!r} is not a finite"
                         + (" positive" if positive else "") + " number")
    return value


def _array(record, key, where, length=None):
    if key not in record:
        raise NoiseError(f"{where} lacks {key}")
    try:
        values = np.asarray(record[key], dtype=float)
    except (TypeError, ValueError) as error:
        raise NoiseError(f"{where}: {key} is not a list of numbers") from error
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise NoiseError(f"{where}: {key} is not a list of finite numbers")
    if length is not None and len(values) != length:
        raise NoiseError(f"{where}: {key} has {len(values)} points, the sweep {length}")
    return values


def _load_figures(params):
    for key, figures in params.get("loads", {}).items():
        if math.isclose(float(key), NOISE_LOAD, rel_tol=1e-9, abs_tol=1e-12):
            return figures
    raise NoiseError(f"the mapping holds no load of {NOISE_LOAD * 1e3:g} mA")


def devices_of(params):
    """The MOS records of the mapping, each checked."""
    records = params.get("noise_devices")
    if not isinstance(records, list) or not records:
        raise NoiseError("the mapping lacks noise_devices")
    devices = []
    for index, record in enumerate(records):
        where = f"noise device {record.get('name', index) if isinstance(record, dict) else index}"
        if not isinstance(record, dict):
            raise NoiseError(f"{where} is not a record")
        for key in ("name", "block", "model", "drain", "gate", "source"):
            if not isinstance(record.get(key), str):
                raise NoiseError(f"{where} lacks its {key}")
        device = {key: record[key] for key in ("name", "block", "model", "drain", "gate", "source")}
        for key in ("w", "l"):
            device[key] = _finite(record, key, where, positive=True)
        device["m"] = _finite(record, "m", where, positive=True) if "m" in record else 1.0
        for key in ("gm", "gds", "ids"):
            device[key] = _finite(record, key, where)
        for key in ("gm", "gds"):
            if device[key] < -ZERO_CONDUCTANCE:
                raise NoiseError(f"{where}: {key} = {device[key]!r} is negative")
            device[key] = max(device[key], 0.0)
        devices.append(device)
    return devices


# ------------------------------------------------------------------------------
# Device equations
# ------------------------------------------------------------------------------

class Coefficients:
    """γ(f) and K(f) of each MOS type, from its unit device's .noise run.

    channel = 4kT·γ·gm and flicker = K·gm²/(W·L) at the unit give
    γ = channel/(4kT·gm) and K = flicker·W·L/gm².
    """

    def __init__(self, params, freq):
        units = params.get("unit_noise")
        if not isinstance(units, dict) or not units:
            raise NoiseError("the mapping lacks unit_noise")
        temp = _finite(params, "temp", "the mapping")
        self.energy = thermal_energy(temp)
        self.gamma, self.flicker = {}, {}
        for model, unit in units.items():
            where = f"unit device {model}"
            if not isinstance(unit, dict):
                raise NoiseError(f"{where} is not a record")
            unit_freq = _array(unit, "freq", where)
            if len(unit_freq) != len(freq) or not np.allclose(unit_freq, freq, rtol=1e-9):
                raise NoiseError(f"{where}: its sweep differs from the noise sweep")
            gm = _finite(unit, "gm", where, positive=True)
            area = _finite(unit, "w", where, positive=True) * _finite(unit, "l", where, positive=True)
            channel = _array(unit, "channel", where, len(freq))
            flicker = _array(unit, "flicker", where, len(freq))
            if np.any(channel <= 0) or np.any(flicker < 0):
                raise NoiseError(f"{where}: its noise is not positive")
            self.gamma[model] = channel / (self.energy * gm)
            self.flicker[model] = flicker * area / gm ** 2

    def mos(self, device):
        """Drain current noise density of one device, A²/Hz against frequency."""
        model = device["model"]
        if model not in self.gamma:
            raise NoiseError(f"no unit device of {model} for {device['name']}")
        gm, area = device["gm"], device["w"] * device["l"] * device["m"]
        return self.energy * self.gamma[model] * gm + self.flicker[model] * gm ** 2 / area

    def resistor_current(self, resistance):
        """4kT/R, A²/Hz."""
        return self.energy / resistance

    def resistor_voltage(self, resistance):
        """4kT·R, V²/Hz."""
        return self.energy * resistance


# ------------------------------------------------------------------------------
# Gains
# ------------------------------------------------------------------------------

class Gains:
    """Transfers of a current into each net, and of each port to vout, at 10 mA.

    Ports: fb (a voltage in series with the amplifier's input), gate and vout
    (currents into the node). A path's transfer is to its port, per ampere
    into the net: volts at fb, or amperes into the gate or vout.
    """

    PORTS = {"stage1": "fb", "input": "fb", "divider": "fb", "common": "gate", "gate": "gate",
             "sink": "gate", "branch_a": "gate", "mirror_a": "gate", "branch_b": "gate",
             "mirror_b": "gate", "rc_a": "gate", "rc_b": "gate", "nbias": "gate",
             "pbias": "gate", "ntail": "gate", "vout": "vout", "sense": "vout",
             "replica": "vout", "refdiode": "vout", "none": None}

    def __init__(self, params, devices, freq):
        self.params, self.devices = params, devices
        self.freq = np.asarray(freq, dtype=float)
        self.s = 2j * math.pi * self.freq
        self.load = _load_figures(params)
        self._cache = {}
        try:
            network = Network(params, NOISE_LOAD)
            self.to_output = {"fb": network.input_gain(self.freq),
                              "vout": network.output_impedance(self.freq)}
        except NetworkError as error:
            raise NoiseError(str(error)) from error
        figures = {key: _finite(self.load, key, "the 10 mA figures")
                   for key in ("g_ea", "lag_zero", "lag_pole", "n1_pole")}
        # a gate current is divided by the transconductance ahead of the gate
        self.g_ea = first_stage(self.s, figures["g_ea"], figures["lag_zero"],
                                figures["lag_pole"], figures["n1_pole"])
        self.to_output["gate"] = self.to_output["fb"] / self.g_ea

    # --- operating points --------------------------------------------------

    def value(self, key):
        return _finite(self.params, key, "the mapping")

    def gm(self, drain, gate, drains=None):
        """Summed gm of the devices from drain (or any of drains) with this gate."""
        found = [d for d in self.devices if d["gate"] == gate and d["drain"] in (drains or (drain,))]
        if not found:
            raise NoiseError(f"no operating point of a device from {drain} with its gate at {gate}")
        total = sum(d["gm"] for d in found)
        if total <= 0:
            raise NoiseError(f"the devices from {drain} with their gate at {gate} have no gm")
        return total

    # --- paths ----------------------------------------------------------------

    def transfer(self, path):
        if path not in self._cache:
            self._cache[path] = np.asarray(getattr(self, "_" + path)(), dtype=complex) \
                * np.ones_like(self.s)
        return self._cache[path]

    def to_vout(self, path):
        port = self.PORTS[path]
        if port is None:
            return np.zeros_like(self.s)
        return self.transfer(path) * self.to_output[port]

    def _none(self):
        return 0.0

    def _stage1(self):
        # the input pair's gm refers a current at n1 or n2 to fb
        return 1 / _finite(self.load, "gm1", "the 10 mA figures")

    def _input(self):
        return 1.0

    def _divider(self):
        # a current into fb sees the two divider resistors in parallel
        top, bottom = self.value("r_fb1"), self.value("r_fb2")
        return top * bottom / (top + bottom)

    def _gate(self):
        return 1.0

    def _sink_gain(self):
        return self.gm("xea_sc", "xea_sd") / self.gm("xea_sdd", "xea_sd")

    def _sink(self):
        # into the sink's mirror diode, out of the gate at its ratio
        return -self._sink_gain()

    def _common(self):
        # into the tail: n1 and n2 rise together over the loads' gm;
        # the pull-up and the sink nearly cancel
        loads = self.gm("xea_n1", "xea_cm", drains=("xea_n1", "xea_n2"))
        sink = self._sink_gain() * self.gm("xea_sd", "xea_n2")
        return (sink - self.gm("gate", "xea_n1")) / loads

    def _branch(self, k, gm_t, gm_d, r_c, c_c, c_i):
        # a current into the bias diode reaches the transconductor's gate
        # through RC into CC and the gate's own capacitance
        lag = 1 + self.s * (c_c + c_i) * (r_c + 1 / gm_d)
        return k * gm_t / gm_d / lag

    def _branch_a(self):
        v = self.value
        return self._branch(v("k_a"), v("gm7"), v("gm_da"), v("r_c_a"), v("c_c_a"), v("c_i1"))

    def _branch_b(self):
        v = self.value
        return self._branch(v("k_b"), v("gm9"), v("gm_db"), v("r_c_b"), v("c_c_b"), v("c_i2"))

    def _mirror_a(self):
        return -self.value("k_a")

    def _mirror_b(self):
        return -self.value("k_b")

    def _rc_a(self):
        # per volt in series with RC: the diode's gm turns it into a diode current
        return self.value("gm_da") * self.transfer("branch_a")

    def _rc_b(self):
        return self.value("gm_db") * self.transfer("branch_b")

    def _ntail(self):
        # into the tail diode: ntail rises, the tail sinks more
        return -self.gm("xea_tail", "ntail") / self.gm("tref", "ntail") * self.transfer("common")

    def _pbias(self):
        # into the pbias diode: pbias rises, branch A's source and the tail leg give less
        rise = 1 / self.gm("pref", "pbias")
        return -rise * (self.gm("xcomp_a_src", "pbias") * self.transfer("branch_a")
                        + self.gm("ptail", "pbias") * self.transfer("ntail"))

    def _nbias(self):
        # into the nbias diode: nbias rises, and every sink on it draws more from
        # its node; branch A's path (through pbias) and branch B's nearly cancel
        rise = 1 / self.gm("nref", "nbias")
        # the pass block's reference sink acts at vout, here taken to the gate's port
        reference = self.to_vout("refdiode") / self.to_output["gate"]
        return -rise * (self.gm("nleg", "nbias") * self.transfer("pbias")
                        + self.gm("xcomp_b_src", "nbias") * self.transfer("branch_b")
                        + self.gm("refdiode", "nbias") * reference)

    def _vout(self):
        return 1.0

    def node(self, net):
        """A diode node's conductance: the diode's gm and every gds at the node."""
        return self.gm(net, net) + sum(d["gds"] for d in self.devices if d["drain"] == net)

    def _sense(self):
        # into the sense node: the bleeder draws more from vout
        return -self.gm("vout", "sense") / self.node("sense")

    def _replica(self):
        return -self.gm("sense", "replica") / self.node("replica") * self.transfer("sense")

    def _refdiode(self):
        return -self.gm("sense", "refdiode") / self.node("refdiode") * self.transfer("sense")

    # --- devices ---------------------------------------------------------------

    def path_of(self, net):
        if net not in NET_PATHS:
            raise NoiseError(f"the model has no path for a current into {net}")
        return NET_PATHS[net]

    def device_gain(self, device):
        """vout per ampere of a device's drain current noise."""
        path = self.path_of(device["drain"])
        gain = self.to_vout(path)
        if path == "stage1" or device["source"] in RAILS:
            return gain
        # a cascode: the devices below hold its source, so only gds/(gm + gds) of its noise passes
        below = [d for d in self.devices if d["drain"] == device["source"] and d["source"] in RAILS]
        if not below:
            raise NoiseError(f"{device['name']}: no device below its source {device['source']}")
        beside = [d for d in self.devices if d["source"] == device["source"]
                  and d["drain"] not in RAILS]
        gds = sum(d["gds"] for d in below)
        return gain * gds / (sum(d["gm"] for d in beside) + gds)


# ------------------------------------------------------------------------------
# Prediction
# ------------------------------------------------------------------------------

def noise_freq(params):
    units = params.get("unit_noise")
    if not isinstance(units, dict) or not units:
        raise NoiseError("the mapping lacks unit_noise")
    first = next(iter(units.values()))
    if not isinstance(first, dict):
        raise NoiseError("the mapping's unit_noise holds no record")
    return _array(first, "freq", "unit device")


def predict(params):
    """Output noise density against frequency and its contributors.

    Returns freq, the total in V/√Hz, and the contributors, largest at 10 kHz
    first: each a dict of key, label, group, ngspice names and density.
    """
    freq = noise_freq(params)
    devices = devices_of(params)
    coefficients = Coefficients(params, freq)
    gains = Gains(params, devices, freq)

    contributors = {}

    def add(key, label, group, names, power):
        entry = contributors.setdefault(key, {"key": key, "label": label, "group": group,
                                              "names": [], "power": np.zeros(len(freq))})
        entry["names"] += names
        entry["power"] = entry["power"] + power

    for device in devices:
        triple = (device["drain"], device["gate"], device["source"])
        gain = gains.device_gain(device)
        power = coefficients.mos(device) * np.abs(gain) ** 2
        if triple in LABELS:
            key, label = LABELS[triple]
        elif abs(device["ids"]) < IDLE_CURRENT:
            key = f"idle_{device['block']}"
            label = f"idle devices of the {device['block']} (dummies, switches held off, inverter)"
        else:
            raise NoiseError(f"{device['name']} ({device['block']}, drain {device['drain']}, "
                             f"gate {device['gate']}) carries current but has no role in the model")
        # a MOS's group is its block
        if device["block"] not in ("core", "bias", "pass"):
            raise NoiseError(f"{device['name']} is in an unknown block {device['block']}")
        add(key, label, device["block"], [device["name"]], power)

    chains = params.get("noise_resistors")
    if not isinstance(chains, dict):
        raise NoiseError("the mapping lacks noise_resistors")
    for key, (label, kind, path, value_key) in RESISTORS.items():
        if not chains.get(key):
            raise NoiseError(f"the mapping's noise_resistors lack {key}")
        resistance = gains.value(value_key)
        if resistance <= 0:
            raise NoiseError(f"{value_key} = {resistance!r} is not positive")
        source = (coefficients.resistor_current(resistance) if kind == "current"
                  else coefficients.resistor_voltage(resistance))
        add(key, label, GROUP_OF_CHAIN[key], list(chains[key]),
            source * np.abs(gains.to_vout(path)) ** 2)

    # largest first, equal ones by key, so the order of the records does not matter
    index = noise_index(freq)
    ranked = sorted(contributors.values(), key=lambda entry: (-entry["power"][index], entry["key"]))
    for entry in ranked:
        entry["density"] = np.sqrt(entry.pop("power"))
    total = np.sqrt(sum(entry["density"] ** 2 for entry in ranked))
    return freq, total, ranked


def silent_names(params):
    """ngspice names of the resistors that the model gives no path."""
    chains = params.get("noise_resistors")
    if not isinstance(chains, dict):
        raise NoiseError("the mapping lacks noise_resistors")
    return [name for key in SILENT_CHAINS for name in chains.get(key, [])]


def group_densities(contributors):
    power = {group: 0.0 for group in GROUPS}
    for entry in contributors:
        power[entry["group"]] = power[entry["group"]] + entry["density"] ** 2
    return {group: np.sqrt(value) for group, value in power.items()}

