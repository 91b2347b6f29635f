import re
import subprocess
from pathlib import Path

import pytest

import decks

CASES = Path(__file__).resolve().parent / "cases" / "review2"


def mapped_cells(liberty, tmp_path, program="yosys"):
    script = (f"read_verilog {CASES / 'posedge_register.v'}; synth -top posedge_register; "
              f"dfflibmap -liberty {liberty}; stat")
    run = subprocess.run([program, "-p", script], capture_output=True, text=True, cwd=tmp_path,
                         env={"TMPDIR": "/tmp", "PATH": subprocess.os.environ["PATH"]}, stdin=subprocess.DEVNULL)
    log = run.stdout + run.stderr
    if run.returncode == 0 and "End of script." not in log:
        raise AssertionError(f"yosys exited cleanly before the end of its script: {log[-500:]}")
    return run.returncode, log


def test_posedge_register_lands_on_a_dual_edge_cell_without_dont_use(tmp_path):
    code, log = mapped_cells(CASES / "dual_edge.lib", tmp_path)
    assert code == 0, log
    assert re.search(r"cell dual_edge_ff .* is a direct match for cell type \$_DFF_P_", log)


def test_dont_use_keeps_the_dual_edge_cell_out(tmp_path):
    text = (CASES / "dual_edge.lib").read_text().replace("    area : 20;", "    area : 20;\n    dont_use : true;")
    assert "dont_use" in text
    liberty = tmp_path / "dual_edge_dont_use.lib"
    liberty.write_text(text)
    code, log = mapped_cells(liberty, tmp_path)
    assert "is a direct match" not in log
    assert code != 0 and "cannot be legalized" in log


def test_yosys_run_that_stops_before_the_end_of_its_script_fails(tmp_path):
    with pytest.raises(AssertionError, match="before the end of its script"):
        mapped_cells(CASES / "dual_edge.lib", tmp_path, program=str(CASES / "early_yosys"))


def test_ideal_clock_source_hides_the_pin_energy(tmp_path):
    log = decks.run_plain(CASES / "clock_charge.sp", tmp_path)
    energy = {name: decks.figure(log, name) for name in ("source_vi", "driver_energy")}
    cv2 = 4.8e-15 * 1.8 ** 2
    assert energy["driver_energy"] == pytest.approx(2 * cv2, rel=0.02)
    assert abs(energy["source_vi"]) < 0.01 * cv2


def test_missing_figure_fails():
    with pytest.raises(AssertionError, match="printed no driver_energy"):
        decks.figure("source_vi = 1e-17\n", "driver_energy")


SAG = re.compile(r"^(tt|ss) ln=(\S+) lp=(\S+) vdd=(\S+) low_share=(\S+) high_share=(\S+)$", re.MULTILINE)


def sag_lengths(deck, folder):
    log = decks.run_plain(deck, folder)
    found = {(float(ln), float(lp), float(vdd)): (float(low), float(high))
             for _, ln, lp, vdd, low, high in SAG.findall(log)}
    if len(found) != 9:
        raise AssertionError(f"the deck printed {len(found)} of its 9 length and supply points")
    return found


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sagged_inverter_lengths_of_row_c1(corner, tmp_path):
    """With both lengths at 0.15 um the input-high output flips at 0.15 V; a 0.30 um pfet alone
    and the drawn 0.20/0.22 um pair both stay within 10% of the rails at 0.15, 0.2 and 0.3 V."""
    found = sag_lengths(CASES / f"inv_sag_lengths_{corner}.sp", tmp_path)
    assert found[(0.15, 0.15, 0.15)][0] > 0.9
    for lengths in ((0.15, 0.30), (0.20, 0.22)):
        for vdd in (0.15, 0.2, 0.3):
            low, high = found[(*lengths, vdd)]
            assert low < 0.1 and high > 0.9, (lengths, vdd, low, high)


def test_sag_lengths_with_a_point_missing_fail(tmp_path):
    deck = (CASES / "inv_sag_lengths_tt.sp").read_text().replace("foreach v 0.15 0.2 0.3", "foreach v 0.15 0.2")
    (tmp_path / "short.sp").write_text(deck)
    with pytest.raises(AssertionError, match="printed 6 of its 9"):
        sag_lengths(tmp_path / "short.sp", tmp_path)
