import pathlib
import subprocess

import pytest

from block_cases import joined

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/connectivity"
SCRIPT = ROOT / "block/check_connectivity.tcl"
GOOD = ["custom.v", "kit.v", "custom_flat_slash.v", "kit_flat_dot.v"]


def case_text(case):
    """A case's text. custom.v and kit.v join the cut-down glue of glue.v to block/clkmon_core.v,
    mapped by the cell map for the kit build."""
    if case not in ("custom.v", "kit.v"):
        return (CASES / case).read_text()
    return joined(str(CASES / "glue.v"), case[:-2])


def check(path):
    run = subprocess.run(["tclsh", str(SCRIPT), str(path)], capture_output=True, text=True, cwd=ROOT)
    return run.returncode, run.stdout


def edited(tmp_path, case, *edits):
    text = case_text(case)
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / case
    path.write_text(text)
    return path


def failing_line(output, label):
    lines = output.splitlines()
    assert lines[-1].startswith("connectivity: FAIL"), output
    found = [line for line in lines if line.startswith(f"{label}: FAIL")]
    assert found, output
    return found[0]


@pytest.mark.parametrize("case", GOOD)
def test_good_netlists_pass(tmp_path, case):
    code, output = check(edited(tmp_path, case))
    assert code == 0, output
    lines = output.splitlines()
    assert lines[-1] == "connectivity: pass"
    assert [line.split(":")[0] for line in lines[1:-1]] == [
        "the ring", "the trim inverters", "the TDC line", "the stop net", "the DCO/2 net"]


def test_missing_netlist_fails(tmp_path):
    code, output = check(tmp_path / "none.v")
    assert code == 1
    assert output.splitlines() == [f"netlist: FAIL cannot read the netlist {tmp_path / 'none.v'}", "connectivity: FAIL"]


