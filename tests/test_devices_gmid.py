import math
import shutil
import stat

import numpy as np
import pytest
from scipy.special import lambertw

from ivdex.liberty import ngspice
from ivdex.study import devices_gmid
from ivdex.study.devices_gmid import GmidError, Parameters
from decks import ROOT

CASES = ROOT / "tests" / "cases" / "gmid"
TT = "tt_025C_1v80"
SS = "ss_100C_1v60"
PHI_T = devices_gmid.thermal_voltage(25)


# ACM DEVICE
# The long-channel ACM model that the thesis's method comes from, biased as the method wants:
# source and bulk grounded, V_DS = phi_t/2. Its V_T, I_S and n are known exactly.

def acm_current(gate, vt, n, specific, phi_t=PHI_T):
    def level(u):
        root = lambertw(np.exp(u + 1)).real         # sqrt(1 + i) - 1
        return root * root + 2 * root

    pinch = (np.asarray(gate) - vt) / n
    return specific * (level(pinch / phi_t) - level((pinch - phi_t / 2) / phi_t))


def grid(start=0.0, stop=1.8):
    return np.round(np.arange(round(start / 1e-3), round(stop / 1e-3) + 1) * 1e-3, 9)


def acm_fit(gate, vt=0.45, n=1.3, specific=1e-7):
    vt_found, specific_found, gm_id_max, _ = devices_gmid.extract(gate, acm_current(gate, vt, n, specific))
    return Parameters("n", 1.0, 1.0, TT, 25.0, PHI_T / 2, vt_found, specific_found, gm_id_max, 0.0)


@pytest.mark.parametrize("vt, n, specific", [(0.45, 1.3, 1e-7), (0.6, 1.5, 2e-8)])
def test_acm_device_gives_back_its_parameters(vt, n, specific):
    # I_S within 1%, because the thesis rounds 1/0.8805 to 1.13
    found = acm_fit(grid(), vt, n, specific)
    assert found.vt == pytest.approx(vt, abs=0.5e-3)
    assert found.specific_current == pytest.approx(specific, rel=0.01)
    assert found.n_weak_inversion == pytest.approx(n, rel=0.005)
    assert found.n == pytest.approx(found.n_weak_inversion / (2 * 0.531), rel=1e-12)


@pytest.mark.xfail(strict=True, reason="equation (38) as printed, with 2 * 0.531, gives 0.942 n on the ACM "
                                       "device; (gm/ID)max = 1/(n phi_t) gives n")
def test_acm_device_n_by_equation_38():
    assert acm_fit(grid()).n == pytest.approx(1.3, rel=0.02)


# LIMITS OF THE METHOD

def test_sweep_that_stops_short_of_the_crossing_fails():
    gate = grid()
    current = acm_current(gate, 0.45, 1.3, 1e-7)
    vt = devices_gmid.extract(gate, current)[0]
    after = int(np.searchsorted(gate, vt))          # first grid point past V_T
    found = devices_gmid.extract(gate[:after + 2], current[:after + 2])
    assert found[0] == pytest.approx(vt, abs=1e-9)
    with pytest.raises(GmidError, match="stops short of V_T"):
        devices_gmid.extract(gate[:after + 1], current[:after + 1])


def test_sweep_that_starts_short_of_weak_inversion_fails():
    gate = grid(-0.2)
    current = acm_current(gate, 0.45, 1.3, 1e-7)
    vt = devices_gmid.extract(gate, current)[0]

    # Starting points around two decades below I_D at V_T: every one passes up to a last one, and
    # every later one fails. Two decades down the ACM gm/ID is about 0.5% short of its plateau,
    # which moves V_T by about 1 mV.
    outcomes = []
    for first in range(400, 520):
        try:
            outcomes.append(devices_gmid.extract(gate[first:], current[first:])[0])
        except GmidError as error:
            assert "does not start in weak inversion" in str(error)
            outcomes.append(None)
    last = outcomes.index(None) - 1
    assert 0 < last and all(found is None for found in outcomes[last + 1:])
    assert outcomes[last] == pytest.approx(vt, abs=2e-3)


def plateaus(first, second):
    """ln(I_D) of a device whose gm/ID is first up to 0.2 V, second up to 0.4 V, then falls to 0 at 0.8 V."""
    gate = grid(0, 1.0)
    gm_id = np.where(gate < 0.2, first, second)
    gm_id = np.where(gate < 0.4, gm_id, second * np.clip((0.8 - gate) / 0.4, 0, 1))
    logarithm = np.concatenate([[0.0], np.cumsum((gm_id[1:] + gm_id[:-1]) / 2 * np.diff(gate))])
    return gate, 1e-15 * np.exp(logarithm)


@pytest.mark.parametrize("first, second, vt", [(30, 25, 0.4 + 0.4 * (1 - 0.531 * 30 / 25)),
                                               (25, 30, 0.4 + 0.4 * (1 - 0.531 * 30 / 30))])
