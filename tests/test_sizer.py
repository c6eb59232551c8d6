# ==============================================================================
# test_sizer.py
# Tests of the table look-up sizer
# ==============================================================================

import json
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sizer import agreement, benchmark, cli, confirm, corner, mismatch, queries, search, sharedspice, spice, tables
from sizer.errors import CornerError, RangeError, SimulationError, SizerError, TableError

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------------------
# Square-law tables
# ------------------------------------------------------------------------------
# IDS = k/2 (W/L) Vov^2 (1 + lambda VDS) with lambda = LAMBDA_UM / L, so every
# answer below follows by hand. The variants scale k with the finger width or
# the length, make gds grow with the overdrive, or add flicker noise of
# KF gm^2 / (W L f) per finger.

K = 400e-6
VT = 0.40
LAMBDA_UM = 0.1
GAMMA_4KT = 4 * 1.380649e-23 * 300 * 2 / 3
FREQUENCY = 1e6


def narrow_width(width):
    """k of a finger of width um over its wide value."""
    return 1 + 0.3 * np.exp(-width / 0.5)


def square_law_values(axes, width_factor=None, length_factor=None, gds_overdrive=False, kf=0.0):
    vgs, vds, length, width = np.meshgrid(*(axes[name] for name in tables.AXES), indexing="ij")
    k = K * (width_factor(width) if width_factor else 1.0) * (length_factor(length) if length_factor else 1.0)
    overdrive = vgs - VT
    lam = LAMBDA_UM / length
    ids = 0.5 * k / length * overdrive ** 2 * (1 + lam * vds)
    gm = k / length * overdrive * (1 + lam * vds)
    if gds_overdrive:
        # ro = Vov (1 + lambda VDS) / (0.3 lambda IDS), so it falls as the device widens
        gds = 0.15 * k / length * overdrive * lam
    else:
        gds = 0.5 * k / length * overdrive ** 2 * lam
    sfl = kf * gm ** 2 / length if kf else 1e-40 * gm
    return {"ids": ids, "gm": gm, "gds": gds, "sid": GAMMA_4KT * gm, "sfl": sfl}


def square_law_axes():
    return {
        "vgs": np.round(np.arange(VT + 0.06, 1.3201, 0.02), 6),
        "vds": np.round(np.arange(0.1, 1.3201, 0.05), 6),
        "length": np.array(tables.LENGTHS),
        "width": np.array(tables.WIDTHS),
    }


def square_law_table(kind="nmos", frequency=FREQUENCY, scale=None, corner_name="tt", **variant):
    axes = square_law_axes()
    values = square_law_values(axes, **variant)
    for name, factor in (scale or {}).items():
        values[name] = values[name] * factor
    return tables.DeviceTable(axes, values, {"format": tables.FORMAT, "device": kind, "corner": corner_name,
                                             "header": "* none\n", "noise_frequency_hz": frequency})


def width_at_overdrive(overdrive, ids, length, vds):
    return 2 * ids * length / (K * overdrive ** 2 * (1 + LAMBDA_UM / length * vds))


def gm_at_width(width, ids, length, vds, width_factor=None):
    k = K * (width_factor(width) if width_factor else 1.0)
    return math.sqrt(2 * k * width / length * ids * (1 + LAMBDA_UM / length * vds))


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
# Two dips of area over L
# ------------------------------------------------------------------------------
# k grows as exp(ln(L / 0.13 um)^2), so at the gm minimum (Vov 0.2 V) the area
# rises from L = 0.13 um, peaks near 0.4 um and falls beyond it. ro is
# (L / LAMBDA_UM + VDS) / IDS whatever W and k are, and an ro maximum cuts off
# every L above a chosen length. Cut at 1.185 um, the long dip (1.18 um) lies
# 11% below the short one (0.13 um), although the nearest coarse sample
# (1.08 um) lies above it. Cut at 1.085 um, the long dip lies 8% above it.

def length_gain(length):
    return np.exp(np.log(length / 0.13) ** 2)


@pytest.fixture(scope="module")
def dip_table():
    return square_law_table(length_factor=length_gain)


def dip_width(length, ids, vds):
    return 2 * ids * length / (K * length_gain(length) * 0.2 ** 2 * (1 + LAMBDA_UM / length * vds))


