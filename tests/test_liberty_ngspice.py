import pytest

from ivdex.liberty import ngspice
from ivdex.liberty.ngspice import SimulationError
from decks import CASES

NORMAL = """
Note: No compatibility mode selected!

Circuit: * iv_inv_1 at tt_025c_1v80

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
 Reference value :  0.00000e+00
No. of Data Rows : 148
ivdex done p0
No. of Data Rows : 1
ivdex done p1
ngspice-45 done
"""


def test_ordinary_output_passes():
    ngspice.check_output(NORMAL, ["p0", "p1"])


@pytest.mark.parametrize("line", ["Warning: singular matrix:  check node y",
                                  "Error: no such vector v(q)",
                                  "ivdex done",
                                  "ivdex done p1 extra",
                                  "ivdex p2",
                                  "Doing analysis at TEMP = hot"])
def test_unknown_or_garbled_line_fails(line):
    with pytest.raises(SimulationError, match="not understood"):
        ngspice.check_output(NORMAL.replace("ngspice-45 done", line), ["p0", "p1"])


def test_missing_repeated_or_reordered_points_fail():
    with pytest.raises(SimulationError, match="missing"):
        ngspice.check_output(NORMAL, ["p0", "p1", "p2"])
    with pytest.raises(SimulationError, match="expected"):
        ngspice.check_output(NORMAL + "ivdex done p1\n", ["p0", "p1"])
    with pytest.raises(SimulationError, match="expected"):
        ngspice.check_output(NORMAL, ["p1", "p0"])


@pytest.mark.parametrize("case, message", [("garbled_table.txt", "not a row of numbers"),
                                           ("short_row_table.txt", "garbled row"),
                                           ("nan_table.txt", "garbled row")])
def test_garbled_table_fails(case, message):
    with pytest.raises(SimulationError, match=message):
        ngspice.read_table(CASES / case, ["v(a)", "v(y)"])


def test_table_with_other_columns_or_none_fails(tmp_path):
    with pytest.raises(SimulationError, match="not the vectors"):
        ngspice.read_table(CASES / "garbled_table.txt", ["v(a)", "v(q)"])
    with pytest.raises(SimulationError, match="wrote no"):
        ngspice.read_table(tmp_path / "p0.txt", ["v(a)"])
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(SimulationError, match="empty"):
        ngspice.read_table(tmp_path / "empty.txt", ["v(a)"])


def test_run_that_stops_before_its_last_point_fails(tmp_path):
    with pytest.raises(SimulationError, match=r"finished points \['p0'\], expected \['p0', 'p1'\]; missing \['p1'\]"):
        ngspice.run("* deck\n", tmp_path, ["p0", "p1"], program=str(CASES / "early_ngspice"))


def test_stray_line_from_the_simulator_fails(tmp_path):
    with pytest.raises(SimulationError, match="Warning: a line of no known kind"):
        ngspice.run("* deck\n", tmp_path, ["p0"], program=str(CASES / "stray_line_ngspice"))


def test_error_exit_fails(tmp_path):
    with pytest.raises(SimulationError, match="exited with 1: Error: cannot open the deck"):
        ngspice.run("* deck\n", tmp_path, ["p0"], program=str(CASES / "failing_ngspice"))


def test_missing_simulator_fails(tmp_path):
    with pytest.raises(SimulationError, match="not on PATH"):
        ngspice.run("* deck\n", tmp_path, ["p0"], program="ngspice_nokit")


def test_point_names_must_be_plain():
    with pytest.raises(SimulationError, match="plain word"):
        ngspice.deck("* t", [], "x.spice", [], [ngspice.Point("p 0", ["op"], ["v(a)"])])


def test_model_warnings_are_taken_out_only_for_named_parameters():
    text = ("Checking parameters for BSIM 4.5 model xdut.xn0:nshort_model.38\n"
            "Warning: Pdibl2 = -0.000292947 is negative.\nivdex done p0")
    kept, bins = ngspice.model_warnings(text, ("Eta0", "Pdibl2"))
    assert kept == "ivdex done p0" and bins == ("xdut.xn0:nshort_model.38",)
    kept, bins = ngspice.model_warnings(text, ("Eta0",))
    assert kept == text and bins == ()
    both = text.replace("ivdex done p0", "Warning: Toxe = -1 is negative.\nivdex done p0")
    kept, _ = ngspice.model_warnings(both, ("Pdibl2",))
    assert kept == "Warning: Toxe = -1 is negative.\nivdex done p0"
    with pytest.raises(ngspice.SimulationError, match="not understood"):
        ngspice.check_output(kept, ["p0"])
