# ==============================================================================
# test_sizer.py
# Tests of the table look-up sizer
# ==============================================================================

import math
import shutil
import tomllib

import numpy as np
import pytest

from sizer import agreement, cli, confirm, corner, mismatch, queries, search, spice, tables
from sizer.errors import RangeError, SimulationError, SizerError, TableError

# ------------------------------------------------------------------------------
# Square-law table
# ------------------------------------------------------------------------------
# IDS = k/2 (W/L) Vov^2 (1 + lambda VDS) with lambda = LAMBDA_UM / L, so every
# answer below follows by hand.

K = 400e-6
VT = 0.40
LAMBDA_UM = 0.1
GAMMA_4KT = 4 * 1.380649e-23 * 300 * 2 / 3


def square_law_values(axes):
    vgs, vds, length, width = np.meshgrid(*(axes[name] for name in tables.AXES), indexing="ij")
    overdrive = vgs - VT
    lam = LAMBDA_UM / length
    ids = 0.5 * K / length * overdrive ** 2 * (1 + lam * vds)
    gm = K / length * overdrive * (1 + lam * vds)
    gds = 0.5 * K / length * overdrive ** 2 * lam
    return {"ids": ids, "gm": gm, "gds": gds, "sid": GAMMA_4KT * gm}


def square_law_axes():
    return {
        "vgs": np.round(np.arange(VT + 0.06, 1.3201, 0.02), 6),
        "vds": np.round(np.arange(0.1, 1.3201, 0.05), 6),
        "length": np.array(tables.LENGTHS),
        "width": np.array(tables.WIDTHS),
    }


def square_law_table(kind="nmos"):
    axes = square_law_axes()
    return tables.DeviceTable(axes, square_law_values(axes), {"format": tables.FORMAT, "device": kind,
                                                               "corner": "tt", "header": "* none\n"})


@pytest.fixture(scope="module")
def table():
    return square_law_table()


@pytest.fixture
def table_root(tmp_path, table):
    tables.save(table, tmp_path / "tt")
    return tmp_path


def grid_up(value):
    return math.ceil(value / search.GRID_UM - 1e-9) * search.GRID_UM


def test_lookup_reproduces_square_law(table):
    values = table.lookup(0.7, 0.6, 0.5, 2.0)
    lam = LAMBDA_UM / 0.5
    assert values["ids"] == pytest.approx(0.5 * K * 4.0 * 0.09 * (1 + lam * 0.6), rel=1e-3)
    assert values["gm"] == pytest.approx(K * 4.0 * 0.3 * (1 + lam * 0.6), rel=1e-3)


def test_fixed_length_gm_limit(table):
    # Vov = 2 IDS / gm = 0.2 V
    query = search.Query("nmos", "tt", vds=0.6, ids=50e-6, limits={"length": 0.5, "gm": {"min": 0.5e-3}})
    answer = search.size(table, query)
    exact = 2 * 50e-6 * 0.5 / (K * 0.2 ** 2 * (1 + LAMBDA_UM / 0.5 * 0.6))
    assert answer.l == pytest.approx(0.5)
    assert answer.w == pytest.approx(grid_up(exact), abs=1.01 * search.GRID_UM)
    assert answer.vgs == pytest.approx(VT + 0.2, abs=2e-3)
    assert answer.gm >= 0.5e-3 * (1 - 1e-9)
    assert answer.ids == pytest.approx(50e-6, rel=1e-6)


def test_length_range_picks_shortest(table):
    # W/L grows with L here, so the least area sits at the shortest length
    query = search.Query("nmos", "tt", vds=0.6, ids=50e-6,
                         limits={"length": {"min": 0.2, "max": 2.0}, "gm": {"min": 0.5e-3}})
    answer = search.size(table, query)
    exact = 0.2 * (0.5e-3) ** 2 / (2 * K * 50e-6 * (1 + LAMBDA_UM / 0.2 * 0.6))
    assert answer.l == pytest.approx(0.2)
    assert answer.w == pytest.approx(grid_up(exact), abs=1.01 * search.GRID_UM)