@pytest.mark.parametrize("longest, length, width", [(1.185, 1.18, 0.87), (1.085, 0.13, 8.90)])
def test_deeper_dip_is_found(dip_table, longest, length, width):
    ids, vds = 800e-6, 0.6
    ro_max = (longest / LAMBDA_UM + vds) / ids
    lengths = np.arange(13, round(longest * 100) + 1) * search.GRID_UM
    widths = np.array([grid_up(w) for w in dip_width(lengths, ids, vds)])
    area = lengths * widths
    best = int(np.argmin(area))
    assert (lengths[best], widths[best]) == (pytest.approx(length), pytest.approx(width))
    assert abs(area[-1] / area[0] - 1) > 0.05

    query = search.Query("nmos", "tt", vds=vds, ids=ids, limits={"gm": {"min": 10 * ids}, "ro": {"max": ro_max}})
    answer = search.size(dip_table, query)
    assert answer.ng == 1
    assert answer.l == pytest.approx(length, abs=1e-9)
    assert answer.w == pytest.approx(width, abs=1.01 * search.GRID_UM)
    assert answer.ro <= ro_max and answer.gm >= 10 * ids * (1 - 1e-9)


def test_low_points():
    inf = math.inf
    assert list(search._low_points(np.array([3.0, 2.0, 4.0, 1.0, inf, inf]))) == [1, 3]
    assert list(search._low_points(np.array([inf, 1.0, 2.0, 2.0, 1.5]))) == [1, 4]
    assert list(search._low_points(np.array([inf, inf]))) == []


# ------------------------------------------------------------------------------
# Width boxed from both sides
# ------------------------------------------------------------------------------
# The windows below lie between two neighbouring width samples of the search
# (2.02 and 2.16 um, 2.16 and 2.31 um), where sampling alone finds nothing at
# one finger and falls back to two.

def test_gm_window_between_samples(table):
    ids, length, vds = 50e-6, 0.5, 0.6
    window = {"min": gm_at_width(2.025, ids, length, vds), "max": gm_at_width(2.135, ids, length, vds)}
    answer = search.size(table, search.Query("nmos", "tt", vds=vds, ids=ids,
                                             limits={"length": length, "gm": window}))
    assert (answer.w, answer.l, answer.ng) == (pytest.approx(2.03), pytest.approx(0.5), 1)


@pytest.fixture(scope="module")
def overdrive_table():
    return square_law_table(gds_overdrive=True)


def boxed_limits(ids, length, vds, order=("gm", "ro")):
    # gm >= 2 IDS / 0.226 V sets W >= 2.19 um, ro at Vov 0.222 V sets W <= 2.26 um
    lam = LAMBDA_UM / length
    limits = {"gm": {"min": 2 * ids / 0.226}, "ro": {"min": 0.222 * (1 + lam * vds) / (0.3 * ids * lam)}}
    return dict({name: limits[name] for name in order}, length=length)


def test_gm_and_ro_box_the_width(overdrive_table):
    ids, length, vds = 50e-6, 0.5, 0.6
    low = width_at_overdrive(0.226, ids, length, vds)
    assert 2.16 < low < width_at_overdrive(0.222, ids, length, vds) < 2.31
    answer = search.size(overdrive_table, search.Query("nmos", "tt", vds=vds, ids=ids,
                                                       limits=boxed_limits(ids, length, vds)))
    assert answer.ng == 1
    assert answer.w == pytest.approx(grid_up(low))
    assert answer.ro >= boxed_limits(ids, length, vds)["ro"]["min"]


def test_boxed_width_least_area_over_lengths(overdrive_table):
    # Every grid width at every length of a narrow range, against the search
    ids, vds = 50e-6, 0.6
    limits = dict(boxed_limits(ids, 0.5, vds), length={"min": 0.45, "max": 0.55})
    query = search.Query("nmos", "tt", vds=vds, ids=ids, limits=limits, fingers=1)
    sizer = search.Search(overdrive_table, query)
    lengths, widths = np.meshgrid(np.arange(45, 56), np.arange(15, 1001), indexing="ij")
    ok = sizer.feasible(sizer.evaluate(lengths.ravel() * 0.01, widths.ravel() * 0.01, 1))
    area = np.where(ok, lengths.ravel() * widths.ravel(), np.inf)
    best = int(np.argmin(area))
    answer = sizer.run()
    assert np.isfinite(area[best])
    assert (answer.l, answer.w) == (pytest.approx(lengths.ravel()[best] * 0.01),
                                    pytest.approx(widths.ravel()[best] * 0.01))


def test_limits_in_either_insertion_order(overdrive_table):
    ids, length, vds = 50e-6, 0.5, 0.6
    answers = [search.size(overdrive_table, search.Query("nmos", "tt", vds=vds, ids=ids,
                                                         limits=boxed_limits(ids, length, vds, order)))
               for order in (("gm", "ro"), ("ro", "gm"))]
    assert answers[0] == answers[1]


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

KF = 5e-10


@pytest.fixture(scope="module")
def flicker_table():
    return square_law_table(kf=KF)


