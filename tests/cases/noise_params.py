# ==============================================================================
# noise_params.py  ·  made-up device records for the noise model tests
# ==============================================================================
# Every figure here is made up for the tests, at the magnitudes this design
# expects; none comes from a simulation. It adds the noise model's keys to the
# made-up mapping of network_params.py: one record for each role of the
# regulator, the two unit devices and the resistor chains.

import network_params

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"

# unit devices: gm, W, L, thermal factor, and flicker as K0/f in V²·m²·Hz/Hz
UNIT_GM, UNIT_W, UNIT_L = 40e-6, 4e-6, 0.5e-6
GAMMA = {NMOS: 0.8, PMOS: 0.9}
K0    = {NMOS: 4e-22, PMOS: 2e-22}

# name, block, model, drain, gate, source, W um, L um, gm uS, gds uS, ids uA
DEVICES = [
    ("m2",     "core", NMOS, "xea_n1",       "fb",       "xea_tail",     20, 2,    40,   0.02, 2),
    ("m1",     "core", NMOS, "xea_n2",       "vref",     "xea_tail",     20, 2,    40,   0.02, 2),
    ("m4b",    "core", PMOS, "xea_n1",       "xea_cm",   "vdd",          4, 0.5,   25,   0.05, 2),
    ("m4a",    "core", PMOS, "xea_n2",       "xea_cm",   "vdd",          4, 0.5,   25,   0.05, 2),
    ("mt",     "core", NMOS, "xea_tail",     "ntail",    "vss",          40, 2,    60,   0.01, 4),
    ("m3",     "core", PMOS, "gate",         "xea_n1",   "vdd",          16, 0.5,  100,  0.2,  8),
    ("m5",     "core", PMOS, "xea_sd",       "xea_n2",   "vdd",          4, 0.5,   25,   0.05, 2),
    ("mdc",    "core", NMOS, "xea_sd",       "ncas",     "xea_sdd",      4, 0.5,   30,   0.05, 2),
    ("msn",    "core", NMOS, "xea_sdd",      "xea_sd",   "vss",          4, 0.5,   40,   0.1,  2),
    ("mo",     "core", NMOS, "xea_sc",       "xea_sd",   "vss",          16, 0.5,  160,  0.4,  8),
    ("mc",     "core", NMOS, "gate",         "ncas",     "xea_sc",       16, 0.5,  120,  0.2,  8),
    ("mpa",    "core", PMOS, "xcomp_a_src",  "pbias",    "vdd",          8, 2,     20,   0.01, 2),
    ("mpac",   "core", PMOS, "xcomp_da",     "pcas",     "xcomp_a_src",  24, 1,    25,   0.01, 2),
    ("md",     "core", NMOS, "xcomp_da",     "xcomp_da", "vss",          36, 1.5,  45,   0.02, 2),
    ("m7",     "core", NMOS, "xcomp_ma",     "xcomp_ga", "vss",          36, 1.5,  47,   0.02, 2),
    ("mai",    "core", PMOS, "xcomp_ma",     "xcomp_ma", "vdd",          4, 0.5,   25,   0.05, 2),
    ("mao",    "core", PMOS, "gate",         "xcomp_ma", "vdd",          20, 0.5,  125,  0.25, 10),
    ("mnb",    "core", NMOS, "xcomp_b_src",  "nbias",    "vss",          4, 2,     15,   0.01, 2),
    ("mnbc",   "core", NMOS, "xcomp_db",     "ncas",     "xcomp_b_src",  4, 2,     20,   0.01, 2),
    ("mdp",    "core", PMOS, "xcomp_db",     "xcomp_db", "vdd",          32, 0.6,  40,   0.02, 2),
    ("m9",     "core", PMOS, "xcomp_mb",     "xcomp_gb", "vdd",          32, 0.6,  40,   0.02, 2),
    ("mbc",    "core", NMOS, "xcomp_mb",     "ncas",     "xcomp_mb_src", 4, 2,     20,   0.01, 2),
    ("mbi",    "core", NMOS, "xcomp_mb_src", "xcomp_mb", "vss",          4, 0.5,   40,   0.1,  2),
    ("mbo",    "core", NMOS, "xcomp_b_out",  "xcomp_mb", "vss",          20, 0.5,  200,  0.5,  10),
    ("mbcc",   "core", NMOS, "gate",         "ncas",     "xcomp_b_out",  20, 2,    100,  0.05, 10),
    ("dummy",  "core", NMOS, "vss",          "vss",      "vss",          4, 0.5,   0,    0,    0),
    ("n0",     "bias", NMOS, "nref",         "nbias",    "vss",          4, 2,     20,   0.01, 2),
    ("nc0",    "bias", NMOS, "nbias",        "ncas",     "nref",         4, 2,     20,   0.01, 2),
    ("n1",     "bias", NMOS, "nleg",         "nbias",    "vss",          4, 2,     20,   0.01, 2),
    ("nc1",    "bias", NMOS, "pcas",         "ncas",     "nleg",         4, 2,     20,   0.01, 2),
    ("p1",     "bias", PMOS, "pref",         "pbias",    "vdd",          8, 2,     20,   0.01, 2),
    ("pc1",    "bias", PMOS, "pbias",        "pcas",     "pref",         24, 1,    25,   0.01, 2),
    ("p2",     "bias", PMOS, "ptail",        "pbias",    "vdd",          8, 2,     20,   0.01, 2),
    ("pc2",    "bias", PMOS, "ntail",        "pcas",     "ptail",        24, 1,    25,   0.01, 2),
    ("t0",     "bias", NMOS, "tref",         "ntail",    "vss",          20, 2,    30,   0.01, 2),
    ("tc0",    "bias", NMOS, "ntail",        "ncas",     "tref",         20, 2,    30,   0.01, 2),
    ("snb",    "bias", NMOS, "nbias",        "enb",      "vss",          1, 0.45,  0,    0,    0),
    ("pass",   "pass", PMOS, "vout",         "gate",     "vdd",          20000, 0.45, 150000, 250, 10000),
    ("bleed",  "pass", NMOS, "vout",         "sense",    "vss",          100, 1,   0.5,  0.01, 0.01),
    ("sd",     "pass", NMOS, "sense",        "sense",    "vss",          4, 1,     0.02, 0.001, 0.001),
    ("rgain",  "pass", NMOS, "sense",        "replica",  "vss",          20, 2,    10,   0.05, 1),
    ("rdiode", "pass", NMOS, "replica",      "replica",  "vss",          8, 2,     5,    0.01, 0.5),
    ("rep",    "pass", PMOS, "replica",      "gate",     "limit",        12.8, 0.45, 10, 0.01, 0.5),
    ("limit",  "pass", PMOS, "limit",        "refdiode", "vdd",          14, 2,    5,    5,    0.5),
    ("rdio",   "pass", PMOS, "refdiode",     "refdiode", "vdd",          2, 2,     3,    0.01, 0.27),
    ("rsink",  "pass", NMOS, "refdiode",     "nbias",    "vss",          1, 4,     3,    0.01, 0.27),
    ("rsrc",   "pass", PMOS, "sense",        "refdiode", "vdd",          16, 2,    20,   0.05, 2.2),
]

