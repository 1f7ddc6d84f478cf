import os
import pathlib
import subprocess

import pytest

from bench_scripts import build_path

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "block/timing_hand.tcl"
CASES = ROOT / "tests/cases/timing_hand"
FIXTURE = ROOT / "tests/fixtures/timing_hand/timing_paths.txt"
OUR_SS = ROOT / "lib/thorn_tick__ss_100C_1v60.lib"
OUR_TT = ROOT / "lib/thorn_tick__tt_025C_1v80.lib"

# the ss dco_div8 setup path of the fixture
CLOCK_TO_OUTPUT = 0.7550
SETUP = 0.3007
PERIOD = 4.0
LAUNCH_LATENCY = 0.7409
CAPTURE_LATENCY = 0.5081
UNCERTAINTY = 0.1
WIRE = 0.0002


def kit_tt():
    return pathlib.Path(os.environ["FLOW_HOME"]) / "platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def kit_ss():
    return pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"


def check(path, group="dco_div8", corner="ss", liberties=None):
    if liberties is None:
        liberties = [kit_ss(), OUR_SS]
    run = subprocess.run(["tclsh", str(SCRIPT), str(path), group, corner, *map(str, liberties)],
                         capture_output=True, text=True, cwd=ROOT)
    return run.returncode, run.stdout + run.stderr


def ss_setup_block(text):
    blocks = ["Startpoint:" + block for block in text.split("Startpoint:")[1:]]
    found = [block for block in blocks
             if "Path Group: dco_div8\n" in block and "Path Type: max\n" in block and "Corner: ss\n" in block]
    assert len(found) == 1
    return found[0]