def flicker_psd(gm, width, length, frequency=FREQUENCY):
    return KF * gm ** 2 / (width * length * frequency)


def test_vnoise_sets_width(table):
    # vnoise^2 = 4kT gamma / gm, so 4.7 nV/rtHz needs gm >= 0.5 mS
    ids, length, vds = 50e-6, 0.5, 0.6
    vnoise = math.sqrt(GAMMA_4KT / 0.5e-3)
    query = search.Query("nmos", "tt", vds=vds, ids=ids, limits={"length": length, "vnoise": {"max": vnoise}})
    exact = 0.5e-3 ** 2 * length / (2 * K * ids * (1 + LAMBDA_UM / length * vds))
    assert search.size(table, query).w == pytest.approx(grid_up(exact), abs=1.01 * search.GRID_UM)
    # Doubling or halving the white noise moves the answer by a factor of 4
    for factor in (2.0, 0.5):
        answer = search.size(square_law_table(scale={"sid": factor}), query)
        assert answer.w == pytest.approx(factor ** 2 * exact, rel=0.02)


def test_noise_includes_flicker(flicker_table):
    answer = search.size(flicker_table, search.Query("nmos", "tt", vds=0.6, ids=50e-6,
                                                     limits={"length": 0.5, "gm": {"min": 0.5e-3}}))
    white = GAMMA_4KT * answer.gm
    flicker = flicker_psd(answer.gm, answer.w, answer.l)
    assert flicker > 2 * white
    assert answer.noise == pytest.approx(math.sqrt(white + flicker), rel=1e-3)
    assert answer.vnoise == pytest.approx(answer.noise / answer.gm, rel=1e-9)


def test_flicker_has_one_over_f_slope():
    values = {}
    for frequency in (1e5, 1e6):
        values[frequency] = square_law_table(kf=KF, frequency=frequency).lookup(0.7, 0.6, 0.5, 2.0)
    white = values[1e6]["sid"]
    assert values[1e5]["noise_psd"] - white == pytest.approx(10 * (values[1e6]["noise_psd"] - white), rel=1e-6)
    gm = values[1e6]["gm"]
    assert values[1e6]["noise_psd"] == pytest.approx(GAMMA_4KT * gm + flicker_psd(gm, 2.0, 0.5), rel=1e-3)


def flicker_length(noise, gm, ids, vds):
    """Shortest L whose noise at gm, white plus flicker, stays within noise."""
    from scipy.optimize import brentq

    def excess(length):
        width = gm ** 2 * length / (2 * K * ids * (1 + LAMBDA_UM / length * vds))
        return GAMMA_4KT * gm + flicker_psd(gm, width, length) - noise ** 2
    return brentq(excess, 0.13, 4.0)


def test_flicker_sets_length(flicker_table):
    # Flicker at 1 MHz falls as 1/L^2 at fixed IDS, and area rises with L
    ids, vds, gm, noise = 50e-6, 0.6, 0.5e-3, 5e-12
    shortest = flicker_length(noise, gm, ids, vds)
    query = search.Query("nmos", "tt", vds=vds, ids=ids,
                         limits={"length": {"min": 0.13, "max": 4.0}, "gm": {"min": gm}, "noise": {"max": noise}})
    answer = search.size(flicker_table, query)
    assert 0.9 < shortest < 1.2
    assert shortest <= answer.l <= shortest + 2 * search.GRID_UM
    assert answer.noise <= noise
    # Twice the flicker noise or half the frequency needs a longer device
    for table in (square_law_table(kf=KF, scale={"sfl": 2.0}), square_law_table(kf=KF, frequency=FREQUENCY / 2)):
        assert search.size(table, query).l > 1.3 * shortest


# ------------------------------------------------------------------------------
# Between grid points and along W
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def narrow_table():
    return square_law_table(width_factor=narrow_width)


def test_lookup_between_grid_points(narrow_table):
    # Every axis off its grid: VGS 0.71 V, VDS 0.625 V, L 0.6 um, W from 0.16 to 8 um
    vgs, vds, length = 0.71, 0.625, 0.6
    lam = LAMBDA_UM / length
    for width in (0.16, 0.2, 0.26, 0.5, 1.1, 3.0, 8.0):
        values = narrow_table.lookup(vgs, vds, length, width)
        k = K * narrow_width(width) * width / length
        assert values["ids"] == pytest.approx(0.5 * k * 0.31 ** 2 * (1 + lam * vds), rel=5e-3)
        assert values["gm"] == pytest.approx(k * 0.31 * (1 + lam * vds), rel=5e-3)
        assert values["gds"] == pytest.approx(0.5 * k * 0.31 ** 2 * lam, rel=5e-3)
        assert values["sid"] == pytest.approx(GAMMA_4KT * k * 0.31 * (1 + lam * vds), rel=5e-3)


