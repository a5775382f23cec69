# ==============================================================================
# test_rules.py  ·  layout/rules.py on small layouts with known answers
# ==============================================================================
#
# Each layout is drawn here and written to pytest's tmp_path; no GDS is kept.
# A failing layout must fail on its own rule alone, with the distance drawn,
# and a passing one must pass every rule, so a rule with the wrong value, layer
# or limit shows up.

import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import rules  # noqa: E402

ACTIV, CONT, NSD_BLOCK, PSD = (1, 0), (6, 0), (7, 21), (14, 0)
NWELL, PWELL_BLOCK, IND = (31, 0), (46, 21), (27, 0)
M1, M2, M3, M4, M5, TM2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)
RULES = ["LU.b"] + [f"M{n}.{s}" for n in range(1, 6) for s in "ef"] + ["TM2.bR"]


# ------------------------------------------------------------------------------
# Drawing and running
# ------------------------------------------------------------------------------

def write(tmp_path, shapes, cell="ldo_core", child=(), dbu=0.001):
    """shapes and child: lists of (layer, (x1, y1, x2, y2)) in um; child goes
    into a sub-cell placed at (100, 50), to check that the script flattens."""
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if child:
        sub = layout.create_cell("sub")
        for layer, box in child:
            sub.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(100, 50))))
    path = tmp_path / "t.gds"
    layout.write(str(path))
    return path


def run(path, *args):
    proc = subprocess.run([sys.executable, SCRIPT, str(path), *args],
                          capture_output=True, text=True, cwd=ROOT)
    counts, dists = {}, {}
    for line in proc.stdout.splitlines():
        m = re.match(r"^(\S+): .*: (\d+) violation\(s\)$", line)
        if m:
            counts[m.group(1)] = int(m.group(2))
        m = re.match(r"^  (\S+) at x=\S+ y=\S+ um: (\S+)", line)
        if m:
            d = m.group(2)
            dists.setdefault(m.group(1), []).append(None if d == "no" else float(d))
    return proc.returncode, counts, dists, proc.stdout + proc.stderr


def passes(path, *args):
    code, counts, _, out = run(path, *args)
    assert code == 0, out
    assert counts == {r: 0 for r in RULES}, out
    assert out.rstrip().endswith("rules: PASS"), out


def fails(path, rule, dist, count=1):
    """Fails on rule alone, count times, each at dist (um; None: no tie)."""
    code, counts, dists, out = run(path)
    assert code == 1, out
    assert counts == {r: (count if r == rule else 0) for r in RULES}, out
    for d in dists[rule]:
        if dist is None:
            assert d is None, out
        else:
            assert d == pytest.approx(dist, abs=0.0015), out
    assert len(dists[rule]) == count, out
    assert out.rstrip().endswith("rules: FAIL"), out


# ------------------------------------------------------------------------------
# LU.b: N+ in PWell within 20 um of a contacted substrate tie
# ------------------------------------------------------------------------------

def tie(x=0.0, y=0.0, contacted=True):
    """A 1 um ptap from (x, y): Activ under pSD with one Cont."""
    shapes = [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]
    if contacted:
        shapes.append((CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58)))
    return shapes


def nplus_at(d):
    """A 1 um N+ Activ square whose far side is d um right of the tie at 0."""
    return [(ACTIV, (1 + d - 1, 0, 1 + d, 1))]


@pytest.mark.parametrize("d", [19.0, 20.0])
def test_lu_b_within_20(tmp_path, d):
    passes(write(tmp_path, tie() + nplus_at(d)))


@pytest.mark.parametrize("d", [20.01, 21.0, 40.0])
def test_lu_b_beyond_20(tmp_path, d):
    fails(write(tmp_path, tie() + nplus_at(d)), "LU.b", d)


