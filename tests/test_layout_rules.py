# ==============================================================================
# test_layout_rules.py
# Known layouts through the LU.b and wide-metal script
# ==============================================================================

import pathlib
import subprocess
import sys

import pytest

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"


def draw(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for (number, datatype), x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(number, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = int(value)
    return result.returncode, figures


ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
M1, M2, M3, TM2 = (8, 0), (10, 0), (30, 0), (134, 0)


def tie(x):
    return [(ACTIV, x, 0, x + 1, 1), (PSD, x - 0.1, -0.1, x + 1.1, 1.1)]


# ------------------------------------------------------------------------------
# Clean layouts
# ------------------------------------------------------------------------------
def test_clean_layout_has_no_violation(tmp_path):
    shapes = tie(0) + [(ACTIV, 15, 0, 16, 1)]
    shapes += [(M2, 0, 5, 5, 5.5), (M2, 0, 5.8, 5, 6.3)]          # wide, 0.30 apart
    shapes += [(M2, 0, 8, 5, 8.2), (M2, 0, 8.42, 5, 8.62)]        # narrow, 0.22 apart
    shapes += [(M2, 0, 10, 0.9, 10.5), (M2, 0, 10.72, 0.9, 11.2)]  # wide, 0.22 apart, 0.9 um run
    shapes += [(NWELL, 30, 0, 40, 10), (ACTIV, 32, 2, 33, 3)]     # N+ inside an n-well
    code, figures = run(draw(tmp_path / "clean.gds", shapes))
    assert code == 0
    assert figures == {"lu_b_violations": 0, "wide_spacing_violations": 0}


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("x, expected", [(15, 0), (25, 1)])
def test_nplus_far_from_tie(tmp_path, x, expected):
    shapes = tie(0) + [(ACTIV, x, 0, x + 1, 1)]
    code, figures = run(draw(tmp_path / "lu.gds", shapes))
    assert code == 0
    assert figures["lu_b_violations"] == expected
    assert figures["wide_spacing_violations"] == 0


def test_nplus_with_no_tie_at_all(tmp_path):
    code, figures = run(draw(tmp_path / "lone.gds", [(ACTIV, 0, 0, 1, 1)]))
    assert code == 0
    assert figures["lu_b_violations"] == 1


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("layer, width, space, run_um, expected", [
    (M2, 0.5, 0.22, 5.0, 1),     # M2.e
    (M2, 0.5, 0.25, 5.0, 0),
    (M2, 0.3, 0.22, 5.0, 0),     # neither line wide
    (M1, 0.4, 0.20, 2.0, 1),     # M1.e
    (M1, 0.28, 0.20, 2.0, 0),
    (M3, 12.0, 0.50, 12.0, 1),   # M3.f
    (M3, 12.0, 0.50, 9.0, 0),
    (TM2, 6.0, 4.0, 60.0, 1),    # TM2.bR
    (TM2, 6.0, 4.0, 40.0, 0),
])
def test_space_beside_wide_line(tmp_path, layer, width, space, run_um, expected):
    shapes = [(layer, 0, 0, run_um, width), (layer, 0, width + space, run_um, 2 * width + space)]
    code, figures = run(draw(tmp_path / "wide.gds", shapes))
    assert code == 0
    assert figures["wide_spacing_violations"] == expected
    assert figures["lu_b_violations"] == 0


def test_wide_line_beside_narrow_line_in_both_orders(tmp_path):
    first = [(M2, 0, 0, 5, 0.5), (M2, 0, 0.72, 5, 0.92)]
    second = [(M2, 0, 0, 5, 0.2), (M2, 0, 0.42, 5, 0.92)]
    for name, shapes in (("a.gds", first), ("b.gds", second)):
        code, figures = run(draw(tmp_path / name, shapes))
        assert code == 0
        assert figures["wide_spacing_violations"] == 1


# ------------------------------------------------------------------------------
# Unreadable input
# ------------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    code, figures = run(tmp_path / "absent.gds")
    assert code != 0
    assert figures == {}


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    good = draw(tmp_path / "good.gds", tie(0)).read_bytes()
    path.write_bytes(good[: len(good) // 2])
    code, figures = run(path)
    assert code != 0
    assert figures == {}


def test_empty_layout_fails(tmp_path):
    code, figures = run(draw(tmp_path / "empty.gds", []))
    assert code != 0
    assert figures == {}


# ------------------------------------------------------------------------------
# Ports against the extracted netlist
# ------------------------------------------------------------------------------
def labelled(path, names):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    top.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 1, 1))
    top.shapes(layout.layer(14, 0)).insert(db.DBox(-0.1, -0.1, 1.1, 1.1))
    for index, name in enumerate(names):
        top.shapes(layout.layer(8, 2)).insert(db.DText(name, db.DTrans(db.DVector(index, 0))))
    layout.write(str(path))
    return path


def run_with_netlist(gds, netlist):
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), "top", "--netlist", str(netlist)],
                          capture_output=True, text=True)


def test_ports_found_in_the_layout(tmp_path):
    netlist = tmp_path / "top.spice"
    netlist.write_text("* extracted\n.subckt top A B\n+ VSS\nX0 A B VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    result = run_with_netlist(labelled(tmp_path / "top.gds", ["A", "B", "VSS"]), netlist)
    assert result.returncode == 0
    assert "lu_b_violations = 0" in result.stdout


def test_port_without_a_label_fails(tmp_path):
    netlist = tmp_path / "top.spice"
    netlist.write_text(".subckt top A B\n+ VSS\n.ends\n")
    result = run_with_netlist(labelled(tmp_path / "top.gds", ["A", "VSS"]), netlist)
    assert result.returncode != 0
    assert "B" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("text", [None, "* no subcircuit here\n"])
def test_unusable_netlist_fails(tmp_path, text):
    netlist = tmp_path / "top.spice"
    if text is not None:
        netlist.write_text(text)
    result = run_with_netlist(labelled(tmp_path / "top.gds", ["A"]), netlist)
    assert result.returncode != 0
    assert " = " not in result.stdout