CHAINS = {
    "load_n1": ["rn1", "rx1"], "load_n2": ["rn2", "rx2"], "rc_a": ["rca"], "rc_b": ["rcb"],
    "divider_top": ["r1"], "divider_bottom": ["r2", "r3"], "bias_lines": ["rin", "rn", "rp"],
    "vref": ["rvref"], "ibias": ["ribias"], "en": ["ren"],
}


def thermal_energy(temp):
    return 4 * 1.380649e-23 * (temp + 273.15)


def unit(model, freq, temp):
    area = UNIT_W * UNIT_L
    return {"freq": list(freq), "gm": UNIT_GM, "gds": 0.05e-6, "ids": 2e-6, "w": UNIT_W,
            "l": UNIT_L,
            "channel": [thermal_energy(temp) * GAMMA[model] * UNIT_GM] * len(freq),
            "flicker": [K0[model] / f * UNIT_GM ** 2 / area for f in freq]}


def device(name, block, model, drain, gate, source, w, l, gm, gds, ids):
    return {"name": name, "block": block, "model": model, "drain": drain, "gate": gate,
            "source": source, "w": w * 1e-6, "l": l * 1e-6, "gm": gm * 1e-6, "gds": gds * 1e-6,
            "ids": ids * 1e-6}


def design():
    """A fresh copy of the made-up mapping with every noise model key."""
    params = network_params.design()
    freq = network_params.NOISE_FREQ
    params["unit_noise"] = {model: unit(model, freq, params["temp"]) for model in (NMOS, PMOS)}
    params["noise_devices"] = [device(*row) for row in DEVICES]
    params["noise_resistors"] = {key: list(names) for key, names in CHAINS.items()}
    params.update({"r_load_n1": 100e3, "r_load_n2": 100e3, "r_vref": 10e3, "r_ibias": 20e6})
    return params


def find(params, name):
    return next(d for d in params["noise_devices"] if d["name"] == name)