def replace_once(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def edited(tmp_path, clock_to_output=CLOCK_TO_OUTPUT, setup=SETUP, period=PERIOD, edits=()):
    """The fixture with the ss setup path's figures changed and its slack kept consistent."""
    text = FIXTURE.read_text()
    block = ss_setup_block(text)
    new = block
    arrival = LAUNCH_LATENCY + clock_to_output
    required = period + CAPTURE_LATENCY - UNCERTAINTY - setup
    slack = required - arrival - WIRE
    new = replace_once(new, "    0.7550    1.4959 v _170_/Q", f"{clock_to_output:10.4f}{arrival:10.4f} v _170_/Q")
    new = replace_once(new, "    4.0000    4.0000   clock dco_div8", f"{period:10.4f}{period:10.4f}   clock dco_div8")
    new = replace_once(new, "   -0.3007    4.1073   library setup", f"{-setup:10.4f}{required:10.4f}   library setup")
    new = replace_once(new, "    2.6113   slack (MET)", f"{slack:10.4f}   slack (MET)")
    for old, replacement in edits:
        new = replace_once(new, old, replacement)
    path = tmp_path / "timing_paths.txt"
    path.write_text(text.replace(block, new))
    return path


def test_real_path_passes():
    status, out = check(FIXTURE)
    assert status == 0, out
    assert "CLK to Q (^ v)            0.7550    0.7552" in out
    assert "setup (v at ^)            0.3007    0.2991" in out
    assert "slack                     2.6113    2.6127" in out
    assert out.strip().endswith("timing_hand: pass")


def test_tt_path_passes():
    status, out = check(FIXTURE, corner="tt", liberties=[kit_tt(), OUR_TT])
    assert status == 0, out
    assert "CLK to Q (^ v)            0.3642    0.3644" in out


def test_consistent_edit_passes(tmp_path):
    status, out = check(edited(tmp_path))
    assert status == 0, out


@pytest.mark.parametrize("factor", [1.06, 0.94])
def test_clock_to_output_six_percent_off_fails(tmp_path, factor):
    status, out = check(edited(tmp_path, clock_to_output=round(CLOCK_TO_OUTPUT * factor, 4)))
    assert status == 1
    assert "FAIL CLK to Q (^ v)" in out
    assert "FAIL slack" not in out and "FAIL setup" not in out


@pytest.mark.parametrize("factor", [1.04, 0.96])
def test_clock_to_output_four_percent_off_passes(tmp_path, factor):
    status, out = check(edited(tmp_path, clock_to_output=round(CLOCK_TO_OUTPUT * factor, 4)))
    assert status == 0, out


@pytest.mark.parametrize("factor, passes", [(1.06, False), (0.94, False), (1.04, True), (0.96, True)])
def test_setup_limit(tmp_path, factor, passes):
    status, out = check(edited(tmp_path, setup=round(SETUP * factor, 4)))
    assert status == (0 if passes else 1), out
    assert ("FAIL setup" in out) != passes


# The report's CLK to Q is 4% under the Liberty's, so the recomputed slack is 27 ps less. A
# shorter period brings the slack down until those 27 ps are just over, or just under, 2% of it.
@pytest.mark.parametrize("period, passes", [(2.5999, False), (2.8799, True)])
def test_slack_limit(tmp_path, period, passes):
    path = edited(tmp_path, clock_to_output=0.7262, period=period)
    status, out = check(path)
    assert status == (0 if passes else 1), out
    assert ("FAIL slack" in out) != passes
    assert "FAIL CLK to Q" not in out


def test_swapped_edge_fails():
    status, out = check(CASES / "swapped_edge.txt")
    assert status == 1
    assert "FAIL CLK to Q (^ ^): recomputed 0.6624 ns, reported 0.7550 ns" in out
    assert "FAIL setup (^ at ^)" in out


def test_edge_turned_on_the_wire_fails(tmp_path):
    path = edited(tmp_path, edits=[("1.4961 v count_gate/GATE", "1.4961 ^ count_gate/GATE")])
    status, out = check(path)
    assert status == 1
    assert "turns the edge" in out


def test_setup_doubled_fails():
    status, out = check(CASES / "setup_doubled.txt")
    assert status == 1
    assert "FAIL setup (v at ^): recomputed 0.2991 ns, reported 0.6014 ns" in out


def test_terms_that_miss_the_slack_fail(tmp_path):
    path = edited(tmp_path, edits=[("2.6113   slack", "2.6153   slack")])
    status, out = check(path)
    assert status == 1
    assert "the report's own terms give a slack of 2.6113 ns, not 2.6153 ns" in out


def test_template_order_is_followed(tmp_path):
    path = tmp_path / "timing_paths.txt"
    path.write_text(FIXTURE.read_text().replace("sky130_fd_sc_hd__dlclkp_1", "dlclkp_transposed"))
    status, out = check(path, liberties=[kit_ss(), CASES / "transposed.lib"])
    assert status == 0, out
    assert "setup (v at ^)            0.3007    0.2991" in out


def test_swapped_indices_fail(tmp_path):
    path = tmp_path / "timing_paths.txt"
    path.write_text(FIXTURE.read_text().replace("sky130_fd_sc_hd__dlclkp_1", "dlclkp_misread"))
    status, out = check(path, liberties=[kit_ss(), CASES / "transposed.lib"])
    assert status == 1
    assert "FAIL setup (v at ^): recomputed 0.2754 ns" in out


def test_unknown_template_variable_fails(tmp_path):
    path = tmp_path / "timing_paths.txt"
    path.write_text(FIXTURE.read_text().replace("sky130_fd_sc_hd__dlclkp_1", "dlclkp_load"))
    status, out = check(path, liberties=[kit_ss(), CASES / "transposed.lib"])
    assert status == 1
    assert "template vio_load of fall_constraint has variables" in out


def test_wrong_corner_only_fails():
    status, out = check(CASES / "wrong_corner.txt")
    assert status == 1
    assert "no setup path of dco_div8 at ss" in out


def test_two_setup_paths_fail(tmp_path):
    text = FIXTURE.read_text()
    path = tmp_path / "timing_paths.txt"
    path.write_text(text + "\n" + ss_setup_block(text))
    status, out = check(path)
    assert status == 1
    assert "2 setup paths of dco_div8 at ss, not one" in out


def test_path_through_a_cell_fails():
    status, out = check(FIXTURE, group="ref_clk", corner="tt", liberties=[kit_tt(), OUR_TT])
    assert status == 1
    assert "driving the endpoint tdc_code[0] directly" in out


def test_missing_file_fails(tmp_path):
    status, out = check(tmp_path / "none.txt")
    assert status == 1
    assert "no path report" in out


def test_garbled_line_fails():
    status, out = check(CASES / "garbled.txt")
    assert status == 1
    assert "garbled.txt:72: unparsed line" in out


def test_missing_slew_fails(tmp_path):
    path = edited(tmp_path, edits=[("0.0539    0.0000    0.7409 ^ _170_/CLK", "          0.0000    0.7409 ^ _170_/CLK")])
    status, out = check(path)
    assert status == 1
    assert "_170_/CLK (sky130_fd_sc_hd__dfrtp_1) has no slew" in out


def test_missing_setup_row_fails(tmp_path):
    text = FIXTURE.read_text()
    block = ss_setup_block(text)
    row = "                      -0.3007    4.1073   library setup time\n"
    path = tmp_path / "timing_paths.txt"
    path.write_text(text.replace(block, replace_once(block, row, "")))
    status, out = check(path)
    assert status == 1
    assert "expected the library setup time" in out


def test_load_outside_the_table_fails(tmp_path):
    path = edited(tmp_path, edits=[("   0.0056    0.1000", "   0.5000    0.1000")])
    status, out = check(path)
    assert status == 1
    assert "cell_fall (del_1_7_7)" in out and "0.5000 lies outside the table index" in out


def test_unknown_cell_fails(tmp_path):
    path = tmp_path / "timing_paths.txt"
    path.write_text(FIXTURE.read_text().replace("sky130_fd_sc_hd__dfrtp_1", "nocell_1"))
    status, out = check(path)
    assert status == 1
    assert "no cell nocell_1 in" in out


def test_capture_cell_without_setup_table_fails(tmp_path):
    path = tmp_path / "timing_paths.txt"
    path.write_text(FIXTURE.read_text().replace("sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__dlxtp_1"))
    status, out = check(path)
    assert status == 1
    assert "has 0 setup_rising arcs from CLK to GATE" in out


def test_cell_in_two_liberty_files_fails():
    status, out = check(FIXTURE, liberties=[kit_ss(), OUR_SS, kit_ss()])
    assert status == 1
    assert "cell sky130_fd_sc_hd__dfrtp_1 is in" in out


def test_missing_liberty_fails(tmp_path):
    status, out = check(FIXTURE, liberties=[tmp_path / "none.lib", OUR_SS])
    assert status == 1
    assert "cannot read the Liberty" in out


@pytest.mark.built
def test_routed_block():
    paths = build_path("block/custom/reports/sky130hd/clkmon/custom/timing_paths.txt", "block")
    status, out = check(paths)
    assert status == 0, out