def test_lu_b_is_euclidean(tmp_path):
    # far corner 14 um right and 14 um up of the tie's corner: 19.80 um
    near = [(ACTIV, (14.5, 14.5, 15, 15))]
    passes(write(tmp_path, tie() + near))
    # 15 and 15: 21.21 um, though 15 um on either axis
    far = [(ACTIV, (15.5, 15.5, 16, 16))]
    fails(write(tmp_path, tie() + far), "LU.b", 15 * 2 ** 0.5)


def test_lu_b_every_part_of_an_area(tmp_path):
    # one N+ strip from 5 to 30 um: it touches the 20 um halo but its end does not
    fails(write(tmp_path, tie() + [(ACTIV, (6, 0, 31, 1))]), "LU.b", 30.0)


def test_lu_b_farthest_point_between_two_ties(tmp_path):
    # ties at 0 and 51 um: the strip's middle is 25 um from both
    strip = [(ACTIV, (1.5, 0, 50.5, 1))]
    fails(write(tmp_path, tie() + tie(51) + strip), "LU.b", 25.0)


def test_lu_b_two_areas_counted_apart(tmp_path):
    shapes = tie() + nplus_at(21) + [(ACTIV, (0, 21, 1, 22))]   # 21 up
    fails(write(tmp_path, shapes), "LU.b", 21.0, count=2)


def test_lu_b_tie_needs_a_contact(tmp_path):
    fails(write(tmp_path, tie(contacted=False) + nplus_at(5)), "LU.b", None)


def test_lu_b_tie_in_nwell_is_no_substrate_tie(tmp_path):
    shapes = tie() + nplus_at(5) + [(NWELL, (-1, -1, 2, 2))]
    fails(write(tmp_path, shapes), "LU.b", None)


def test_lu_b_tie_in_hierarchy(tmp_path):
    # the only tie sits in a sub-cell at (100, 50): N+ 21 um right of it fails
    shapes = [(ACTIV, (101 + 20, 50, 101 + 21, 51))]
    fails(write(tmp_path, shapes, child=tie()), "LU.b", 21.0)
    shapes = [(ACTIV, (101 + 18, 50, 101 + 19, 51))]
    passes(write(tmp_path, shapes, child=tie()))


@pytest.mark.parametrize("cover", [
    [(NWELL, (20, -1, 40, 2))],          # N+ inside NWell is an NWell tie
    [(PSD, (20, -1, 40, 2))],            # Activ under pSD is P+
    [(NSD_BLOCK, (20, -1, 40, 2))],      # nSD:block takes away nSD
    [(PWELL_BLOCK, (20, -1, 40, 2))],    # PWell:block: no PWell there
])
def test_lu_b_not_n_plus_in_pwell(tmp_path, cover):
    # without its cover the area at 30 um fails; with it, it is out of LU.b.
    # The pSD case is an uncontacted ptap, which is neither N+ nor a tie.
    passes(write(tmp_path, tie() + nplus_at(30) + cover))


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

def pair(layer, w1, w2, space, l1, l2=None, horizontal=False):
    """Line 1 (w1 x l1) at the origin, line 2 (w2 x l2) space um to its right,
    both starting at y = 0, so the parallel run is min(l1, l2)."""
    l2 = l1 if l2 is None else l2
    boxes = [(0, 0, w1, l1), (w1 + space, 0, w1 + space + w2, l2)]
    if horizontal:
        boxes = [(y1, x1, y2, x2) for x1, y1, x2, y2 in boxes]
    return [(layer, b) for b in boxes]


def test_metal2_wide_line_spacing(tmp_path):
    passes(write(tmp_path, pair(M2, 0.5, 0.2, 0.25, 2)))
    fails(write(tmp_path, pair(M2, 0.5, 0.2, 0.23, 2)), "M2.e", 0.23)


def test_metal1_has_its_own_value(tmp_path):
    # 0.23 um beside a 0.5 um line is enough on Metal1 (0.22), not on Metal2
    passes(write(tmp_path, pair(M1, 0.5, 0.2, 0.23, 2)))
    fails(write(tmp_path, pair(M1, 0.5, 0.2, 0.21, 2)), "M1.e", 0.21)


