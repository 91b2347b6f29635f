from pathlib import Path

import pytest

from ivdex import router
from ivdex.study import router_study

UNIT = Path(__file__).resolve().parent / "cases" / "router" / "unit"


@pytest.fixture
def fake_widths(monkeypatch):
    """Replace routing by an attempt that never converges and fails at the widths named."""
    tried, failing = [], set()

    def attempt(case, subckt, lines, extra, off_grid, passes):
        tried.append(extra)
        if extra in failing:
            raise router.RoutingError(f"{case}: the drawn wiring breaks a rule")
        return router_study.Attempt(case, "rows", 6 + extra, False, passes, 0.5, 1.5, [], 3, clashing=["B"])

    monkeypatch.setattr(router_study, "CASES", UNIT)
    monkeypatch.setattr(router_study, "attempt", attempt)
    return tried, failing


def rows_of(text, case):
    return [line for line in text.splitlines() if line.startswith(f"| {case} |")]


def test_a_failing_width_is_kept_and_the_study_fails(fake_widths, tmp_path, capsys):
    tried, failing = fake_widths
    failing.add(1)
    assert router_study.main(["chain3", "--grid", "rows", "--widen", "2", "--out", str(tmp_path)]) == 1
    assert tried == [0, 1, 2]
    table = rows_of(capsys.readouterr().out, "chain3")
    assert [row.split(" | ")[2] for row in table[:3]] == ["6", "7", "8"]
    assert "breaks a rule" in table[1] and "breaks a rule" not in table[0] + table[2]
    assert "none, 6 to 8 sites" in table[3]


def test_no_convergence_within_the_widths_is_a_result(fake_widths, tmp_path, capsys):
    tried, _ = fake_widths
    assert router_study.main(["chain3", "--grid", "rows", "--widen", "1", "--out", str(tmp_path)]) == 0
    assert tried == [0, 1]
    summary = rows_of(capsys.readouterr().out, "chain3")[-1]
    assert summary.split(" | ")[2:8] == ["1", "6", "none, 6 to 7 sites", "-", "1.0", "3.0"]


def test_a_fixed_width_that_does_not_converge_fails(fake_widths, tmp_path, capsys):
    tried, _ = fake_widths
    assert router_study.main(["chain3", "--grid", "rows", "--sites", "8", "--out", str(tmp_path)]) == 1
    assert tried == [2]
    assert "no wiring found at 8 sites" in capsys.readouterr().err


def test_a_fixed_width_below_the_least_fails(fake_widths, tmp_path, capsys):
    tried, _ = fake_widths
    assert router_study.main(["chain3", "--grid", "rows", "--sites", "5", "--out", str(tmp_path)]) == 1
    assert tried == []
    assert "need 6 sites, not 5" in capsys.readouterr().err


def test_layout_folder_is_the_order_suffix(tmp_path, monkeypatch):
    for name in ("rt_x", "rt_xck"):
        (tmp_path / f"{name}.cdl").write_text("")
    monkeypatch.setattr(router_study, "CASES", tmp_path)
    assert [router_study.variant(case) for case in ("rt_x", "rt_x_b", "rt_x_c", "rt_xck", "rt_xck_b")] == \
        ["a", "b", "c", "a", "b"]


def test_converged_case_writes_its_layout(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(router_study, "CASES", UNIT)
    assert router_study.main(["chain3", "--grid", "rows", "--sites", "6", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "rows" / "a" / "chain3.gds").stat().st_size > 0
    assert (tmp_path / "rows" / "a" / "chain3.lef").read_text().count("MACRO chain3") == 1
    summary = rows_of(capsys.readouterr().out, "chain3")[-1]
    assert summary.split(" | ")[4] == "6 sites"


def test_cases_from_another_folder(tmp_path, capsys):
    assert router_study.main(["chain3", "--cases-dir", str(UNIT), "--grid", "rows", "--sites", "6",
                              "--out", str(tmp_path)]) == 0
    assert (tmp_path / "rows" / "a" / "chain3.gds").stat().st_size > 0
    assert rows_of(capsys.readouterr().out, "chain3")[-1].split(" | ")[4] == "6 sites"


def test_an_order_missing_from_the_folder_fails(tmp_path, capsys):
    assert router_study.main(["rt_latch", "--cases-dir", str(UNIT), "--grid", "rows", "--out", str(tmp_path)]) == 1
    assert "no netlist" in capsys.readouterr().err
