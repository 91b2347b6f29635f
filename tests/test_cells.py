import filecmp
from pathlib import Path

import pytest

from ivdex import __main__ as cli
from ivdex import cells, lef, router, template

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("name", cells.CELLS)
def test_rebuilt_gds_is_identical(name, tmp_path):
    cells.build(name).write_gds(tmp_path / "first.gds")
    cells.build(name).write_gds(tmp_path / "second.gds")
    assert filecmp.cmp(tmp_path / "first.gds", tmp_path / "second.gds", shallow=False)


def test_inverter_is_at_most_three_sites():
    cell = cells.build("iv_inv_1")
    assert cell.width <= 3 * template.SITE_WIDTH
    assert cell.height == template.ROW_HEIGHT


def test_inverter_pins_have_access():
    router.check_access(cells.build("iv_inv_1"), ["A", "Y"])


@pytest.mark.parametrize("name", cells.CELLS)
def test_committed_lef_is_current(name):
    cell = cells.build(name)
    assert (ROOT / "lef" / f"{name}.lef").read_text() == lef.macro(cell, welltap=name in cli.WELLTAPS)


def test_committed_site_and_tracks_are_current():
    assert (ROOT / "lef" / "unitiv.lef").read_text() == lef.site()
    assert (ROOT / "lef" / "ivdex.tracks").read_text() == lef.tracks()


def test_unknown_cell_fails_with_a_message(capsys, tmp_path):
    assert cli.main(["gds", "iv_nokit_1", "--out", str(tmp_path)]) == 1
    assert "no generator for cell" in capsys.readouterr().err


def test_cli_builds_named_cells(tmp_path):
    assert cli.main(["gds", "--out", str(tmp_path), "iv_inv_1"]) == 0
    assert cli.main(["gds", "iv_tap_1", "--out", str(tmp_path)]) == 0
    assert sorted(p.name for p in tmp_path.iterdir()) == ["iv_inv_1.gds", "iv_tap_1.gds"]
