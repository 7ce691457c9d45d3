# Layout rule measurement tests

import csv

import klayout.db as db
import pytest

from athlix import MeasureError
from athlix.layout_rules import (ACTIV, CONT, IND, NWELL, PSD, Finding, load, main, measure,
                                 worst)

METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def draw(path, shapes, cell="top"):
    """Write (layer, box in um) pairs into a one-cell GDS."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(left, bottom, right, top):
    """Return a contacted P+ active box, as ptap1 draws it."""
    middle_x, middle_y = (left + right) / 2, (bottom + top) / 2
    return [(ACTIV, (left, bottom, right, top)),
            (PSD, (left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)),
            (CONT, (middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08))]


def butted_tie(left, bottom, right, top, side="right"):
    """Return a tie whose pSD ends exactly at one side, so it can abut N+ there."""
    middle_x, middle_y = (left + right) / 2, (bottom + top) / 2
    implant_left = left if side == "left" else left - 0.03
    implant_right = right if side == "right" else right + 0.03
    return [(ACTIV, (left, bottom, right, top)),
            (PSD, (implant_left, bottom - 0.03, implant_right, top + 0.03)),
            (CONT, (middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08))]


def findings(tmp_path, shapes, name="case.gds"):
    layout, cell = load(draw(tmp_path / name, shapes))
    return {finding.rule: finding for finding in measure(layout, cell)}


def strip(length, bottom=0.0):
    """Return an N+ strip of the given length with a butted tie at its left end."""
    return [(ACTIV, (0, bottom, length, bottom + 1))] + butted_tie(-1, bottom, 0, bottom + 1)


# LU.b

def test_strip_reads_its_far_end(tmp_path):
    lu = findings(tmp_path, strip(30))["LU.b"]
    print(f"30 um strip, tie at one end: {lu.value:.4f} um at ({lu.x:.3f}, {lu.y:.3f})")
    assert lu.count == 1
    assert lu.value == pytest.approx(30.0, abs=0.002)
    assert lu.margin == pytest.approx(-10.0, abs=0.002)
    assert lu.x == pytest.approx(30.0, abs=0.002)


def test_strip_with_ties_at_both_ends(tmp_path):
    lu = findings(tmp_path, strip(30) + butted_tie(30, 0, 31, 1, side="left"))["LU.b"]
    print(f"30 um strip, ties at both ends: {lu.value:.4f} um at ({lu.x:.3f}, {lu.y:.3f})")
    assert lu.value == pytest.approx(15.0, abs=0.002)
    assert lu.margin == pytest.approx(5.0, abs=0.002)
    assert lu.x == pytest.approx(15.0, abs=0.002)


def test_exactly_at_the_limit(tmp_path):
    lu = findings(tmp_path, strip(20))["LU.b"]
    print(f"20 um strip: {lu.value:.4f} um, margin {lu.margin:+.4f} um")
    assert lu.value == pytest.approx(20.0, abs=0.002)
    assert lu.margin == pytest.approx(0.0, abs=0.002)


def test_corner_to_corner(tmp_path):
    # The far corner (3, 4) sees the tie's corner (-3, -4) across 10 um
    lu = findings(tmp_path, [(ACTIV, (0, 0, 3, 4))] + tie(-4, -5, -3, -4))["LU.b"]
    print(f"corner to corner: {lu.value:.4f} um at ({lu.x:.3f}, {lu.y:.3f})")
    assert lu.value == pytest.approx(10.0, abs=0.002)
    assert (lu.x, lu.y) == pytest.approx((3.0, 4.0), abs=0.002)


def test_worst_point_inside_an_area(tmp_path):
    # Ties 1 um off all four sides leave the centre 11 um from the nearest
    shapes = [(ACTIV, (0, 0, 20, 20))]
    shapes += tie(-2, 0, -1, 20) + tie(21, 0, 22, 20) + tie(0, -2, 20, -1) + tie(0, 21, 20, 22)
    lu = findings(tmp_path, shapes)["LU.b"]
    print(f"square ringed by ties: {lu.value:.4f} um at ({lu.x:.3f}, {lu.y:.3f})")
    assert lu.value == pytest.approx(11.0, abs=0.002)
    assert (lu.x, lu.y) == pytest.approx((10.0, 10.0), abs=0.01)


@pytest.mark.parametrize("order", ["long first", "short first"])
def test_farthest_area_wins(tmp_path, order):
    parts = [strip(25), strip(12, bottom=100)]
    if order == "short first":
        parts.reverse()
    lu = findings(tmp_path, parts[0] + parts[1])["LU.b"]
    print(f"{order}: {lu.count} areas, worst {lu.value:.4f} um at ({lu.x:.3f}, {lu.y:.3f})")
    assert lu.count == 2
    assert lu.value == pytest.approx(25.0, abs=0.002)
    assert lu.y < 50


def test_only_contacted_p_plus_outside_nwell_ties(tmp_path):
    # P+ without Cont, and contacted P+ inside NWell, are no ties
    bare = [(ACTIV, (30, 0, 31, 1)), (PSD, (30, -0.03, 31.03, 1.03))]
    in_well = tie(0, 5, 30, 6) + [(NWELL, (-1, 4, 31, 7))]
    lu = findings(tmp_path, strip(30) + bare + in_well)["LU.b"]
    print(f"with a bare P+ and a tie in NWell: {lu.value:.4f} um")
    assert lu.value == pytest.approx(30.0, abs=0.002)


def test_n_plus_inside_nwell_is_left_out(tmp_path):
    # An N-well tap 500 um away is not N+ in the substrate
    tap = [(ACTIV, (500, 0, 501, 1)), (NWELL, (499, -1, 502, 2))]
    lu = findings(tmp_path, strip(12) + tap)["LU.b"]
    assert lu.count == 1
    assert lu.value == pytest.approx(12.0, abs=0.002)


def test_n_plus_without_tie_fails(tmp_path):
    shapes = [(ACTIV, (0, 0, 10, 1)), (ACTIV, (-2, 0, -1, 1)), (PSD, (-2.03, -0.03, -0.97, 1.03))]
    with pytest.raises(MeasureError, match="no contacted substrate tie"):
        findings(tmp_path, shapes)


def test_metal_only_cell_has_no_latchup_case(tmp_path):
    lu = findings(tmp_path, [(METAL1, (0, 0, 10, 0.5))])["LU.b"]
    assert lu.count == 0
    assert lu.value is None and lu.margin is None


# Space beside wide lines

def test_metal1_wide_line_neighbour(tmp_path):
    shapes = [(METAL1, (0, 0, 10, 0.5)), (METAL1, (4, 0.7, 6, 0.9))]
    result = findings(tmp_path, shapes)
    m1e = result["M1.e"]
    print(f"M1.e: {m1e.count} wide lines, space {m1e.value:.4f} um, margin {m1e.margin:+.4f} um")
    assert m1e.count == 1
    assert m1e.value == pytest.approx(0.20, abs=0.001)
    assert m1e.margin == pytest.approx(-0.02, abs=0.001)
    assert (m1e.x, m1e.y) == pytest.approx((5.0, 0.6), abs=0.001)
    assert result["M1.f"].count == 0 and result["M1.f"].value is None


def test_two_wide_lines(tmp_path):
    shapes = [(METAL1, (0, 0, 10, 0.5)), (METAL1, (0, 0.7, 10, 1.2))]
    m1e = findings(tmp_path, shapes)["M1.e"]
    print(f"two wide Metal1 lines: {m1e.count} wide lines, space {m1e.value:.4f} um")
    assert m1e.count == 2
    assert m1e.value == pytest.approx(0.20, abs=0.001)


def test_short_run_is_no_wide_line_case(tmp_path):
    shapes = [(METAL1, (0, 0, 10, 0.5)), (METAL1, (4, 0.7, 4.8, 0.9))]
    m1e = findings(tmp_path, shapes)["M1.e"]
    print(f"M1.e over a 0.8 um run: {m1e.count} wide lines, note '{m1e.note}'")
    assert m1e.count == 1
    assert m1e.value is None and m1e.margin is None


def test_narrow_lines_are_not_wide(tmp_path):
    # Exactly 0.3 um is not wider than 0.3 um
    shapes = [(METAL1, (0, 0, 10, 0.3)), (METAL1, (0, 0.5, 10, 0.7))]
    m1e = findings(tmp_path, shapes)["M1.e"]
    assert m1e.count == 0 and m1e.value is None


def test_metal2_pair(tmp_path):
    shapes = [(METAL2, (0, 0, 10, 0.5)), (METAL2, (3, 0.8, 5, 1.0))]
    result = findings(tmp_path, shapes)
    m2e = result["M2.e"]
    print(f"M2.e: space {m2e.value:.4f} um, margin {m2e.margin:+.4f} um")
    assert m2e.value == pytest.approx(0.30, abs=0.001)
    assert m2e.margin == pytest.approx(0.06, abs=0.001)
    assert result["M1.e"].count == 0 and result["M3.e"].count == 0


def test_metal2_at_its_width_is_not_wide(tmp_path):
    shapes = [(METAL2, (0, 0, 10, 0.39)), (METAL2, (3, 0.59, 5, 0.79))]
    assert findings(tmp_path, shapes)["M2.e"].count == 0


@pytest.mark.parametrize("layer, rules", [(METAL1, ("M1.e", "M1.f")), (METAL3, ("M3.e", "M3.f"))])
def test_very_wide_line(tmp_path, layer, rules):
    shapes = [(layer, (0, 0, 20, 12)), (layer, (4, 12.5, 16, 13))]
    result = findings(tmp_path, shapes)
    narrow_case, wide_case = (result[rule] for rule in rules)
    print(f"{rules}: {narrow_case.value:.4f} um margin {narrow_case.margin:+.4f},"
          f" {wide_case.value:.4f} um margin {wide_case.margin:+.4f}")
    assert wide_case.value == pytest.approx(0.5, abs=0.001)
    assert wide_case.margin == pytest.approx(-0.1, abs=0.001)
    assert narrow_case.value == pytest.approx(0.5, abs=0.001)
    assert narrow_case.margin > 0.25


@pytest.mark.parametrize("above, below", [(0.20, 0.25), (0.25, 0.20)])
@pytest.mark.parametrize("above_first", [True, False])
def test_closest_neighbour_wins(tmp_path, above, below, above_first):
    line = [(METAL1, (0, 0, 10, 0.5))]
    upper = [(METAL1, (2, 0.5 + above, 8, 0.7 + above))]
    lower = [(METAL1, (2, -below - 0.2, 8, -below))]
    shapes = line + (upper + lower if above_first else lower + upper)
    m1e = findings(tmp_path, shapes)["M1.e"]
    print(f"above {above}, below {below}: {m1e.value:.4f} um at y {m1e.y:.3f}")
    assert m1e.value == pytest.approx(0.20, abs=0.001)
    assert (m1e.y > 0.25) == (above < below)


def test_topmetal2(tmp_path):
    shapes = [(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 10, 60, 12))]
    tm2 = findings(tmp_path, shapes)["TM2.bR"]
    print(f"TM2.bR: space {tm2.value:.4f} um, margin {tm2.margin:+.4f} um")
    assert tm2.value == pytest.approx(4.0, abs=0.001)
    assert tm2.margin == pytest.approx(-1.0, abs=0.001)
    under_inductor = findings(tmp_path, shapes + [(IND, (-1, -1, 61, 7))], "ind.gds")["TM2.bR"]
    assert under_inductor.count == 0


def test_worst_picks_either_order():
    near = Finding("M1.e", "Metal1", "", 1, 0.22, 0.20)
    far = Finding("M1.e", "Metal1", "", 1, 0.22, 0.25)
    assert worst([near, far], largest=False) is near
    assert worst([far, near], largest=False) is near
    assert worst([near, far], largest=True) is far
    assert worst([far, near], largest=True) is far
    assert worst([Finding("LU.b", "Activ", "", 0, 20.0)], largest=True) is None


# Command line and bad inputs

def test_command_line_writes_figures_and_csv(tmp_path, capsys):
    gds = draw(tmp_path / "strip.gds", strip(30) + [(METAL1, (0, 3, 10, 3.5)),
                                                   (METAL1, (4, 3.7, 6, 3.9))])
    out = tmp_path / "records" / "layout_rules.csv"
    assert main([str(gds), "--cell", "top", "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    figures = dict(line.split(" = ") for line in printed.splitlines())
    assert float(figures["lu_b_distance_um"]) == pytest.approx(30.0, abs=0.002)
    assert float(figures["lu_b_margin_um"]) == pytest.approx(-10.0, abs=0.002)
    assert float(figures["m1_e_space_um"]) == pytest.approx(0.2, abs=0.001)
    assert figures["m1_f_wide_lines"] == "0" and "m1_f_space_um" not in figures

    lines = out.read_text().splitlines()
    assert lines[0].startswith("# Generated by scripts/athlix/layout_rules.py")
    rows = {row["rule"]: row for row in csv.DictReader(line for line in lines
                                                        if not line.startswith("#"))}
    assert float(rows["LU.b"]["value_um"]) == pytest.approx(30.0, abs=0.002)
    assert float(rows["M1.e"]["margin_um"]) == pytest.approx(-0.02, abs=0.001)
    assert rows["M1.f"]["count"] == "0" and rows["M1.f"]["value_um"] == ""


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        load(tmp_path / "absent.gds")
    assert main([str(tmp_path / "absent.gds")]) == 2


@pytest.mark.parametrize("content", [b"not a layout\n" * 20, "truncated"])
def test_garbled_file_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    if content == "truncated":
        whole = draw(tmp_path / "whole.gds", strip(30)).read_bytes()
        content = whole[:len(whole) // 2]
    path.write_bytes(content)
    with pytest.raises(MeasureError, match="unreadable"):
        load(path)
    assert main([str(path)]) == 2


def test_missing_cell_fails(tmp_path):
    gds = draw(tmp_path / "strip.gds", strip(30))
    with pytest.raises(MeasureError, match="no cell athlix_gm_core"):
        load(gds, "athlix_gm_core")
    assert main([str(gds), "--cell", "athlix_gm_core"]) == 2


def test_cell_without_needed_layers_fails(tmp_path):
    gds = draw(tmp_path / "poly.gds", [((5, 0), (0, 0, 1, 10))])
    assert main([str(gds)]) == 2