@pytest.mark.parametrize("layer,rule", [(M3, "M3.e"), (M4, "M4.e"), (M5, "M5.e")])
def test_metal3_to_5_wide_line_spacing(tmp_path, layer, rule):
    passes(write(tmp_path, pair(layer, 0.5, 0.2, 0.24, 2)))
    fails(write(tmp_path, pair(layer, 0.5, 0.2, 0.23, 2)), rule, 0.23)


def test_narrow_lines_are_not_wide(tmp_path):
    # at the width limit a line is not wide: 0.21 um (Mn.b) is then legal
    passes(write(tmp_path, pair(M2, 0.39, 0.39, 0.21, 5)))
    fails(write(tmp_path, pair(M2, 0.40, 0.39, 0.21, 5)), "M2.e", 0.21)
    passes(write(tmp_path, pair(M1, 0.30, 0.30, 0.19, 5)))
    fails(write(tmp_path, pair(M1, 0.31, 0.30, 0.19, 5)), "M1.e", 0.19)


def test_parallel_run_must_exceed_1um(tmp_path):
    passes(write(tmp_path, pair(M2, 0.5, 0.2, 0.22, 5, 1.0)))
    fails(write(tmp_path, pair(M2, 0.5, 0.2, 0.22, 5, 1.05)), "M2.e", 0.22)


@pytest.mark.parametrize("horizontal", [False, True])
@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("short", ["wide", "narrow"])
def test_unequal_widths_either_order(tmp_path, horizontal, wide_first, short):
    # a 0.5 um and a 0.2 um line, one 5 um long and the other short
    widths = (0.5, 0.2) if wide_first else (0.2, 0.5)
    is_short = [(w == 0.5) == (short == "wide") for w in widths]

    def lines(run, space):
        l1, l2 = (run if s else 5 for s in is_short)
        return pair(M2, *widths, space, l1, l2, horizontal)
    fails(write(tmp_path, lines(1.2, 0.23)), "M2.e", 0.23)
    passes(write(tmp_path, lines(0.9, 0.23)))
    passes(write(tmp_path, lines(1.2, 0.24)))


def test_two_wide_lines_are_one_violation(tmp_path):
    fails(write(tmp_path, pair(M2, 0.5, 0.5, 0.23, 2)), "M2.e", 0.23)


def test_wide_line_between_two_narrow_ones(tmp_path):
    shapes = pair(M4, 0.5, 0.2, 0.22, 3) + [(M4, (-0.42, 0, -0.22, 3))]
    fails(write(tmp_path, shapes), "M4.e", 0.22, count=2)


def test_notch_beside_a_wide_part(tmp_path):
    # a narrow finger 0.23 um from the 0.5 um body of the same shape
    shapes = [(M2, (0, 0, 0.5, 3)), (M2, (0.5, 2.8, 0.93, 3)), (M2, (0.73, 0, 0.93, 3))]
    fails(write(tmp_path, shapes), "M2.e", 0.23)


def test_wide_line_in_hierarchy(tmp_path):
    # the narrow line is in the sub-cell at (100, 50), beside a top-level line
    fails(write(tmp_path, [(M3, (99.27, 50, 99.77, 52))], child=[(M3, (0, 0, 0.2, 2))]),
          "M3.e", 0.23)


@pytest.mark.parametrize("layer,rule", [(M1, "M1.f"), (M3, "M3.f")])
def test_10um_lines(tmp_path, layer, rule):
    passes(write(tmp_path, pair(layer, 12, 12, 0.61, 15)))
    fails(write(tmp_path, pair(layer, 12, 12, 0.59, 15)), rule, 0.59)
    fails(write(tmp_path, pair(layer, 12, 0.5, 0.30, 15)), rule, 0.30)
    # not both past 10 um: only the 0.22/0.24 um rule applies
    passes(write(tmp_path, pair(layer, 10, 10, 0.3, 15)))
    passes(write(tmp_path, pair(layer, 12, 12, 0.3, 15, 10)))


