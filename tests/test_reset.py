import shutil
import subprocess

import pytest

from benches.reset import RTL, BenchError, mismatches, netlist_cells, parse_log, simulate

LOG = """unknown at 1 ps: data x pol 0 rst_n 0
settled 475 0 0
settled 975 1 x
samples = 8808
unknown_outputs = 2
reset_errors = 0
cycles = 420
"""


def patched_rtl(folder, patch):
    (folder / "rtl").mkdir()
    shutil.copy(RTL, folder / "rtl")
    done = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(patch)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "rtl" / RTL.name


def test_rtl_is_known_through_reset(tmp_path):
    run = simulate(tmp_path, "rtl", [RTL])
    assert run.summary["unknown_outputs"] == 0
    assert run.summary["reset_errors"] == 0
    assert run.summary["cycles"] > 300
    assert run.cells == 0


@pytest.mark.parametrize("patch", ["reset_follow_unreset.patch", "reset_pol_unreset.patch"])
def test_latch_without_reset_is_caught(tmp_path, cases, patch):
    run = simulate(tmp_path, "patched", [patched_rtl(tmp_path, cases / patch)])
    assert run.summary["unknown_outputs"] > 0


def test_follow_without_reset_stays_high_under_reset(tmp_path, cases):
    run = simulate(tmp_path, "patched", [patched_rtl(tmp_path, cases / "reset_follow_unreset.patch")])
    assert run.summary["reset_errors"] > 0


def test_broken_source_fails(tmp_path):
    broken = tmp_path / "mintx_mod.sv"
    broken.write_text(RTL.read_text().replace("endmodule", ""))
    with pytest.raises(BenchError, match="iverilog failed"):
        simulate(tmp_path, "broken", [broken])


def test_known_log():
    summary, settled = parse_log(LOG)
    assert summary == {"samples": 8808, "unknown_outputs": 2, "reset_errors": 0, "cycles": 420}
    assert settled == {475: ("0", "0"), 975: ("1", "x")}


@pytest.mark.parametrize("name, message", [("reset_log_missing.txt", "printed no unknown_outputs"),
                                           ("reset_log_garbled.txt", "not a count"),
                                           ("reset_log_bad_sample.txt", "garbled sample"),
                                           ("reset_log_twice.txt", "printed twice"),
                                           ("reset_log_no_samples.txt", "no settled samples"),
                                           ("empty.txt", "printed no")])
def test_bad_log_fails(cases, name, message):
    with pytest.raises(BenchError, match=message):
        parse_log((cases / name).read_text())


def test_mismatches_count_known_samples_only():
    rtl = {475: ("0", "0"), 975: ("1", "0"), 1475: ("0", "1"), 1975: ("1", "1")}
    netlist = {475: ("0", "0"), 975: ("0", "0"), 1475: ("x", "0"), 1975: ("1", "0")}
    assert mismatches(rtl, netlist) == 2


def test_mismatches_at_different_times_fail():
    with pytest.raises(BenchError, match="different times"):
        mismatches({475: ("0", "0")}, {525: ("0", "0")})


def test_netlist_cells_counted(tmp_path):
    netlist = tmp_path / "gates.v"
    netlist.write_text("""module mintx_mod(clk, data);
  input clk;
  output data;
  sg13g2_inv_1 _1_ (
    .A(clk),
    .Y(data)
  );
  sg13g2_inv_1 _2_ (.A(clk), .Y(data));
  \\$_DLATCH_N_ _3_ (.D(clk), .E(clk), .Q(data));
  assign data = clk;
endmodule
""")
    assert netlist_cells(netlist) == {"sg13g2_inv_1": 2, "\\$_DLATCH_N_": 1}