@pytest.mark.parametrize("old, new, message", [
    ("    (* keep *) dco_inv_1 stage2", "    dco_inv_1 stage2 (.A(ring[1]) .Y(ring[2]));\n    (* keep *) dco_inv_1 stage2x",
     "expected \")\", found \".\""),
    ("  wire div4_n;", "  wire div4_n\n  wire div4;", "expected \";\""),
    ("    (* keep *) tdc_buf_1 tap_buf7", "    reg probe;\n    (* keep *) tdc_buf_1 tap_buf7", "\"reg\" is not read"),
    ("    (* keep *) tdc_buf_1 tap_buf7", "    always @(posedge stop) probe <= 1;\n    (* keep *) tdc_buf_1 tap_buf7",
     "cannot read \"@(posedge"),
    ("    (* keep *) tdc_dff_1 sampler15 (.CLK(stop), .D(tap[15]), .Q(sample[15]));\n\nendmodule\n", "",
     "has no endmodule"),
    ("  assign tdc_code = 5'b00000;", "  assign tdc_code = 5'b0000 0;", "expected \";\""),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    code, output = check(edited(tmp_path, "custom.v", (old, new)))
    assert code == 1
    lines = output.splitlines()
    assert lines[0].startswith("netlist: FAIL line ") and message in lines[0], output
    assert lines[-1] == "connectivity: FAIL"


def test_escaped_name_meeting_a_hierarchical_path_fails(tmp_path):
    # a top-level \core/stage2 beside the core's own stage2 would replace it unseen
    extra = "  dco_inv_1 \\core/stage2  (.A(dco_en), .Y(tdc_sense));\n"
    path = edited(tmp_path, "custom.v", ("  sky130_fd_sc_hd__buf_2 dco_out_buf (.A(dco_div2), .X(dco_out));\n",
                                         "  sky130_fd_sc_hd__buf_2 dco_out_buf (.A(dco_div2), .X(dco_out));\n" + extra))
    code, output = check(path)
    assert code == 1
    assert "instance core/stage2 is given twice" in output.splitlines()[0], output


def test_empty_netlist_fails(tmp_path):
    path = tmp_path / "empty.v"
    path.write_text("// nothing\n")
    code, output = check(path)
    assert code == 1
    assert output.splitlines() == ["netlist: FAIL no module in the netlist", "connectivity: FAIL"]


@pytest.mark.parametrize("case", ["custom.v", "kit.v"])
def test_missing_instance_fails(tmp_path, case):
    text = case_text(case)
    line = next(line for line in text.splitlines(keepends=True) if " sampler9 (" in line)
    code, output = check(edited(tmp_path, case, (line, "")))
    assert code == 1
    assert "sampler9: no such instance" in failing_line(output, "the TDC line")
    assert "sampler9: no such instance" in failing_line(output, "the stop net")


def test_missing_glue_driver_fails(tmp_path):
    path = edited(tmp_path, "custom.v", ("  sky130_fd_sc_hd__buf_2 dco_out_buf (.A(dco_div2), .X(dco_out));\n", ""))
    code, output = check(path)
    assert code == 1
    assert "dco_out_buf: no such instance" in failing_line(output, "the DCO/2 net")


def test_stage_cut_fails(tmp_path):
    path = edited(tmp_path, "custom.v", ("stage3 (.A(ring[2])", "stage3 (.A(ring_cut)"))
    code, output = check(path)
    assert code == 1
    line = failing_line(output, "the ring")
    assert "core/stage3: A on core/ring_cut, not on stage2's output core/ring[2]" in line


@pytest.mark.parametrize("case, enable", [("custom.v", "EN"), ("kit.v", "TE")])
def test_trim_inverter_swapped_fails(tmp_path, case, enable):
    old = f"trim_b2_s3_0 (.A(ring[2]), .{enable}(dco_trim[2])"
    new = f"trim_b2_s3_0 (.A(dco_trim[2]), .{enable}(ring[2])"
    code, output = check(edited(tmp_path, case, (old, new)))
    assert code == 1
    line = failing_line(output, "the trim inverters")
    assert f"core/trim_b2_s3_0: {enable} on core/ring[2], not on dco_trim[2]" in line
    assert "core/trim_b2_s3_0: A on dco_trim[2], not on stage2's output core/ring[2]" in line
    assert f"core/trim_b2_s3_0.{enable}" in failing_line(output, "the ring")


def test_trim_inverter_on_wrong_bit_fails(tmp_path):
    path = edited(tmp_path, "custom.v", ("trim_b1_s3_0 (.A(ring[2]), .EN(dco_trim[1])", "trim_b1_s3_0 (.A(ring[2]), .EN(dco_trim[0])"))
    code, output = check(path)
    assert code == 1
    assert "core/trim_b1_s3_0: EN on dco_trim[0], not on dco_trim[1]" in failing_line(output, "the trim inverters")
    assert "the ring: pass" in output


def test_trim_inverter_on_wrong_stage_fails(tmp_path):
    old = "trim_b0_s2_0 (.A(ring[1]), .EN(dco_trim[0]), .Z(ring[2]))"
    new = "trim_b0_s2_0 (.A(ring[2]), .EN(dco_trim[0]), .Z(ring[3]))"
    code, output = check(edited(tmp_path, "custom.v", (old, new)))
    assert code == 1
    line = failing_line(output, "the trim inverters")
    assert "core/trim_b0_s2_0: A on core/ring[2], not on stage1's output core/ring[1]" in line
    assert "core/trim_b0_s2_0: Z on core/ring[3], not on stage2's output core/ring[2]" in line


def test_trim_inverter_on_stage0_node_fails(tmp_path):
    old = "    (* keep *) dco_inv_1 dco_buf"
    new = "    dco_tinv_1 trim_b3_s0_0 (.A(ring[4]), .EN(dco_trim[3]), .Z(ring[0]));\n" + old
    code, output = check(edited(tmp_path, "custom.v", (old, new)))
    assert code == 1
    assert "core/trim_b3_s0_0: a trim inverter outside the trim table" in failing_line(output, "the trim inverters")
    assert "core/ring[0] also holds core/trim_b3_s0_0.Z" in failing_line(output, "the ring")


def test_sixteen_trim_inverters_fail(tmp_path):
    old = "    (* keep *) dco_inv_1 dco_buf"
    new = "    dco_tinv_1 trim_b3_s4_2 (.A(ring[3]), .EN(dco_trim[3]), .Z(ring[4]));\n" + old
    code, output = check(edited(tmp_path, "custom.v", (old, new)))
    assert code == 1
    assert "core/trim_b3_s4_2: a trim inverter outside the trim table" in failing_line(output, "the trim inverters")


def test_tap_missing_its_flip_flop_fails(tmp_path):
    path = edited(tmp_path, "custom.v", ("sampler7 (.CLK(stop), .D(tap[7])", "sampler7 (.CLK(stop), .D()"))
    code, output = check(path)
    assert code == 1
    line = failing_line(output, "the TDC line")
    assert "core/tap_buf7: tap core/tap[7] reaches no sampling flip-flop" in line
    assert "core/sampler7: D is unconnected" in line


def test_tap_reaching_two_flip_flops_fails(tmp_path):
    path = edited(tmp_path, "kit.v", ("sampler5 (.CLK(stop), .D(tap[5])", "sampler5 (.CLK(stop), .D(tap[4])"))
    code, output = check(path)
    assert code == 1
    line = failing_line(output, "the TDC line")
    assert "core/tap_buf4: tap core/tap[4] reaches 2 sampling flip-flops (core/sampler4, core/sampler5)" in line
    assert "core/tap_buf5: tap core/tap[5] reaches no sampling flip-flop" in line
    assert "core/sampler5: D on core/tap[4], not on core/tap_buf5's output core/tap[5]" in line


def test_taps_out_of_order_fail(tmp_path):
    path = edited(tmp_path, "custom.v",
                  ("sampler2 (.CLK(stop), .D(tap[2])", "sampler2 (.CLK(stop), .D(tap[3])"),
                  ("sampler3 (.CLK(stop), .D(tap[3])", "sampler3 (.CLK(stop), .D(tap[2])"))
    code, output = check(path)
    assert code == 1
    line = failing_line(output, "the TDC line")
    assert "core/tap_buf2: tap core/tap[2] reaches core/sampler3, not core/sampler2" in line
    assert "core/tap_buf3: tap core/tap[3] reaches core/sampler2, not core/sampler3" in line


def test_clock_off_the_stop_net_fails(tmp_path):
    path = edited(tmp_path, "custom.v", ("sampler3 (.CLK(stop)", "sampler3 (.CLK(ref_clk)"))
    code, output = check(path)
    assert code == 1
    assert "core/sampler3: CLK on ref_clk, off the stop net core/stop" in failing_line(output, "the stop net")


def test_extra_pin_on_the_stop_net_fails(tmp_path):
    old = "    (* keep *) sky130_fd_sc_hd__buf_1 tap_buf0"
    new = "    sky130_fd_sc_hd__inv_1 stop_probe (.A(stop), .Y(stop_n));\n" + old
    code, output = check(edited(tmp_path, "kit.v", (old, new)))
    assert code == 1
    assert "the stop net core/stop also holds core/stop_probe.A" in failing_line(output, "the stop net")


def test_extra_load_on_the_dco2_net_fails(tmp_path):
    old = "  sky130_fd_sc_hd__inv_1 div4_inv"
    new = "  sky130_fd_sc_hd__inv_1 dco_probe (.A(dco_div2), .Y(probe_n));\n" + old
    code, output = check(edited(tmp_path, "custom.v", (old, new)))
    assert code == 1
    assert "the DCO/2 net dco_div2 also holds dco_probe.A" in failing_line(output, "the DCO/2 net")


def test_second_divider_clock_on_the_dco2_net_fails(tmp_path):
    old = "  sky130_fd_sc_hd__inv_1 div4_inv"
    new = "  sky130_fd_sc_hd__dfxtp_1 div4_copy (.CLK(dco_div2), .D(div4_n), .Q(copy));\n" + old
    code, output = check(edited(tmp_path, "custom.v", (old, new)))
    assert code == 1
    assert "the DCO/2 net dco_div2 clocks 2 flip-flops (div4_copy.CLK, div4_reg.CLK)" in failing_line(output, "the DCO/2 net")


def test_no_next_divider_fails(tmp_path):
    path = edited(tmp_path, "custom.v", ("div4_reg (.CLK(dco_div2)", "div4_reg (.CLK(ref_clk)"))
    code, output = check(path)
    assert code == 1
    assert "the DCO/2 net dco_div2 clocks no next divider" in failing_line(output, "the DCO/2 net")


def test_flat_netlist_break_names_the_path(tmp_path):
    text = (CASES / "custom_flat_slash.v").read_text()
    start = text.index("tdc_dff_1 \\core/sampler5 ")
    end = text.index(");", start) + 2
    block = text[start:end]
    path = edited(tmp_path, "custom_flat_slash.v", (block, block.replace(".D(\\core/tap [5])", ".D(\\core/tap [4])")))
    code, output = check(path)
    assert code == 1
    assert "core/tap_buf4: tap core/tap[4] reaches 2 sampling flip-flops (core/sampler4, core/sampler5)" in \
        failing_line(output, "the TDC line")


@pytest.mark.built
@pytest.mark.parametrize("build", ["custom", "kit"])
def test_joined_netlists_pass(build):
    code, output = check(ROOT / "build/synth" / build / "clkmon.v")
    assert code == 0, output
    assert output.splitlines()[-1] == "connectivity: pass"