def test_topmetal2(tmp_path):
    passes(write(tmp_path, pair(TM2, 6, 2, 5.1, 60)))
    fails(write(tmp_path, pair(TM2, 6, 2, 4.9, 60)), "TM2.bR", 4.9)
    fails(write(tmp_path, pair(TM2, 2, 6, 2.5, 51)), "TM2.bR", 2.5)
    passes(write(tmp_path, pair(TM2, 5, 5, 4.9, 60)))     # not wider than 5 um
    passes(write(tmp_path, pair(TM2, 6, 6, 4.9, 60, 50)))  # run not above 50 um
    # not checked inside IND (Layout Rules 5.25, note 1)
    passes(write(tmp_path, pair(TM2, 6, 2, 4.9, 60) + [(IND, (-1, -1, 15, 61))]))


# ------------------------------------------------------------------------------
# Files, cells, and rules that cannot run
# ------------------------------------------------------------------------------

def test_named_cell(tmp_path):
    passes(write(tmp_path, tie() + nplus_at(5)), "--cell", "ldo_core")


def test_missing_gds(tmp_path):
    code, counts, _, out = run(tmp_path / "none.gds")
    assert code == 2 and not counts and "cannot read" in out, out


def test_garbled_gds(tmp_path):
    path = tmp_path / "t.gds"
    path.write_bytes(os.urandom(4096))
    code, counts, _, out = run(path)
    assert code == 2 and not counts and "not a GDS" in out, out


def test_gds_cut_short(tmp_path):
    path = write(tmp_path, pair(M2, 0.5, 0.2, 0.23, 2))
    path.write_bytes(path.read_bytes()[:60])
    code, counts, _, out = run(path)
    assert code == 2 and not counts and "cannot read" in out, out


def test_other_format_is_not_gds(tmp_path):
    layout = db.Layout()
    layout.create_cell("ldo_core").shapes(layout.layer(*M2)).insert(db.Box(0, 0, 500, 2000))
    path = tmp_path / "t.oas"
    layout.write(str(path))
    code, counts, _, out = run(path)
    assert code == 2 and not counts and "not a GDS" in out, out


def test_missing_cell(tmp_path):
    code, counts, _, out = run(write(tmp_path, tie() + nplus_at(5)), "--cell", "ldo_top")
    assert code == 2 and not counts and "no cell 'ldo_top'" in out, out


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, space in (("ldo_core", 0.25), ("other", 0.23)):
        cell = layout.create_cell(name)
        for box in pair(M2, 0.5, 0.2, space, 2):
            cell.shapes(layout.layer(*box[0])).insert(db.DBox(*box[1]))
    path = tmp_path / "t.gds"
    layout.write(str(path))
    code, counts, _, out = run(path)
    assert code == 2 and not counts and "2 top cells" in out, out
    passes(path, "--cell", "ldo_core")
    code, counts, _, out = run(path, "--cell", "other")
    assert code == 1 and counts["M2.e"] == 1, out


def test_empty_cell(tmp_path):
    code, counts, _, out = run(write(tmp_path, []))
    assert code == 2 and not counts and "empty" in out, out


def test_rule_off_grid_does_not_run(tmp_path):
    # with a 10 nm grid half of 0.39 um is off grid: Mn.e cannot run, and fails
    code, counts, _, out = run(write(tmp_path, pair(M1, 0.5, 0.2, 0.3, 2), dbu=0.01))
    assert code == 3, out
    for n in range(2, 6):
        assert f"M{n}.e: ERROR" in out
    assert counts == {r: 0 for r in RULES if not re.match(r"M[2-5]\.e", r)}, out
    assert "rules: FAIL" in out


def test_rule_that_raises_fails(tmp_path, monkeypatch, capsys):
    def broken(*args, **kwargs):
        raise RuntimeError("broken")
    monkeypatch.setattr(rules, "lu_b", broken)
    assert rules.main([str(write(tmp_path, pair(M2, 0.5, 0.2, 0.3, 2)))]) == 3
    assert "LU.b: ERROR, did not run: broken" in capsys.readouterr().out