def test_scalar_lookup_matches_arrays(narrow_table):
    single = narrow_table.lookup(0.71, 0.625, 0.6, 1.1)
    arrays = narrow_table.lookup(np.array([0.71, 0.9]), 0.625, 0.6, np.array([1.1, 3.0]))
    assert set(single) == set(arrays)
    for name, value in single.items():
        assert value == pytest.approx(float(arrays[name][0]), rel=1e-12)
    for point in ((math.nan, 0.6, 0.5, 1.0), (0.7, 0.6, 0.5, math.inf), (0.7, 0.6, 0.5, 12.0)):
        with pytest.raises(RangeError):
            narrow_table.lookup(*point)


def test_sizing_along_width(narrow_table):
    # gm >= 0.2 mS needs 0.40 um with the narrow-width gain, 0.45 um without it
    from scipy.optimize import brentq
    ids, length, vds, gm = 50e-6, 0.5, 0.6, 0.2e-3
    exact = brentq(lambda w: gm_at_width(w, ids, length, vds, narrow_width) - gm, 0.15, 10)
    assert 0.39 < exact < 0.41
    answer = search.size(narrow_table, search.Query("nmos", "tt", vds=vds, ids=ids,
                                                    limits={"length": length, "gm": {"min": gm}}))
    assert answer.w == pytest.approx(grid_up(exact), abs=1.01 * search.GRID_UM)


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


def test_cli_repeated_limit_fails_in_both_orders(table_root, capsys):
    # argparse keeps the last of a repeated option, so either order would win silently
    base = ["size", "--tables", str(table_root), "--type", "nmos", "--vds", "0.6", "--ids", "50u",
            "--length", "0.5", "--no-confirm"]
    for repeat in (["--gm-min", "300u", "--gm-min", "400u"], ["--gm-min", "400u", "--gm-min", "300u"],
                   ["--vds", "0.3"]):
        with pytest.raises(SystemExit) as stop:
            cli.main(base + repeat)
        assert stop.value.code == 2
        assert "more than once" in capsys.readouterr().err


def test_cli_min_above_max_fails_in_both_orders(table_root, capsys):
    base = ["size", "--tables", str(table_root), "--type", "nmos", "--vds", "0.6", "--ids", "50u",
            "--no-confirm"]
    for window in (["--gm-min", "450u", "--gm-max", "400u"], ["--gm-max", "400u", "--gm-min", "450u"]):
        code, _, err = run_cli(base + window, capsys)
        assert code == 1 and "larger than its max" in err
    code, out, _ = run_cli(base + ["--gm-max", "450u", "--gm-min", "400u", "--length", "0.5"], capsys)
    assert code == 0 and "W " in out


def test_query_file_window_in_both_orders(tmp_path, table):
    answers = []
    for window in ("{ min = 4e-4, max = 4.5e-4 }", "{ max = 4.5e-4, min = 4e-4 }"):
        path = tmp_path / "block.toml"
        path.write_text(QUERY_FILE.replace("{ max = 6e-4, min = 5e-4 }", window))
        answers.append(search.size(table, queries.read(path)[0]["query"]))
    assert answers[0] == answers[1]
    assert 4e-4 <= answers[0].gm <= 4.5e-4
    path.write_text(QUERY_FILE.replace("{ max = 6e-4, min = 5e-4 }", "{ max = 4e-4, min = 4.5e-4 }"))
    with pytest.raises(SizerError, match="larger than its max"):
        queries.read(path)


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
        corner.load_corner(tmp_path / "tt", "nmos", "tt")
    (tmp_path / "tt").mkdir()
    with pytest.raises(TableError, match="no nmos table"):
        corner.load_corner(tmp_path / "tt", "nmos", "tt")
    code, _, err = run_cli(["size", "--tables", str(tmp_path), "--type", "nmos", "--vds", "0.6",
                            "--ids", "50u", "--no-confirm"], capsys)
    assert code == 1 and "no nmos table" in err


def test_truncated_table_fails(table_root):
    path = tables.table_path(table_root / "tt", "nmos")
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(TableError, match="unreadable"):
        tables.load(table_root / "tt", "nmos", "tt")


def test_garbled_table_fails(table_root):
    path = tables.table_path(table_root / "tt", "nmos")
    data = bytearray(path.read_bytes())
    middle = len(data) // 2
    data[middle:middle + 64] = bytes(64)
    path.write_bytes(bytes(data))
    with pytest.raises(TableError):
        tables.load(table_root / "tt", "nmos", "tt")