def test_output_resistance_sets_length(table):
    # ro = (L + 0.06 um) / (LAMBDA_UM * IDS), so ro >= 200 kOhm needs L >= 0.94 um
    query = search.Query("nmos", "tt", vds=0.6, ids=50e-6,
                         limits={"ro": {"min": 200e3}, "gm": {"min": 0.5e-3}})
    answer = search.size(table, query)
    assert answer.l == pytest.approx(0.94, abs=1.01 * search.GRID_UM)
    assert answer.ro >= 200e3 * (1 - 1e-9)


def test_sigma_vt_sets_area(table):
    query = search.Query("nmos", "tt", vds=0.6, ids=20e-6, limits={"length": 1.0, "sigma_vt": {"max": 2e-3}})
    answer = search.size(table, query, avt=4e-3)
    assert answer.w == pytest.approx(4.0, abs=1.01 * search.GRID_UM)
    assert answer.sigma_vt <= 2e-3


def test_sigma_vt_needs_fit(table):
    query = search.Query("nmos", "tt", vds=0.6, ids=20e-6, limits={"sigma_vt": {"max": 2e-3}})
    with pytest.raises(SizerError, match="Pelgrom"):
        search.size(table, query)


def test_noise_and_gm_conflict(table):
    gm = 0.5e-3
    query = search.Query("nmos", "tt", vds=0.6, ids=50e-6,
                         limits={"gm": {"min": gm}, "noise": {"max": 0.5 * math.sqrt(GAMMA_4KT * gm)}})
    with pytest.raises(SizerError, match="no nmos device"):
        search.size(table, query)


def test_fingers_when_one_is_too_narrow(table):
    # 2 mA at Vov 0.2 V needs about 22 um at L = 0.13 um, beyond one 10 um finger
    query = search.Query("nmos", "tt", vds=0.6, ids=2e-3, limits={"length": 0.13, "gm": {"min": 20e-3}})
    answer = search.size(table, query)
    assert answer.ng == 3
    assert answer.w / answer.ng <= 10.0


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def test_limit_orders_agree():
    assert search.Limit.parse("gm", {"min": 1e-3, "max": 2e-3}) == search.Limit.parse("gm", {"max": 2e-3, "min": 1e-3})


def test_limit_min_above_max_fails():
    with pytest.raises(SizerError, match="larger than its max"):
        search.Limit.parse("gm", {"max": 1e-3, "min": 2e-3})


def test_limit_garbled_fails():
    for value in ({"low": 1}, {"min": "1m"}, "1m", {"min": True}):
        with pytest.raises(SizerError):
            search.Limit.parse("gm", value)
    with pytest.raises(SizerError, match="unknown limit"):
        search.Limit.parse("gain", 1.0)


def test_window_in_both_orders(table):
    answers = []
    for window in ({"min": 0.40e-3, "max": 0.45e-3}, {"max": 0.45e-3, "min": 0.40e-3}):
        query = search.Query("nmos", "tt", vds=0.6, ids=50e-6, limits={"length": 0.5, "gm": window})
        answers.append(search.size(table, query))
    assert answers[0] == answers[1]
    assert 0.40e-3 <= answers[0].gm <= 0.45e-3


def run_cli(argv, capsys):
    code = cli.main(argv)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_cli_limits_in_both_orders(table_root, capsys):
    base = ["size", "--tables", str(table_root), "--type", "nmos", "--vds", "0.6", "--ids", "50u",
            "--length", "0.5", "--no-confirm"]
    first = run_cli(base + ["--gm-min", "400u", "--gm-max", "450u"], capsys)
    second = run_cli(base + ["--gm-max", "450u", "--gm-min", "400u"], capsys)
    assert first[0] == 0 and first == second


def test_cli_min_above_max_fails(table_root, capsys):
    code, _, err = run_cli(["size", "--tables", str(table_root), "--type", "nmos", "--vds", "0.6",
                            "--ids", "50u", "--gm-min", "450u", "--gm-max", "400u", "--no-confirm"], capsys)
    assert code == 1 and "larger than its max" in err


