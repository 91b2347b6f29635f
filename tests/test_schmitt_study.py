import math
from types import SimpleNamespace

import pytest

from ivdex.liberty import corners
from ivdex.study import schmitt, schmitt_sizing, schmitt_study


def fake(specific_current, vt=0.6, slope=1.4):
    return SimpleNamespace(specific_current=specific_current, vt=vt, n_weak_inversion=slope)


def parameters(n2=1e-7):
    return {"n0": fake(2e-7), "n1": fake(1e-7), "n2": fake(n2), "p0": fake(1e-8, 0.5), "p1": fake(1e-8, 0.5),
            "p2": fake(5e-9, 0.5)}


def test_ratios_count_the_fingers():
    ratio1, ratio2 = schmitt_study.ratios(schmitt_sizing.DRAWN, parameters())
    assert ratio1 == pytest.approx(0.5)
    assert ratio2 == pytest.approx(2 * 1e-7 / 2e-7)
    assert schmitt_study.ratios(schmitt_sizing.DRAWN.halved(), parameters())[1] == pytest.approx(ratio2 / 2)


def test_circuit_puts_fingers_in_parallel():
    corner = next(c for c in corners.load() if c.process == "ss")
    solved = schmitt_study.circuit(schmitt_sizing.DRAWN, parameters(), corner)
    assert solved.n2.current == pytest.approx(2 * 2 * math.e * 1e-7)
    assert solved.n0.current == pytest.approx(2 * math.e * 2e-7)
    assert solved.p2.threshold == 0.5 and solved.n1.slope == 1.4
    assert solved.temperature == pytest.approx(373.15)


def test_garbled_parameter_fails():
    corner = corners.load()[0]
    with pytest.raises(schmitt.ParameterError):
        schmitt_study.circuit(schmitt_sizing.DRAWN, parameters(n2=float("nan")), corner)


def test_markdown_has_a_row_for_each_entry():
    text = schmitt_study.markdown(["a", "b"], [(1, 2), (3, 4)])
    assert text.splitlines() == ["| a | b |", "|---|---|", "| 1 | 2 |", "| 3 | 4 |"]