def test_edited_table_fails_checksum(table_root):
    path = tables.table_path(table_root / "tt", "nmos")
    with np.load(path) as archive:
        arrays = {name: archive[name] for name in archive.files}
    arrays["ids"] = arrays["ids"] * 2
    np.savez(path, **arrays)
    with pytest.raises(TableError, match="checksum"):
        tables.load(table_root / "tt", "nmos", "tt")


def test_wrong_device_fails(table_root):
    shutil.copy(tables.table_path(table_root / "tt", "nmos"), tables.table_path(table_root / "tt", "pmos"))
    with pytest.raises(TableError, match="expected pmos"):
        tables.load(table_root / "tt", "pmos", "tt")


@pytest.mark.parametrize("stored, asked", [("ss", "tt"), ("tt", "ss")])
def test_table_of_another_corner_fails(tmp_path, capsys, stored, asked):
    tables.save(square_law_table(corner_name=stored), tmp_path / stored)
    shutil.copytree(tmp_path / stored, tmp_path / asked)
    assert tables.load(tmp_path / stored, "nmos", stored).meta["corner"] == stored
    with pytest.raises(CornerError, match=f"filled at corner '{stored}', not '{asked}'"):
        corner.load_corner(tmp_path / asked, "nmos", asked)
    code, _, err = run_cli(["size", "--tables", str(tmp_path), "--corner", asked, "--type", "nmos",
                            "--vds", "0.6", "--ids", "50u", "--length", "0.5", "--no-confirm"], capsys)
    assert code == 1 and f"filled at corner '{stored}', not '{asked}'" in err

    path = tmp_path / "block.toml"
    path.write_text(QUERY_FILE.replace('corner = "tt"', f'corner = "{asked}"'))
    with pytest.raises(CornerError, match=f"filled at corner '{stored}', not '{asked}'"):
        queries.solve(queries.read(path), tmp_path)

    # A table handed to the search directly is held to the query's corner too
    query = search.Query("nmos", asked, vds=0.6, ids=50e-6, limits={"length": 0.5})
    with pytest.raises(CornerError, match=f"'{stored}', query asks for '{asked}'"):
        search.size(square_law_table(corner_name=stored), query)


def test_edited_corner_fails_checksum(table_root):
    path = tables.table_path(table_root / "tt", "nmos")
    with np.load(path) as archive:
        arrays = {name: archive[name] for name in archive.files}
    meta = json.loads(str(arrays["meta"]))
    arrays["meta"] = np.array(json.dumps(dict(meta, corner="ss")))
    np.savez(path, **arrays)
    with pytest.raises(TableError, match="checksum"):
        tables.load(table_root / "tt", "nmos", "ss")


def test_old_format_fails(table_root):
    path = tables.table_path(table_root / "tt", "nmos")
    with np.load(path) as archive:
        arrays = {name: archive[name] for name in archive.files}
    meta = json.loads(str(arrays["meta"]))
    arrays["meta"] = np.array(json.dumps(dict(meta, format=tables.FORMAT - 1)))
    np.savez(path, **arrays)
    with pytest.raises(TableError, match=f"format {tables.FORMAT - 1}, expected {tables.FORMAT}"):
        tables.load(table_root / "tt", "nmos", "tt")


def test_bad_values_fail():
    axes = square_law_axes()
    values = square_law_values(axes)
    values["ids"][3, 2, 1, 0] = np.nan
    with pytest.raises(TableError, match="not finite"):
        tables.DeviceTable(axes, values, {"device": "nmos", "noise_frequency_hz": 1e6})
    values = square_law_values(axes)
    values["gds"][0, 0, 0, 0] = -1e-9
    with pytest.raises(TableError, match="not positive"):
        tables.DeviceTable(axes, values, {"device": "nmos", "noise_frequency_hz": 1e6})
    axes["vds"] = axes["vds"][::-1]
    with pytest.raises(TableError, match="increasing"):
        tables.DeviceTable(axes, square_law_values(square_law_axes()), {"device": "nmos", "noise_frequency_hz": 1e6})


def test_noise_frequency_is_kept_and_checked(table_root):
    assert tables.load(table_root / "tt", "nmos", "tt").meta["noise_frequency_hz"] == 1e6
    for frequency in (None, 0.0, -1e6, "1 MHz", True):
        meta = {"device": "nmos"} if frequency is None else {"device": "nmos", "noise_frequency_hz": frequency}
        with pytest.raises(TableError, match="noise_frequency_hz"):
            tables.DeviceTable(square_law_axes(), square_law_values(square_law_axes()), meta)

    # An edited frequency changes every noise answer, so it is under the checksum
    path = tables.table_path(table_root / "tt", "nmos")
    with np.load(path) as archive:
        arrays = {name: archive[name] for name in archive.files}
    meta = json.loads(str(arrays["meta"]))
    arrays["meta"] = np.array(json.dumps(dict(meta, noise_frequency_hz=1e5)))
    np.savez(path, **arrays)
    with pytest.raises(TableError, match="checksum"):
        tables.load(table_root / "tt", "nmos", "tt")