def test_greatest_gm_id_is_picked_in_either_order(first, second, vt):
    found = devices_gmid.extract(*plateaus(first, second))
    assert found[2] == pytest.approx(30, rel=1e-3)
    assert found[0] == pytest.approx(vt, abs=1e-3)


@pytest.mark.parametrize("count, fails", [(devices_gmid.MIN_POINTS - 1, True), (devices_gmid.MIN_POINTS, False),
                                          (devices_gmid.MAX_POINTS, False), (devices_gmid.MAX_POINTS + 1, True)])
def test_sweep_point_count_limits(count, fails):
    stop = (count - 1) * 1e-3
    if fails:
        with pytest.raises(GmidError, match="outside"):
            devices_gmid.sweep_points(stop)
    else:
        assert devices_gmid.sweep_points(stop) == count


def test_sweep_that_is_not_whole_steps_fails():
    with pytest.raises(GmidError, match="whole number"):
        devices_gmid.sweep_points(0.5005)
    with pytest.raises(GmidError, match="not a sweep"):
        devices_gmid.sweep_points(0.5, 0)


def test_bad_sweep_arrays_fail():
    gate = grid(0, 1.0)
    current = acm_current(gate, 0.45, 1.3, 1e-7)
    with pytest.raises(GmidError, match="at least"):
        devices_gmid.extract(gate[:devices_gmid.MIN_POINTS - 1], current[:devices_gmid.MIN_POINTS - 1])
    for value in (np.nan, 0.0, -1e-12):
        broken = current.copy()
        broken[300] = value
        with pytest.raises(GmidError, match="non-finite or non-positive"):
            devices_gmid.extract(gate, broken)
    uneven = gate.copy()
    uneven[300] += 2e-4
    with pytest.raises(GmidError, match="even, rising"):
        devices_gmid.extract(uneven, current)
    with pytest.raises(GmidError, match="even, rising"):
        devices_gmid.extract(gate[::-1], current[::-1])
    with pytest.raises(GmidError, match="does not rise"):
        devices_gmid.extract(gate, current[::-1])


# REFUSED INPUTS

@pytest.mark.parametrize("polarity, width, length, message", [
    ("x", 0.42, 0.15, "neither n nor p"), ("N", 0.42, 0.15, "neither n nor p"),
    ("n", 0, 0.15, "W = 0"), ("p", 0.42, -0.15, "L = -0.15"), ("n", math.nan, 0.15, "W = nan"),
    ("n", 0.42, True, "L = True"), ("p", "0.42", 0.15, "W = '0.42'")])
def test_bad_device_is_refused(tmp_path, polarity, width, length, message):
    with pytest.raises(GmidError, match=message):
        devices_gmid.measure(polarity, width, length, TT, tmp_path)
    assert not any(tmp_path.iterdir())


def test_unknown_corner_or_kit_is_refused(tmp_path):
    assert issubclass(GmidError, ValueError)
    with pytest.raises(GmidError, match="no corner 'nokit'"):
        devices_gmid.measure("n", 0.42, 0.15, "nokit", tmp_path)
    with pytest.raises(GmidError, match="kit 'nokit'"):
        devices_gmid.measure("n", 0.42, 0.15, TT, tmp_path, limits=CASES / "nokit.limits.toml")
    with pytest.raises(GmidError, match="do not set gmin"):
        devices_gmid.measure("n", 0.42, 0.15, TT, tmp_path, options="reltol=1e-4")


def test_missing_kit_files_are_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(GmidError, match="is missing"):
        devices_gmid.measure("n", 0.42, 0.15, TT, tmp_path)


# MISSING OR GARBLED OUTPUT

@pytest.fixture
def fake(tmp_path):
    program = tmp_path / "fake_ngspice.sh"
    shutil.copy(CASES / "fake_ngspice.sh", program)
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return str(program)


@pytest.mark.parametrize("mode, table, message", [
    ("exit", None, "exited with 1"),
    ("silent", None, "missing \\['sweep'\\]"),
    ("chatter", None, "not understood: 'Warning: singular matrix"),
    ("lone_check", None, "not understood: 'Checking parameters"),
    ("no_table", None, "wrote no sweep.txt"),
    ("table", "garbled_table.txt", "not a row of numbers"),
    ("table", "nan_table.txt", "garbled row"),
    ("table", "other_vector_table.txt", "not the vectors"),
    ("table", "short_table.txt", "3 points, expected 101"),
    ("table", "wrong_sign_table.txt", "not a positive magnitude")])
def test_missing_or_garbled_output_fails(tmp_path, monkeypatch, fake, mode, table, message):
    monkeypatch.setenv("GMID_FAKE", mode)
    if table:
        monkeypatch.setenv("GMID_FAKE_TABLE", str(CASES / table))
    with pytest.raises(GmidError, match=message):
        devices_gmid.measure("n", 0.42, 0.15, TT, tmp_path / "runs", stop=0.1, program=fake)