def test_si_numbers():
    assert cli.si_number("40u") == pytest.approx(40e-6)
    assert cli.si_number("2.5k") == pytest.approx(2500)
    assert cli.si_number("1meg") == pytest.approx(1e6)
    assert cli.si_number("3e-3") == pytest.approx(3e-3)
    with pytest.raises(Exception):
        cli.si_number("40 uu")


# ------------------------------------------------------------------------------
# Missing, corrupt and out-of-range tables
# ------------------------------------------------------------------------------

def test_missing_table_fails(tmp_path, capsys):
    with pytest.raises(TableError, match="no tables"):
        corner.load_corner(tmp_path / "tt", "nmos")
    (tmp_path / "tt").mkdir()
    with pytest.raises(TableError, match="no nmos table"):
        corner.load_corner(tmp_path / "tt", "nmos")
    code, _, err = run_cli(["size", "--tables", str(tmp_path), "--type", "nmos", "--vds", "0.6",
                            "--ids", "50u", "--no-confirm"], capsys)
    assert code == 1 and "no nmos table" in err


def test_truncated_table_fails(table_root):
    path = tables.table_path(table_root / "tt", "nmos")
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(TableError, match="unreadable"):
        tables.load(table_root / "tt", "nmos")


def test_garbled_table_fails(table_root):
    path = tables.table_path(table_root / "tt", "nmos")
    data = bytearray(path.read_bytes())
    middle = len(data) // 2
    data[middle:middle + 64] = bytes(64)
    path.write_bytes(bytes(data))
    with pytest.raises(TableError):
        tables.load(table_root / "tt", "nmos")


def test_edited_table_fails_checksum(table_root):
    path = tables.table_path(table_root / "tt", "nmos")
    with np.load(path) as archive:
        arrays = {name: archive[name] for name in archive.files}
    arrays["ids"] = arrays["ids"] * 2
    np.savez(path, **arrays)
    with pytest.raises(TableError, match="checksum"):
        tables.load(table_root / "tt", "nmos")


def test_wrong_device_fails(table_root):
    shutil.copy(tables.table_path(table_root / "tt", "nmos"), tables.table_path(table_root / "tt", "pmos"))
    with pytest.raises(TableError, match="expected pmos"):
        tables.load(table_root / "tt", "pmos")


def test_bad_values_fail():
    axes = square_law_axes()
    values = square_law_values(axes)
    values["ids"][3, 2, 1, 0] = np.nan
    with pytest.raises(TableError, match="not finite"):
        tables.DeviceTable(axes, values, {"device": "nmos"})
    values = square_law_values(axes)
    values["gds"][0, 0, 0, 0] = -1e-9
    with pytest.raises(TableError, match="not positive"):
        tables.DeviceTable(axes, values, {"device": "nmos"})
    axes["vds"] = axes["vds"][::-1]
    with pytest.raises(TableError, match="increasing"):
        tables.DeviceTable(axes, square_law_values(square_law_axes()), {"device": "nmos"})


def test_query_out_of_range_fails(table, table_root, capsys):
    with pytest.raises(RangeError, match="vds 1.5 V"):
        search.size(table, search.Query("nmos", "tt", vds=1.5, ids=50e-6))
    with pytest.raises(RangeError, match="length"):
        search.size(table, search.Query("nmos", "tt", vds=0.6, ids=50e-6, limits={"length": {"max": 20}}))
    with pytest.raises(RangeError, match="vgs"):
        table.lookup(0.2, 0.6, 0.5, 1.0)
    code, _, err = run_cli(["size", "--tables", str(table_root), "--type", "nmos", "--vds", "1.5",
                            "--ids", "50u", "--no-confirm"], capsys)
    assert code == 1 and "outside the table" in err


def test_bad_query_fails():
    for arguments in (("bjt", "tt", 0.6, 1e-6), ("nmos", "tt", -0.6, 1e-6), ("nmos", "tt", 0.6, 0.0)):
        with pytest.raises(SizerError):
            search.Query(*arguments)


# ------------------------------------------------------------------------------
# Agreement figure
# ------------------------------------------------------------------------------