def test_fill_checks_flicker_slope(tmp_path, monkeypatch):
    axes = square_law_axes()
    monkeypatch.setattr(tables, "grid", lambda: axes)
    monkeypatch.setattr(tables, "fill_device", lambda kind, header, folder: (square_law_values(axes), 0.0))
    monkeypatch.setattr(tables, "flicker_error", lambda kind, header, folder: 0.001)
    filled = tables.fill("nmos", "* none\n", "tt", tmp_path)
    assert filled.meta["noise_frequency_hz"] == tables.NOISE_FREQUENCY_HZ == 1e6
    monkeypatch.setattr(tables, "flicker_error", lambda kind, header, folder: 0.05)
    with pytest.raises(TableError, match="differs from the .noise drain noise"):
        tables.fill("nmos", "* none\n", "tt", tmp_path)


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


def test_errors_of_every_simulated_quantity():
    answer = search.Answer(w=1, l=1, ng=1, vgs=0.5, ids=1e-6, gm=1e-5, ro=2.2e5, noise=0.9e-12,
                           vnoise=0.9e-7)
    errors = search.errors(answer, {"ids": 1e-6, "gm": 1e-5, "gds": 5e-6, "noise": 1e-12})
    assert errors["ro_error_pct"] == pytest.approx(10.0)
    assert errors["noise_error_pct"] == pytest.approx(-10.0)
    assert errors["vnoise_error_pct"] == pytest.approx(-10.0)
    assert set(search.errors(answer, {"ids": 1e-6, "gm": 1e-5})) == {"ids_error_pct", "gm_error_pct"}


def test_limit_misses_known_answer():
    measured = {"ids": 1e-6, "gm": 0.99e-3, "gds": 1e-5, "noise": 2.2e-12}
    query = search.Query("nmos", "tt", vds=0.6, ids=1e-6,
                         limits={"gm": {"min": 1e-3, "max": 2e-3}, "ro": {"max": 80e3},
                                 "noise": {"max": 2e-12}, "vnoise": {"max": 1e-8}, "length": 0.5})
    misses = search.limit_misses(query, measured)
    assert misses["gm"] == pytest.approx(1.0)
    assert misses["ro"] == pytest.approx(25.0)
    assert misses["noise"] == pytest.approx(10.0)
    assert misses["vnoise"] == 0.0
    assert set(misses) == {"gm", "ro", "noise", "vnoise"}
    assert search.limit_misses(query, dict(measured, gm=math.nan))["gm"] == math.inf


def fake_confirm(values):
    def operating_points(devices, header, folder, name="confirm", noise_frequency=None):
        assert noise_frequency == FREQUENCY
        return [dict(values) for _ in devices]
    return operating_points


def test_size_reports_every_limit(table_root, capsys, monkeypatch, table):
    argv = ["size", "--tables", str(table_root), "--type", "nmos", "--vds", "0.6", "--ids", "50u",
            "--length", "0.5", "--gm-min", "500u", "--ro-min", "100k", "--noise-max", "3p"]
    answer = search.size(table, search.Query("nmos", "tt", vds=0.6, ids=50e-6,
                                             limits={"length": 0.5, "gm": {"min": 5e-4}}))
    exact = {"ids": answer.ids, "gm": answer.gm, "gds": 1 / answer.ro, "noise": answer.noise}
    monkeypatch.setattr(confirm, "operating_points", fake_confirm(exact))
    code, out, _ = run_cli(argv, capsys)
    assert code == 0
    for name in ("ids", "gm", "ro", "noise", "vnoise"):
        assert f"{name} ngspice" in out
    assert out.count("in ngspice met") == 3

    # ngspice 4 % below the gm limit is reported, 6 % fails
    for low, code_expected in ((0.96, 0), (0.94, 1)):
        monkeypatch.setattr(confirm, "operating_points", fake_confirm(dict(exact, gm=low * answer.gm)))
        code, out, err = run_cli(argv, capsys)
        assert code == code_expected
        assert "gm limit" in out and "missed by" in out
        assert ("misses the gm limit" in err) == bool(code_expected)


def test_queries_are_fixed_and_answerable():
    # With flicker above the white noise, a noise limit drawn from sid alone has no answer
    tables_by_kind = {"nmos": square_law_table(kf=KF), "pmos": square_law_table("pmos", kf=KF)}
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


