from pathlib import Path

import pytest

from ivdex import columns, density, netlist
from ivdex.study import router_study

CASES = Path(__file__).resolve().parent / "cases" / "dual_edge"
BAD = CASES / "bad"
ORDERS = ("de_local", "de_local_b", "de_pulse", "de_pulse_b", "de_tgmux", "de_tgmux_b", "de_weak", "de_weak_b")


def rows_of(text, case):
    return [line for line in text.splitlines() if line.startswith(f"| {case} |")]


def test_pulse_b_counted_by_hand():
    counted = density.count(*router_study.load("de_pulse_b", CASES))

    # TERMINALS BY LINE
    # CLK 2 17 25, CKB 3 6 19 23, CK 8 19 23, B1 5 12, K1 9 14, BD 11 22, KD 15 20,
    # X 21 28 32, P 27 34, D 31 35, M 33 38 44, Y 30 36 40 45 48, XN 39 43, XP 39 43,
    # Q 49 alone; SN and SP are uncontacted
    #
    # NETS OVER EACH LINE
    # line  nets                     count
    #  1-2  -                        0
    #  3    CLK                      1
    #  4-6  CLK CKB, CLK CKB, CLK B1 2
    #  7-8  CLK CKB B1               3
    #  9    CLK CKB CK B1            4
    # 10-11 CLK CKB CK B1 K1         5
    # 12-13 CLK CKB CK K1 BD         5
    # 14-15 CLK CKB CK BD            4
    # 16    CLK CKB CK BD KD         5
    # 17    CKB CK BD KD             4
    # 18    CLK CKB CK BD KD         5
    # 19    CLK BD KD                3
    # 20-21 CLK CKB CK BD            4
    # 22    CLK CKB CK X             4
    # 23-24 CLK X                    2
    # 25-27 X                        1
    # 28    P                        1
    # 29-30 X P                      2
    # 31    X P Y                    3
    # 32-33 P Y D                    3
    # 34    Y D M                    3
    # 35    Y M                      2
    # 36    M                        1
    # 37    M Y                      2
    # 38    Y                        1
    # 39    M Y                      2
    # 40    M XN XP                  3
    # 41-42 M Y XN XP                4
    # 43    M Y                      2
    # 44    Y                        1
    # 45    -                        0
    # 46-47 Y                        1
    # 48-49 -                        0
    assert [c.density for c in counted] == [
        0, 0, 1, 2, 2, 2, 3, 3, 4, 5, 5, 5, 5, 4, 4, 5, 4, 5, 3, 4, 4, 4, 2, 2, 1,
        1, 1, 1, 2, 2, 3, 3, 3, 3, 2, 1, 2, 1, 2, 3, 4, 4, 2, 1, 0, 1, 1, 0, 0]
    assert density.long_nets(counted) == 5
    assert [c.line + 1 for c in counted if c.density == 5] == [10, 11, 12, 13, 16, 18]

    # CKB, B1, K1, BD, KD, X, P, M, Y and Q each sit in both bands of one line
    assert [c.line + 1 for c in counted if c.joined] == [3, 5, 9, 11, 15, 21, 27, 33, 45, 49]
    assert density.joins(counted) == 10

    # line 41 holds VPWR in the n band and VGND in the p band, and every other supply is on its own side
    assert [(c.line + 1, c.supplies) for c in counted if c.supplies] == [(41, ["n", "p"])]
    assert density.crossings(counted) == 2


def test_every_order_is_counted(capsys):
    assert router_study.main(["--cases-dir", str(CASES), "--orders", "--grid", "rows"]) == 0
    out = capsys.readouterr().out
    for case in ORDERS:
        row = rows_of(out, case)
        assert len(row) == 1
        cells = row[0].strip("|").split("|")
        assert len(cells) == 16
        assert cells[2].strip() == "-"                  # one row
        assert cells[5].strip() == "0"                  # no split column


@pytest.mark.parametrize("case, fault", [("de_nomodel", "drain, gate, source, body and model"),
                                         ("de_nodes", "drain, gate, source, body and model")])
def test_a_garbled_netlist_is_refused(case, fault, capsys):
    with pytest.raises(netlist.NetlistError, match=fault):
        router_study.load(case, BAD)
    assert router_study.main(["--cases-dir", str(BAD), "--orders", case]) == 1
    captured = capsys.readouterr()
    assert case in captured.err and fault in captured.err
    assert rows_of(captured.out, case) == []


def test_a_missing_order_fails(capsys):
    with pytest.raises(columns.OrderError, match="missing"):
        router_study.load("de_tgmux_z", CASES)
    assert router_study.main(["--cases-dir", str(CASES), "--orders", "de_tgmux_z"]) == 1
    assert "de_tgmux_z.cols is missing" in capsys.readouterr().err


def test_a_missing_cases_folder_fails(tmp_path, capsys):
    assert router_study.main(["--cases-dir", str(tmp_path / "none"), "--orders"]) == 1
    assert "no folder" in capsys.readouterr().err


def test_two_row_orders_are_counted_row_by_row(capsys):
    assert router_study.main(["--cases-dir", str(CASES), "--orders", "--grid", "rows", "iv_dedfxtp_1_2r_c"]) == 0
    rows = rows_of(capsys.readouterr().out, "iv_dedfxtp_1_2r_c")
    assert [row.split("|")[3].strip() for row in rows] == ["lower", "upper"]
    for row in rows:
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        assert cells[3] == "34"                                        # the cell's own netlist
        assert cells[14] == "D (diffusion, line 6), CKB (gate, line 12), CK (gate, line 14), Z (gate, line 26)"
        assert cells[15] == "3"