def test_verdict_checks_both_errors():
    assert agreement.verdict(4.9, -4.9)
    assert not agreement.verdict(5.1, 0.0)
    assert not agreement.verdict(0.0, 5.1)
    assert not agreement.verdict(-5.1, 1.0)
    assert not agreement.verdict(1.0, -5.1)


def test_agreement_pct():
    assert agreement.agreement_pct(190, 200) == pytest.approx(95.0)
    assert agreement.agreement_pct(200, 200) == pytest.approx(100.0)
    with pytest.raises(SizerError):
        agreement.agreement_pct(0, 0)


def test_errors_sign():
    answer = search.Answer(w=1, l=1, ng=1, vgs=0.5, ids=1.05e-6, gm=0.9e-5, ro=1, noise=1, vnoise=1)
    errors = search.errors(answer, {"ids": 1e-6, "gm": 1e-5})
    assert errors["ids_error_pct"] == pytest.approx(5.0)
    assert errors["gm_error_pct"] == pytest.approx(-10.0)


def test_queries_are_fixed_and_answerable(table):
    tables_by_kind = {"nmos": table, "pmos": square_law_table("pmos")}
    first = agreement.draw_queries(tables_by_kind, 1.2, "tt", count=30)
    second = agreement.draw_queries(tables_by_kind, 1.2, "tt", count=30)
    assert [q["query"] for q in first] == [q["query"] for q in second]
    assert len({q["mode"] for q in first}) == len(agreement.MODES)
    for item in first:
        search.size(tables_by_kind[item["query"].type], item["query"])


def test_agreement_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SizerError, match="runs under signoff"):
        agreement.run()


# ------------------------------------------------------------------------------
# Pelgrom fit
# ------------------------------------------------------------------------------

def test_pelgrom_fit_known_answer():
    areas = np.array([0.25, 1.0, 4.0, 16.0])
    assert mismatch.pelgrom_fit(areas, 3.9e-3 / np.sqrt(areas)) == pytest.approx(3.9e-3)
    # sigma over area instead of its root must not fit the same coefficient
    assert mismatch.pelgrom_fit(areas, 3.9e-3 / areas) != pytest.approx(3.9e-3, rel=0.2)
    with pytest.raises(SimulationError):
        mismatch.pelgrom_fit([1.0], [1e-3])


def test_threshold_interpolation():
    vgs = np.arange(0, 1.0, 0.005)
    ids = 1e-7 * np.exp((vgs - 0.4123) / 0.04)
    assert mismatch.threshold(vgs, ids, 1e-7) == pytest.approx(0.4123, abs=1e-6)
    assert np.isnan(mismatch.threshold(vgs, ids, 1.0))


def test_mismatch_header_swap():
    header = ".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n.temp 0\n"
    swapped = spice.mismatch_header(header)
    assert "cornerMOSlv.lib mos_ss_mismatch" in swapped
    assert "cornerMOShv.lib mos_ss\n" in swapped
    with pytest.raises(SizerError):
        spice.mismatch_header(".temp 0\n")


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