def write_fit(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "mismatch.json").write_text(text)


FIT = {"nmos": {"avt_v_um": 3.9e-3, "corner": "tt", "seed": 20150930},
       "pmos": {"avt_v_um": 2.2e-3, "corner": "tt", "seed": 20150930}}


def test_pelgrom_fit_reads(tmp_path):
    write_fit(tmp_path, json.dumps(FIT))
    assert mismatch.load_avt(tmp_path, "pmos", "tt") == pytest.approx(2.2e-3)


def test_missing_pelgrom_fit_fails(table_root, capsys):
    with pytest.raises(TableError, match="no Pelgrom fit"):
        mismatch.load_avt(table_root / "tt", "nmos", "tt")
    code, _, err = run_cli(["size", "--tables", str(table_root), "--type", "nmos", "--vds", "0.6",
                            "--ids", "20u", "--length", "1", "--sigma-vt-max", "2m", "--no-confirm"], capsys)
    assert code == 1 and "no Pelgrom fit" in err


def test_corrupt_pelgrom_fit_fails(tmp_path):
    cases = {
        "unreadable": [json.dumps(FIT)[:40], "", "not json", "[1, 2]", json.dumps({"pmos": FIT["pmos"]}),
                       json.dumps({"nmos": {"corner": "tt"}})],
        "not a positive number": [json.dumps({"nmos": dict(FIT["nmos"], avt_v_um=value)})
                                  for value in (-3.9e-3, 0, "3.9m", True, None)] + [
                                  json.dumps({"nmos": FIT["nmos"]}).replace("0.0039", "NaN")],
        "not 'tt'": [json.dumps({"nmos": dict(FIT["nmos"], corner="ss")})],
    }
    for message, texts in cases.items():
        for text in texts:
            write_fit(tmp_path, text)
            with pytest.raises(TableError, match=message):
                mismatch.load_avt(tmp_path, "nmos", "tt")
    (tmp_path / "mismatch.json").write_bytes(b"\xff\xfe\x00")
    with pytest.raises(TableError, match="unreadable"):
        mismatch.load_avt(tmp_path, "nmos", "tt")


@pytest.mark.parametrize("stored, asked", [("ss", "tt"), ("tt", "ss")])
def test_pelgrom_fit_of_another_corner_fails(tmp_path, capsys, stored, asked):
    folder = tmp_path / asked
    write_fit(folder, json.dumps({kind: dict(fit, corner=stored) for kind, fit in FIT.items()}))
    assert mismatch.load_avt(folder, "nmos", stored) == pytest.approx(3.9e-3)
    with pytest.raises(CornerError, match=f"made at corner '{stored}', not '{asked}'"):
        mismatch.load_avt(folder, "nmos", asked)
    tables.save(square_law_table(corner_name=asked), folder)
    code, _, err = run_cli(["size", "--tables", str(tmp_path), "--corner", asked, "--type", "nmos",
                            "--vds", "0.6", "--ids", "20u", "--length", "1", "--sigma-vt-max", "2m",
                            "--no-confirm"], capsys)
    assert code == 1 and f"made at corner '{stored}', not '{asked}'" in err


def test_corner_seeds_differ():
    seeds = [mismatch.corner_seed(corner_name) for corner_name in ("tt", "ss", "ff")]
    assert len(set(seeds)) == 3
    header = ".lib /kit/cornerMOSlv.lib mos_ss_mismatch\n"
    for corner_name, seed in zip(("tt", "ss", "ff"), seeds):
        deck = mismatch.mismatch_deck("nmos", header, "a.raw", mismatch.corner_seed(corner_name))
        assert f".option seed={seed}\n" in deck
    with pytest.raises(SizerError, match="no mismatch seed"):
        mismatch.corner_seed("nokit")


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


@pytest.mark.ngspice
def test_noise_confirmation_known_answer(tmp_path):
    # The same device gave ro 92.33 kOhm and 5.877 pA/rtHz at 1 MHz, 17.94 pA/rtHz at 100 kHz
    header = spice.corner_header("tt", 27)
    devices = [{"type": "nmos", "vgs": 0.6, "vds": 0.6, "w": 1.0, "l": 0.13, "ng": 1},
               {"type": "pmos", "vgs": 0.6, "vds": 0.6, "w": 2.0, "l": 0.5, "ng": 2}]
    at_1mhz = confirm.operating_points(devices, header, tmp_path, noise_frequency=1e6)
    at_100khz = confirm.operating_points(devices, header, tmp_path, noise_frequency=1e5)
    assert 1 / at_1mhz[0]["gds"] == pytest.approx(92.33e3, rel=0.01)
    assert at_1mhz[0]["noise"] == pytest.approx(5.877e-12, rel=0.01)
    assert at_100khz[0]["noise"] == pytest.approx(17.94e-12, rel=0.01)
    for low, high in zip(at_100khz, at_1mhz):
        assert high["noise"] ** 2 == pytest.approx(tables.drain_noise(high["sid"], high["sfl"], 1e6), rel=0.01)
        assert low["noise"] ** 2 == pytest.approx(tables.drain_noise(low["sid"], low["sfl"], 1e5), rel=0.01)
    assert tables.flicker_error("pmos", header, tmp_path) < 0.01


