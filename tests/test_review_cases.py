import re
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases" / "review2"


def mapped_cells(liberty, tmp_path):
    script = (f"read_verilog {CASES / 'posedge_register.v'}; synth -top posedge_register; "
              f"dfflibmap -liberty {liberty}; stat")
    run = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, cwd=tmp_path,
                         env={"TMPDIR": "/tmp", "PATH": subprocess.os.environ["PATH"]}, timeout=120)
    return run.returncode, run.stdout + run.stderr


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


def figures(log, names):
    found = {}
    for name in names:
        match = re.search(rf"^{name} = ([-+0-9.eE]+)$", log, re.MULTILINE)
        if not match:
            raise AssertionError(f"ngspice printed no {name}")
        found[name] = float(match.group(1))
    return found


def test_ideal_clock_source_hides_the_pin_energy():
    run = subprocess.run(["ngspice", "-b", str(CASES / "clock_charge.sp")], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    energy = figures(run.stdout, ("source_vi", "driver_energy"))
    cv2 = 4.8e-15 * 1.8 ** 2
    assert energy["driver_energy"] == pytest.approx(2 * cv2, rel=0.02)
    assert abs(energy["source_vi"]) < 0.01 * cv2


def test_missing_figure_fails():
    with pytest.raises(AssertionError, match="printed no driver_energy"):
        figures("source_vi = 1e-17\n", ("source_vi", "driver_energy"))