def write_raw(path, names, rows, plotname="Operating Point"):
    header = [f"Title: test", f"Plotname: {plotname}", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    data = ("\n".join(header) + "\nBinary:\n").encode()
    path.write_bytes(data + np.asarray(rows, "<f8").tobytes())


def test_raw_reader(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["i(vd0)", "i(@n.xm0.nsg13_lv_nmos[ids])"], [[-2e-6, 2e-6], [-3e-6, 3e-6]])
    plotname, vectors = spice.read_raw(path)[0]
    assert plotname == "Operating Point"
    assert list(vectors["i(vd0)"]) == [-2e-6, -3e-6]
    assert list(vectors["@n.xm0.nsg13_lv_nmos[ids]"]) == [2e-6, 3e-6]


def test_raw_reader_rejects_bad_files(tmp_path):
    with pytest.raises(SimulationError, match="no raw file"):
        spice.read_raw(tmp_path / "none.raw")
    path = tmp_path / "a.raw"
    write_raw(path, ["v(g)", "v(d)"], [[0.1, 0.2], [0.3, 0.4]])
    path.write_bytes(path.read_bytes()[:-5])
    with pytest.raises(SimulationError, match="truncated"):
        spice.read_raw(path)
    path.write_bytes(b"Title: nothing\n")
    with pytest.raises(SimulationError, match="truncated"):
        spice.read_raw(path)


# ------------------------------------------------------------------------------
# Query files
# ------------------------------------------------------------------------------

QUERY_FILE = """# banner
[[device]]
name   = "tail"
type   = "nmos"
corner = "tt"
vds    = 0.6
ids    = 5e-05

[device.limits]
gm     = { max = 6e-4, min = 5e-4 }
length = 0.5
"""


def test_query_file_round_trip(tmp_path):
    path = tmp_path / "block.toml"
    path.write_text(QUERY_FILE)
    entries = queries.read(path)
    assert entries[0]["query"].limits["gm"] == search.Limit(5e-4, 6e-4)
    assert entries[0]["answer"] is None
    answer = {"w": 2.8, "l": 0.5, "ng": 1, "vgs": 0.6, "ids_error_pct": 0.01, "gm_error_pct": -0.02}
    text = queries.format_entries(entries, {"tail": answer}, ["# banner"])
    path.write_text(text)
    again = queries.read(path)
    assert again[0]["query"] == entries[0]["query"]
    assert again[0]["answer"] == answer


def test_query_file_garbled_fails(tmp_path):
    path = tmp_path / "block.toml"
    for text in (QUERY_FILE.replace("vds    = 0.6", "vds = "), QUERY_FILE.replace('type   = "nmos"', ""),
                 QUERY_FILE + "colour = 1\n", "[other]\n"):
        path.write_text(text)
        with pytest.raises(SizerError):
            queries.read(path)
    with pytest.raises(SizerError, match="no query file"):
        queries.read(tmp_path / "none.toml")


def test_recorded_answer_differences():
    recorded = {"w": 2.8, "l": 0.5, "ng": 1, "vgs": 0.6, "ids_error_pct": 0.01, "gm_error_pct": -0.02}
    assert queries.differences(recorded, dict(recorded)) == []
    assert queries.differences(recorded, dict(recorded, w=2.81)) == ["w 2.81 against 2.8"]
    assert queries.differences(dict(recorded, w=2.81), recorded) == ["w 2.8 against 2.81"]
    assert len(queries.differences(recorded, dict(recorded, vgs=0.602))) == 1
    assert len(queries.differences(recorded, dict(recorded, gm_error_pct=6.0))) == 2
    assert queries.differences(None, recorded) == ["no recorded answer"]


def test_example_query_file_reads():
    entries = queries.read("sizer/queries/example.toml")
    assert entries and all(entry["answer"] for entry in entries)


# ------------------------------------------------------------------------------
# ngspice (marked: one operating point, well under a second)
# ------------------------------------------------------------------------------

@pytest.mark.ngspice
def test_operating_point_known_answer(tmp_path):
    # W 1 um, L 0.13 um, VGS = VDS = 0.6 V at tt, 27 C gave 18.37 uA and 190.4 uS
    header = spice.corner_header("tt", 27)
    devices = [{"type": "nmos", "vgs": 0.6, "vds": 0.6, "w": 1.0, "l": 0.13, "ng": 1},
               {"type": "nmos", "vgs": 0.6, "vds": 0.6, "w": 2.0, "l": 0.13, "ng": 2}]
    first, second = confirm.operating_points(devices, header, tmp_path)
    assert first["ids"] == pytest.approx(18.37e-6, rel=0.01)
    assert first["gm"] == pytest.approx(190.4e-6, rel=0.01)
    assert second["ids"] == pytest.approx(2 * first["ids"], rel=1e-6)


@pytest.mark.ngspice
def test_failed_simulation_raises(tmp_path):
    header = ".lib /nonexistent/cornerMOSlv.lib mos_tt\n.temp 27\n"
    devices = [{"type": "nmos", "vgs": 0.6, "vds": 0.6, "w": 1.0, "l": 0.13, "ng": 1}]
    with pytest.raises(SimulationError):
        confirm.operating_points(devices, header, tmp_path)