@pytest.mark.ngspice
def test_warm_points_known_answer():
    header = spice.corner_header("tt", 27)
    device = {"type": "nmos", "vgs": 0.6, "vds": 0.6, "w": 1.0, "l": 0.13, "ng": 1}
    warm = sharedspice.WarmPoints([device, dict(device, type="pmos")], header)
    first = warm.solve([(0.6, 0.6), (0.6, 0.6)])
    warm.drop_plots()
    moved = warm.solve([(0.8, 0.3), (0.6, 0.6)])
    warm.drop_plots()
    again = warm.solve([(0.6, 0.6), (0.6, 0.6)])
    warm.drop_plots()
    assert first[0][0] == pytest.approx(18.37e-6, rel=0.01)
    assert first[0][1] == pytest.approx(190.4e-6, rel=0.01)
    assert moved[0][0] > 2 * first[0][0]
    assert moved[1] == pytest.approx(first[1], rel=1e-9)
    assert np.allclose(again, first, rtol=1e-9, atol=0)


def test_benchmark_biases_are_fixed_and_inside(table):
    devices = [{"type": "nmos", "vgs": 0.47, "vds": 0.12, "w": 1.0, "l": 0.5, "ng": 1},
               {"type": "nmos", "vgs": 1.0, "vds": 0.6, "w": 2.0, "l": 0.2, "ng": 2}]
    rounds = benchmark.bias_rounds(devices, {"nmos": table}, 50)
    assert np.array_equal(rounds, benchmark.bias_rounds(devices, {"nmos": table}, 50))
    assert rounds.shape == (50, 2, 2)
    assert rounds[:, :, 0].min() >= table.bounds("vgs")[0] and rounds[:, :, 1].min() >= table.bounds("vds")[0]
    assert np.max(np.abs(rounds[:, 1] - [1.0, 0.6])) <= benchmark.BIAS_STEP
    ids, gm = benchmark.lookup_batch(devices, {"nmos": table}, rounds[0])
    single = table.lookup(rounds[0, 1, 0], rounds[0, 1, 1], 0.2, 1.0)
    assert ids[1] == pytest.approx(2 * single["ids"]) and gm[1] == pytest.approx(2 * single["gm"])


def test_benchmark_error_known_answer():
    assert benchmark.worst_error_pct([1.02, 0.97], [1.0, 1.0]) == pytest.approx(3.0)
    for bad in ([1.0, 0.0], [1.0, math.nan], [1.0, -1.0]):
        with pytest.raises(SimulationError):
            benchmark.worst_error_pct([1.0, 1.0], bad)


# ------------------------------------------------------------------------------
# Filled tables
# ------------------------------------------------------------------------------
# The ss tables of make tables, filled into build/sizer when they are missing or
# older than the sizer's sources (20 to 40 s).

@pytest.fixture(scope="module")
def ss_nmos():
    result = subprocess.run(["make", "--no-print-directory", "build/sizer/ss/summary.json"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return corner.load_corner(ROOT / "build" / "sizer" / "ss", "nmos", "ss")


# Every grid L from 0.13 to 10 um against every grid W from 0.15 to 10 um (one
# finger) through the ss table gave the least area at L 0.43 um, W 1.18 um,
# where the gm limit sets W. Area over L dips at L 0.13 um as well (W 3.98 um,
# 0.5174 um2), where the noise limit sets W, 2% above the least.
SS_LEAST = {"l": 0.43, "w": 1.18, "area": 0.5074}


def test_least_area_on_the_ss_table(ss_nmos):
    query = search.Query("nmos", "ss", vds=0.3, ids=2e-6, limits={"gm": {"min": 40e-6}, "noise": {"max": 1e-12}})
    answer = search.size(ss_nmos, query)
    assert answer.area == pytest.approx(SS_LEAST["area"], rel=0.005), \
        f"W {answer.w} um, L {answer.l} um against W {SS_LEAST['w']} um, L {SS_LEAST['l']} um"
    assert answer.l == pytest.approx(SS_LEAST["l"], abs=0.05)
    assert answer.gm >= 40e-6 and answer.noise <= 1e-12
