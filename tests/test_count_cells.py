import pathlib
import re
import subprocess

import pytest

from block_cases import joined

from bench_scripts import build_path, tcl

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/count"
FLAT = ROOT / "tests/cases/connectivity"
SCRIPT = ROOT / "block/count_cells.tcl"
CORE = ROOT / "block/clkmon_core.v"
OURS = ["dco_inv_1", "dco_tinv_1", "dco_nand2b_1", "tdc_buf_1", "tdc_dff_1"]
KIT = {"dco_inv_1": "sky130_fd_sc_hd__inv_2", "dco_tinv_1": "sky130_fd_sc_hd__einvp_1",
       "dco_nand2b_1": "sky130_fd_sc_hd__nand2b_1", "tdc_buf_1": "sky130_fd_sc_hd__buf_1",
       "tdc_dff_1": "sky130_fd_sc_hd__dfxtp_1"}


def core_cells(build):
    """Cell counts of the core's instances in the build, read from the core's text."""
    counts = {}
    for cell in re.findall(r"^\s*\(\* keep \*\) (\S+) \S+ \(", CORE.read_text(), re.M):
        cell = KIT.get(cell, cell) if build == "kit" else cell
        counts[cell] = counts.get(cell, 0) + 1
    return counts


def case_text(case):
    """custom.v and kit.v join glue.v to block/clkmon_core.v, mapped by the cell map for the kit
    build; the flat netlists are those of the connectivity cases."""
    if case not in ("custom.v", "kit.v"):
        return (FLAT / case).read_text()
    return joined(str(CASES / "glue.v"), case[:-2])


def count(build, path):
    run = subprocess.run(["tclsh", str(SCRIPT), build, str(path)], capture_output=True, text=True, cwd=ROOT)
    return run.returncode, run.stdout


def edited(tmp_path, case, *edits):
    text = case_text(case)
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / case
    path.write_text(text)
    return path


def table(output):
    """The printed table as cell -> (expected, found)."""
    lines = output.splitlines()
    assert lines[1].split() == ["cell", "expected", "found"], output
    rows = {}
    for line in lines[2:]:
        words = line.split()
        if len(words) != 3 or not words[1].isdigit():
            break
        rows[words[0]] = (int(words[1]), int(words[2]))
    return rows


def failed(output, summary):
    """The problem lines of a failed count, after checking its last line."""
    lines = output.splitlines()
    assert lines[-1] == f"count: FAIL ({summary})", output
    return [line for line in lines if re.match(r"(missing|extra|wrong): ", line)]


@pytest.mark.parametrize("case, build", [
    ("custom.v", "custom"), ("kit.v", "kit"), ("custom_flat_slash.v", "custom"), ("kit_flat_dot.v", "kit")])
def test_good_netlists_pass(tmp_path, case, build):
    code, output = count(build, edited(tmp_path, case))
    assert code == 0, output
    assert output.splitlines()[-1] == "count: pass"
    rows = table(output)
    expected = {cell: 0 for cell in OURS} | core_cells(build)
    assert rows == {cell: (number, number) for cell, number in expected.items()}
    assert list(rows)[:5] == OURS


@pytest.mark.parametrize("case, build, line", [
    ("custom.v", "kit", "wrong: core/stage0 is dco_nand2b_1, not sky130_fd_sc_hd__nand2b_1"),
    ("kit.v", "custom", "wrong: core/trim_b0_s2_0 is sky130_fd_sc_hd__einvp_1, not dco_tinv_1"),
])
def test_other_build_fails(tmp_path, case, build, line):
    code, output = count(build, edited(tmp_path, case))
    assert code == 1
    assert line in failed(output, "55 wrong")
    rows = table(output)
    assert rows["tdc_buf_1"] == ((0, 16) if build == "kit" else (16, 0))


@pytest.mark.parametrize("case, name, cell", [
    ("custom.v", "sampler9", "tdc_dff_1"),
    ("kit.v", "sampler9", "sky130_fd_sc_hd__dfxtp_1"),
    ("custom.v", "stop_buf", "sky130_fd_sc_hd__clkbuf_4"),
    ("kit_flat_dot.v", "trim_b3_s1_1", "sky130_fd_sc_hd__einvp_1"),
])
def test_missing_core_instance_fails(tmp_path, case, name, cell):
    text = case_text(case)
    start = text.index(f" {name} (") if "flat" not in case else text.index(f"\\core.{name} ")
    start = text.rindex("\n", 0, start) + 1
    end = text.index(");", start) + 3
    code, output = count("kit" if "kit" in case else "custom", edited(tmp_path, case, (text[start:end], "")))
    assert code == 1
    assert failed(output, "1 missing") == [f"missing: core/{name} ({cell})"]
    expected = core_cells("kit" if "kit" in case else "custom")[cell]
    assert table(output)[cell] == (expected, expected - 1)


