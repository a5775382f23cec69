# ==============================================================================
# known.py  ·  closed-form answers shared by the tests
# ==============================================================================

import math


def two_pole_answer(gain, f1, f2):
    """Phase margin and unity-gain frequency of gain/((1 + s/w1)(1 + s/w2))."""
    # |T| = 1 gives a quadratic in f^2
    a = 1 / (f1 * f1 * f2 * f2)
    b = 1 / (f1 * f1) + 1 / (f2 * f2)
    c = 1 - gain * gain
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(ugf / f1) + math.atan(ugf / f2))
    return margin, ugf
