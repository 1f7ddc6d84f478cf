import json
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "block/check_timing.tcl"
GOOD = ROOT / "tests/cases/timing/good.txt"
CORNERS = "tt ss"
CLOCKS = "ref_clk dco_div8"
ROUTED = ROOT / "build/block/custom/reports/sky130hd/clkmon/custom/timing.txt"


def check(path, corners=CORNERS, clocks=CLOCKS):
    run = subprocess.run(["tclsh", str(SCRIPT), str(path), corners, clocks],
                         capture_output=True, text=True, cwd=ROOT)
    return run.returncode, run.stdout + run.stderr


def edited(tmp_path, *edits):
    text = GOOD.read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "timing.txt"
    path.write_text(text)
    return path


def test_good():
    status, out = check(GOOD)
    assert status == 0, out
    assert out.strip().endswith("timing: pass")


def test_zero_slack_passes():
    status, out = check(GOOD)
    assert status == 0 and "0.000" in out


def test_just_negative_setup_fails(tmp_path):
    status, out = check(edited(tmp_path, ("ss dco_div8 setup 2.611", "ss dco_div8 setup -0.001")))
    assert status == 1
    assert "FAIL ss dco_div8 setup: slack -0.001 ns at count_gate/GATE" in out


def test_just_negative_hold_fails(tmp_path):
    status, out = check(edited(tmp_path, ("tt ref_clk hold 0.253", "tt ref_clk hold -0.001")))
    assert status == 1
    assert "FAIL tt ref_clk hold: slack -0.001" in out


def test_negative_removal_fails(tmp_path):
    status, out = check(edited(tmp_path, ("tt asynchronous removal 0.000", "tt asynchronous removal -0.010")))
    assert status == 1
    assert "FAIL tt asynchronous removal" in out


@pytest.mark.parametrize("first, second", [("-0.200", "-0.100"), ("-0.100", "-0.200")])
def test_two_negatives_both_named(tmp_path, first, second):
    path = edited(tmp_path, ("tt ref_clk setup 6.522", f"tt ref_clk setup {first}"),
                  ("ss ref_clk setup 5.424", f"ss ref_clk setup {second}"))
    status, out = check(path)
    assert status == 1
    assert f"FAIL tt ref_clk setup: slack {first}" in out
    assert f"FAIL ss ref_clk setup: slack {second}" in out


def test_missing_clock_fails(tmp_path):
    path = edited(tmp_path, ("ss dco_div8 hold 0.654 window_sync/D\n", ""))
    status, out = check(path)
    assert status == 1
    assert "FAIL ss dco_div8 hold: missing" in out


def test_clock_without_path_fails(tmp_path):
    path = edited(tmp_path, ("tt dco_div8 setup 3.269 count_gate/GATE", "tt dco_div8 setup none"))
    status, out = check(path)
    assert status == 1
    assert "FAIL tt dco_div8 setup: no path" in out


def test_missing_corner_fails():
    status, out = check(GOOD, corners="tt ss ff")
    assert status == 1
    assert "FAIL ff ref_clk setup: missing" in out


def test_unknown_corner_fails():
    status, out = check(GOOD, corners="tt")
    assert status == 1
    assert "ss: not a corner of the block" in out


def test_garbled_line_fails(tmp_path):
    status, out = check(edited(tmp_path, ("tt dco_div8 setup 3.269", "tt dco_div8 setup 3.2x9")))
    assert status == 1
    assert "unparsed line" in out


def test_unknown_check_fails(tmp_path):
    status, out = check(edited(tmp_path, ("tt dco_div8 setup 3.269", "tt dco_div8 skew 3.269")))
    assert status == 1
    assert "unparsed line" in out


def test_line_given_twice_fails(tmp_path):
    path = edited(tmp_path, ("tt dco_div8 setup 3.269 count_gate/GATE\n",
                             "tt dco_div8 setup 3.269 count_gate/GATE\ntt dco_div8 setup 3.300 count_gate/GATE\n"))
    status, out = check(path)
    assert status == 1
    assert "given twice" in out


def test_missing_file_fails(tmp_path):
    status, out = check(tmp_path / "none.txt")
    assert status == 1
    assert "no timing file" in out


def test_empty_file_fails(tmp_path):
    path = tmp_path / "timing.txt"
    path.write_text("# header only\n")
    status, out = check(path)
    assert status == 1
    assert "no slack" in out


@pytest.mark.built
def test_routed_block():
    assert ROUTED.exists(), "run make block first"
    status, out = check(ROUTED)
    assert status == 0, out


# The routed block keeps every output under its Liberty max_capacitance at both corners, as the
# flow's own finish report counts it. tdc_dff_1's limit holds its least pulse width, and the DCO/2
# net is dont_touch, so no buffer would take the load off it.
REPORT = ROOT / "build/block/custom/logs/sky130hd/clkmon/custom/6_report.json"


def max_capacitance_violations(path):
    return json.loads(path.read_text())["finish__timing__drv__max_cap"]


@pytest.mark.built
def test_routed_block_within_max_capacitance():
    assert REPORT.exists(), "run make block first"
    assert max_capacitance_violations(REPORT) == 0


@pytest.mark.parametrize("text, count", [
    ('{"finish__timing__drv__max_cap": 0}', 0),
    ('{"finish__timing__drv__max_cap": 1}', 1),
])
def test_violations_read(tmp_path, text, count):
    path = tmp_path / "6_report.json"
    path.write_text(text)
    assert max_capacitance_violations(path) == count


@pytest.mark.parametrize("text, error", [
    ('{"finish__timing__drv__max_slew": 0}', KeyError),
    ('{"finish__timing__drv__max_cap": ', ValueError),
])
def test_violations_refused(tmp_path, text, error):
    path = tmp_path / "6_report.json"
    path.write_text(text)
    with pytest.raises(error):
        max_capacitance_violations(path)


def test_violations_without_report(tmp_path):
    with pytest.raises(FileNotFoundError):
        max_capacitance_violations(tmp_path / "6_report.json")