def test_extra_tdc_buffer_in_the_glue_fails(tmp_path):
    old = "  sky130_fd_sc_hd__buf_1 sense_buf"
    new = "  tdc_buf_1 glue_tap (.A(sample[1]), .X(probe));\n" + old
    code, output = count("custom", edited(tmp_path, "custom.v", (old, new)))
    assert code == 1
    assert failed(output, "1 extra") == ["extra: glue_tap (tdc_buf_1)"]
    assert table(output)["tdc_buf_1"] == (16, 17)


def test_extra_trim_inverter_in_the_core_fails(tmp_path):
    old = "    (* keep *) dco_inv_1 dco_buf"
    new = "    dco_tinv_1 trim_b3_s4_2 (.A(ring[3]), .EN(dco_trim[3]), .Z(ring[4]));\n" + old
    code, output = count("custom", edited(tmp_path, "custom.v", (old, new)))
    assert code == 1
    assert failed(output, "1 extra") == ["extra: core/trim_b3_s4_2 (dco_tinv_1)"]
    assert table(output)["dco_tinv_1"] == (15, 16)


def test_extra_flat_instance_fails(tmp_path):
    text = case_text("custom_flat_slash.v")
    start = text.index("tdc_buf_1 \\core/tap_buf15 ")
    end = text.index(");", start) + 2
    block = text[start:end]
    copy = block.replace("\\core/tap_buf15 ", "\\core/tap_buf16 ")
    code, output = count("custom", edited(tmp_path, "custom_flat_slash.v", (block, block + "\n  " + copy)))
    assert code == 1
    assert failed(output, "1 extra") == ["extra: core/tap_buf16 (tdc_buf_1)"]


@pytest.mark.parametrize("case, old, new, line, rows", [
    ("custom.v", "tdc_buf_1 tap_buf3 ", "sky130_fd_sc_hd__buf_1 tap_buf3 ",
     "wrong: core/tap_buf3 is sky130_fd_sc_hd__buf_1, not tdc_buf_1", {"tdc_buf_1": (16, 15)}),
    ("custom.v", "dco_inv_1 stage2 ", "dco_tinv_1 stage2 ",
     "wrong: core/stage2 is dco_tinv_1, not dco_inv_1", {"dco_inv_1": (6, 5), "dco_tinv_1": (15, 16)}),
    ("custom.v", "sky130_fd_sc_hd__mux2_1 start_mux ", "sky130_fd_sc_hd__mux2_2 start_mux ",
     "wrong: core/start_mux is sky130_fd_sc_hd__mux2_2, not sky130_fd_sc_hd__mux2_1",
     {"sky130_fd_sc_hd__mux2_1": (1, 0)}),
    ("kit.v", "sky130_fd_sc_hd__dfxtp_1 sampler4 ", "sky130_fd_sc_hd__dfrtp_1 sampler4 ",
     "wrong: core/sampler4 is sky130_fd_sc_hd__dfrtp_1, not sky130_fd_sc_hd__dfxtp_1",
     {"sky130_fd_sc_hd__dfxtp_1": (17, 16)}),
])
def test_core_instance_with_the_wrong_cell_fails(tmp_path, case, old, new, line, rows):
    code, output = count("kit" if case == "kit.v" else "custom", edited(tmp_path, case, (old, new)))
    assert code == 1
    assert failed(output, "1 wrong") == [line]
    found = table(output)
    assert {cell: found[cell] for cell in rows} == rows


def test_kit_core_holding_our_cell_fails(tmp_path):
    code, output = count("kit", edited(tmp_path, "kit.v", ("sky130_fd_sc_hd__inv_2 stage3 ", "dco_inv_1 stage3 ")))
    assert code == 1
    assert failed(output, "1 wrong") == ["wrong: core/stage3 is dco_inv_1, not sky130_fd_sc_hd__inv_2"]
    found = table(output)
    assert found["dco_inv_1"] == (0, 1)
    assert found["sky130_fd_sc_hd__inv_2"] == (6, 5)


def test_kit_glue_holding_our_cell_fails(tmp_path):
    code, output = count("kit", edited(tmp_path, "kit.v", ("sky130_fd_sc_hd__buf_1 sense_buf ", "tdc_buf_1 sense_buf ")))
    assert code == 1
    assert failed(output, "1 extra") == ["extra: sense_buf (tdc_buf_1)"]
    found = table(output)
    assert found["tdc_buf_1"] == (0, 1)
    assert found["sky130_fd_sc_hd__buf_1"] == (16, 16)


