import pytest

from benches.flow import BenchError, check_synthesis, logic_cells, parse_sta

SYNTHESIS = r"""
module mintx_mod(clk, rst_n, din, mode1, mode0, data, pol);
  sg13g2_dfrbpq_1 \toggle$_DFF_PN0_  (
    .CLK(clk),
    .D(_03_),
    .Q(toggle),
    .RESET_B(rst_n)
  );
  sg13g2_dllrq_1 \follow$_DLATCH_NN0_  (
    .D(toggle),
    .GATE_N(clk),
    .Q(follow),
    .RESET_B(rst_n)
  );
  sg13g2_dllrq_1 \pol_held$_DLATCH_NN0_  (
    .D(pol_next),
    .GATE_N(clk),
    .Q(pol),
    .RESET_B(rst_n)
  );
  sg13g2_xor2_1 _18_ (
    .A(toggle),
    .B(follow),
    .X(data)
  );
endmodule
"""

LEF = """MACRO sg13g2_buf_1
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
END sg13g2_buf_1
MACRO sg13g2_fill_2
  CLASS CORE SPACER ;
  SIZE 0.96 BY 3.78 ;
END sg13g2_fill_2
"""

STA_LOG = """OpenROAD 26Q2
figure setup_slack -0.0650
figure hold_slack 0.0804
figure pol_arrival 1.2550
figure data_rise_min 0.8335
figure data_rise_max 1.0185
figure data_fall_max 0.8934
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_clean_synthesis_passes(tmp_path):
    check_synthesis(write(tmp_path, "1_2_yosys.v", SYNTHESIS))


@pytest.mark.parametrize("old, new", [
    ("sg13g2_dllrq_1 \\follow", "sg13g2_dlhq_1 \\follow"),
    (".D(toggle),\n    .GATE_N(clk)", ".D(toggle),\n    .GATE_N(clk_n)"),
    (".Q(pol),\n    .RESET_B(rst_n)", ".Q(pol),\n    .RESET_B(1'b1)"),
    (".A(toggle)", ".A(clk)"),
])
def test_synthesis_faults_fail(tmp_path, old, new):
    assert old in SYNTHESIS
    with pytest.raises(BenchError):
        check_synthesis(write(tmp_path, "1_2_yosys.v", SYNTHESIS.replace(old, new, 1)))


def test_clock_gate_fails(tmp_path):
    gated = SYNTHESIS.replace("endmodule", "  sg13g2_lgcp_1 _20_ (\n    .CLK(clk),\n    .GATE(fire),\n    .GCLK(gclk)\n  );\nendmodule")
    with pytest.raises(BenchError):
        check_synthesis(write(tmp_path, "1_2_yosys.v", gated))


def test_fill_is_not_counted(tmp_path):
    netlist = "sg13g2_buf_1 output5 (.A(net5),\n    .X(data));\n sg13g2_fill_2 FILLER_0 ();\n"
    count, area = logic_cells(write(tmp_path, "6_final.v", netlist), write(tmp_path, "cells.lef", LEF))
    assert count == 1
    assert area == pytest.approx(1.92 * 3.78)


def test_unknown_cell_fails(tmp_path):
    netlist = "sg13g2_buf_9 output5 (.A(net5), .X(data));\n"
    with pytest.raises(BenchError):
        logic_cells(write(tmp_path, "6_final.v", netlist), write(tmp_path, "cells.lef", LEF))


def test_sta_figures_parse():
    figures = parse_sta(STA_LOG, "slow")
    assert figures["setup_slack"] == pytest.approx(-0.065)
    assert figures["data_fall_max"] == pytest.approx(0.8934)


@pytest.mark.parametrize("log", [
    STA_LOG.replace("figure hold_slack 0.0804\n", ""),
    STA_LOG.replace("figure hold_slack 0.0804", "figure hold_slack"),
    STA_LOG.replace("0.0804", "1e+30"),
    STA_LOG + "figure extra 1.0\n",
])
def test_bad_sta_log_fails(log):
    with pytest.raises(BenchError):
        parse_sta(log, "slow")
