# ==============================================================================
# composition.py  ·  block admittance records composed, a deck check
# ==============================================================================

import os
import sys

import numpy as np

from model.blocks import LOADS, NOISE_LOAD

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402


# ------------------------------------------------------------------------------
# Two-node composition
# ------------------------------------------------------------------------------
# This is an exact linear reduction of the circuit the block decks hold, so it
# checks those decks against the whole regulator, not the lumped model.
#
# Unknowns are the gate and vout voltages. Each block enters through the
# currents into its ports per volt at each port, measured with every port held
# (core, pass) or with fb open (divider). fb is the divider's open-circuit
# output, beta·vout + e with e its own noise, loaded by the core's fb input:
# KCL at fb, y_div·(fb - beta·vout - e) + y_core·fb = 0, gives fb below.

class Composition:
    """The regulator at one load, from the block admittances of a measurement."""

    def __init__(self, measurement, load):
        self.freq = measurement.freq
        self.load = load
        self.core = measurement.core[load]
        self.passblock = measurement.passblock[load]
        divider = measurement.divider
        self.load_share = divider["y_fb"] / (divider["y_fb"] + self.core["fb", "fb"])
        self.beta = divider["beta"] * self.load_share
        self.divider = divider["y"]
        self.cout = measurement.cout

    def solve(self, fb_gain, gate_source, vout_source):
        """Gate and vout voltages for KCL at the two nodes.

        fb_gain is fb per volt of vout (beta when the loop is closed, zero when
        it is broken). gate_source and vout_source are currents into each node
        from everything that is not a function of the two unknowns.
        """
        core, passblock = self.core, self.passblock

        # KCL at the gate: core and pass block
        gate_gate = core["gate", "gate"] + passblock["gate", "gate"]
        gate_vout = core["gate", "vout"] + passblock["gate", "vout"] + core["gate", "fb"] * fb_gain

        # KCL at vout: core, pass block, divider and load capacitor
        vout_gate = core["vout", "gate"] + passblock["vout", "gate"]
        vout_vout = (core["vout", "vout"] + passblock["vout", "vout"] + self.divider + self.cout
                     + core["vout", "fb"] * fb_gain)

        determinant = gate_gate * vout_vout - gate_vout * vout_gate
        gate = (gate_source * vout_vout - gate_vout * vout_source) / determinant
        vout = (gate_gate * vout_source - vout_gate * gate_source) / determinant
        return gate, vout

    def fb_drive(self, fb):
        """Currents into the gate and vout nodes from the core's response to fb."""
        return -self.core["gate", "fb"] * fb, -self.core["vout", "fb"] * fb

    def supply_drive(self, vdd):
        gate = -(self.core["gate", "vdd"] + self.passblock["gate", "vdd"]) * vdd
        vout = -(self.core["vout", "vdd"] + self.passblock["vout", "vdd"]) * vdd
        return gate, vout

    def loop_gain(self):
        """Return ratio broken at fb: a volt at the core's fb input, back through the divider."""
        gate_source, vout_source = self.fb_drive(1.0)
        _, vout = self.solve(0.0, gate_source, vout_source)
        return -self.beta * vout

    def psrr(self):
        """vout per volt of vdd with the loop closed."""
        _, vout = self.solve(self.beta, *self.supply_drive(1.0))
        return vout

    def gate_to_vout(self):
        """vout per ampere into the gate node, loop closed."""
        ones = np.ones_like(self.freq, dtype=complex)
        return self.solve(self.beta, ones, 0 * ones)[1]

    def vout_to_vout(self):
        """vout per ampere into the vout node, loop closed."""
        ones = np.ones_like(self.freq, dtype=complex)
        return self.solve(self.beta, 0 * ones, ones)[1]

    def fb_noise_to_vout(self):
        """vout per volt of noise in series with the divider's output."""
        return self.solve(self.beta, *self.fb_drive(self.load_share))[1]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def loop_figures(measurement):
    """Phase margin, unity-gain frequency and gain margin at every load."""
    figures = {}
    for load in LOADS:
        t = Composition(measurement, load).loop_gain()
        figures[load] = measure.loop_figures(measurement.freq, t)
    return figures