def test_table_left_by_an_earlier_run_is_not_read(tmp_path, monkeypatch, fake):
    folder = tmp_path / "runs" / f"nfet_w0.42_l0.15_{TT}"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "short_table.txt", folder / "sweep.txt")
    monkeypatch.setenv("GMID_FAKE", "no_table")
    with pytest.raises(GmidError, match="wrote no sweep.txt"):
        devices_gmid.measure("n", 0.42, 0.15, TT, tmp_path / "runs", stop=0.1, program=fake)


def test_missing_simulator_fails(tmp_path):
    with pytest.raises(GmidError, match="not on PATH"):
        devices_gmid.measure("n", 0.42, 0.15, TT, tmp_path, program=str(tmp_path / "ngspice"))


def test_only_the_negative_eta0_warning_is_taken_out():
    text = ("ivdex done sweep\nngspice-45 done\n"
            "Checking parameters for BSIM 4.5 model xn0:nshort_model.48\nWarning: Eta0 = -0.0286127 is negative.\n")
    kept, bins = ngspice.model_warnings(text, devices_gmid.ACCEPTED)
    assert bins == ("xn0:nshort_model.48",)
    assert "Eta0" not in kept and "Checking" not in kept
    for other in ("Warning: Eta0 = 0.08 is negative.", "Warning: Toxe = 0 is not positive.", ""):
        kept, bins = ngspice.model_warnings(text.replace("Warning: Eta0 = -0.0286127 is negative.", other),
                                            devices_gmid.ACCEPTED)
        assert bins == () and "Checking parameters" in kept


# SKY130 DEVICES

@pytest.fixture(scope="module")
def survey(tmp_path_factory):
    return devices_gmid.survey([("n", 0.42, 0.15), ("p", 0.42, 0.15)], tmp_path_factory.mktemp("gmid"))


def test_nfet_slope_factor_matches_the_subthreshold_slope(tmp_path):
    # n from S = n phi_t ln(10) between V_GS = 0.15 V and 0.35 V of the same sweep, against
    # 1/(phi_t (gm/ID)max), which equation (38) scales by 1/(2 * 0.531). A factor of 2 anywhere fails.
    found = devices_gmid.measure("n", 0.555, 0.2, TT, tmp_path)
    corner = devices_gmid.find_corner(TT)
    gate, current = devices_gmid.simulate("n", 0.555, 0.2, corner, tmp_path / "again")[:2]
    low, high = (int(np.flatnonzero(np.isclose(gate, v))[0]) for v in (0.15, 0.35))
    slope = (gate[high] - gate[low]) / math.log10(current[high] / current[low])
    n_slope = slope / (PHI_T * math.log(10))
    assert n_slope == pytest.approx(found.n_weak_inversion, rel=0.03)
    assert 1.2 < n_slope < 1.7
    assert found.n == pytest.approx(found.n_weak_inversion / (2 * 0.531), rel=1e-12)


def test_real_sweep_that_stops_short_of_the_threshold_fails(tmp_path):
    full = devices_gmid.measure("n", 0.555, 0.2, TT, tmp_path / "full")
    past = math.ceil(full.vt * 1e3) * 1e-3 + 2e-3
    assert devices_gmid.measure("n", 0.555, 0.2, TT, tmp_path / "past", stop=round(past, 3)).vt == \
        pytest.approx(full.vt, abs=1e-6)
    with pytest.raises(GmidError, match="stops short of V_T"):
        devices_gmid.measure("n", 0.555, 0.2, TT, tmp_path / "short", stop=round(past - 2e-3, 3))


def test_survey_covers_both_corners_and_gives_the_strength_ratio(survey):
    results, ratios = survey
    assert [(r.polarity, r.corner) for r in results] == [("n", TT), ("p", TT), ("n", SS), ("p", SS)]
    for corner in (TT, SS):
        nfet, pfet = (r for r in results if r.corner == corner)
        assert ratios[(corner, 0.42, 0.15)] == pytest.approx(
            nfet.specific_current_per_square / pfet.specific_current_per_square)
    assert results[0].specific_current_per_square == pytest.approx(results[0].specific_current * 0.15 / 0.42)
    assert [bool(r.warnings) for r in results] == [False, False, True, False]
    assert "negative Eta0 in xn0:nshort_model" in devices_gmid.table(results, ratios)


def test_strength_ratio_takes_an_nfet_and_a_pfet_at_one_corner(survey):
    nfet, pfet, nfet_hot, _ = survey[0]
    with pytest.raises(GmidError, match="in that order"):
        devices_gmid.strength_ratio(pfet, nfet)
    with pytest.raises(GmidError, match="the nfet is at"):
        devices_gmid.strength_ratio(nfet_hot, pfet)


def test_gmin_does_not_move_the_parameters(survey, tmp_path):
    for result in survey[0]:
        low = devices_gmid.measure(result.polarity, result.width, result.length, result.corner, tmp_path,
                                   options="gmin=1e-18")
        for name in ("vt", "specific_current", "n"):
            assert getattr(low, name) == pytest.approx(getattr(result, name), rel=0.01), (result.corner, name)