def test_core_instance_under_two_names_fails(tmp_path):
    old = "  sky130_fd_sc_hd__buf_2 dco_out_buf"
    new = "  dco_inv_1 \\core.stage1  (.A(dco_div2), .Y(probe));\n" + old
    code, output = count("custom", edited(tmp_path, "custom.v", (old, new)))
    assert code == 1
    assert failed(output, "1 wrong") == ["wrong: core/stage1 appears as core/stage1 and core.stage1"]


def test_missing_netlist_fails(tmp_path):
    code, output = count("custom", tmp_path / "none.v")
    assert code == 1
    assert output.splitlines() == [f"netlist: FAIL cannot read the netlist {tmp_path / 'none.v'}", "count: FAIL"]


@pytest.mark.parametrize("old, new, message", [
    ("  wire sense;", "  wire sense\n  wire probe;", "expected \";\""),
    ("  sky130_fd_sc_hd__buf_1 sense_buf", "  reg probe;\n  sky130_fd_sc_hd__buf_1 sense_buf", "\"reg\" is not read"),
    ("    (* keep *) dco_inv_1 stage2 (.A(ring[1]), .Y(ring[2]));",
     "    (* keep *) dco_inv_1 stage2 (.A(ring[1]) .Y(ring[2]));", "expected \")\", found \".\""),
    ("    (* keep *) tdc_dff_1 sampler15 (.CLK(stop), .D(tap[15]), .Q(sample[15]));\n\nendmodule\n", "",
     "has no endmodule"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    code, output = count("custom", edited(tmp_path, "custom.v", (old, new)))
    assert code == 1
    lines = output.splitlines()
    assert len(lines) == 2 and lines[0].startswith("netlist: FAIL line ") and message in lines[0], output
    assert lines[1] == "count: FAIL"


def test_empty_netlist_fails(tmp_path):
    path = tmp_path / "empty.v"
    path.write_text("// nothing\n")
    code, output = count("kit", path)
    assert code == 1
    assert output.splitlines() == ["netlist: FAIL no module in the netlist", "count: FAIL"]


@pytest.mark.parametrize("core, message", [
    ("module clkmon_core (input wire a);\n  dco_inv_1 stage1 (.A(a) .Y());\nendmodule\n", "line 2: expected \")\""),
    ("module clkmon_core (input wire a, output wire y);\n  sky130_fd_sc_hd__inv_1 en_inv (.A(a), .Y(y));\nendmodule\n",
     "holds none of our cells"),
    ("module core_other (input wire a, output wire y);\n  dco_inv_1 stage1 (.A(a), .Y(y));\nendmodule\n",
     "no module clkmon_core in"),
    ("module clkmon_core (input wire a, output wire y);\n  nocell_1 stage1 (.A(a), .Y(y));\nendmodule\n",
     "stage1: no cell nocell_1 in char/cells.tcl or the kit"),
    (None, "cannot read the core netlist"),
])
def test_unreadable_core_fails(tmp_path, core, message):
    source = tmp_path / "core.v"
    if core is not None:
        source.write_text(core)
    run = tcl(SCRIPT, f"set count::core {source}\nexit [expr {{[count::run custom {CORE}] ? 0 : 1}}]")
    assert run.returncode == 1, run.stdout
    lines = run.stdout.splitlines()
    assert len(lines) == 2 and lines[0].startswith("core: FAIL ") and message in lines[0], run.stdout
    assert lines[1] == "count: FAIL"


@pytest.mark.parametrize("arguments, message", [
    (["nokit", "block/clkmon_core.v"], "count_cells: no build nokit: the builds are custom and kit"),
    (["custom"], "count_cells: usage: tclsh block/count_cells.tcl custom|kit NETLIST"),
])
def test_bad_arguments_fail(arguments, message):
    run = subprocess.run(["tclsh", str(SCRIPT), *arguments], capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 1
    assert run.stdout == ""
    assert run.stderr.strip() == message


@pytest.mark.built
@pytest.mark.parametrize("build, relative, target", [
    ("custom", "synth/custom/clkmon.v", "synth"),
    ("kit", "synth/kit/clkmon.v", "synth"),
    ("custom", "block/custom/results/sky130hd/clkmon/custom/6_final.v", "block"),
    ("kit", "block/kit/3_place.v", "block"),
])
def test_built_netlists_pass(build, relative, target):
    code, output = count(build, build_path(relative, target))
    assert code == 0, output
    assert output.splitlines()[-1] == "count: pass"
    rows = table(output)
    assert rows == {cell: (number, number) for cell, number in ({cell: 0 for cell in OURS} | core_cells(build)).items()}
