import os
import pathlib
import re
import subprocess

import pytest

from bench_scripts import build_path
from test_char import CASES, ROOT, case_result, result, tcl

KIT_FLOP = "sky130_fd_sc_hd__dfxtp_1"


def broken_flop(path):
    """A deliberate test bug: the kit flip-flop with its Q pull-down removed and D slowed by 2 ns."""
    source = build_path(f"extracted/{KIT_FLOP}.spice", "lib")
    lines = ["* deliberate test bug: Q can rise but never fall, and D reaches the flip-flop 2 ns late"]
    removed = 0
    for line in source.read_text().splitlines():
        if line.startswith(".subckt"):
            line = line.replace(KIT_FLOP, "broken_dff")
            lines += [line, "r_slow D d_slow 1meg", "c_slow d_slow VGND 2f"]
            continue
        fields = line.split()
        if fields and fields[0].startswith("X"):
            if fields[1] == "Q" and "nfet" in line:
                removed += 1
                continue
            if fields[2] == "D":
                fields[2] = "d_slow"
                line = " ".join(fields)
        lines.append(line)
    assert removed == 1
    path.write_text("\n".join(lines) + "\n")


def characterise_parts(netlist, out, cell="broken_dff", state="Q positive a_1059_315 negative"):
    return tcl(f"""
dict set cells::all {cell} {{outputs {{Q IQ}} flip_flop {{clocked_on CLK next_state D state {{{state}}}}}}}
set options [characterise::options {{{cell} tt_025C_1v80 -netlist {netlist} -out {out} -slews 0.01 -loads 0.0005 -constraint-slews 0.01}}]
set info [cells::info {cell}]
set ports [char::subckt_ports {netlist} {cell}]
char::write_file {out}/char.sp [characterise::sequential_deck $options $info $ports {{CLK D}}]
set log [char::read_file [char::run_ngspice {out} char.sp]]
characterise::sequential_parse $log $options
""")


# one ngspice process shows both failures: the Q that never falls, the setup and hold past their brackets
@pytest.mark.built
def test_broken_flop_stops(tmp_path):
    netlist = tmp_path / "broken_dff.spice"
    broken_flop(netlist)
    run = characterise_parts(netlist, tmp_path / "out")
    assert run.returncode == 1
    assert "D never reaches Q at CLK slew 0.01 ns with Q stored at 1" in run.stderr
    assert "setup with Q stored at 0, CLK slew 0.01 ns, D slew 0.01 ns: the bisection did not settle" in run.stderr
    assert "hold with Q stored at 0, CLK slew 0.01 ns, D slew 0.01 ns: the bisection did not settle" in run.stderr
    starts = len(re.findall(r"^Note: Compatibility modes selected", (tmp_path / "out" / "ngspice.log").read_text(), re.M))
    assert starts == 1


def test_state_node_missing(tmp_path):
    netlist = CASES.parent / "divider" / "flop_inverter_q.txt"
    run = characterise_parts(netlist, tmp_path / "out", cell="case_dff", state="Q positive a_0_0 negative")
    assert run.returncode == 1
    assert "has no state node a_0_0" in run.stderr


LOG = CASES / "sequential_log.txt"
OPTIONS = "[characterise::options {sky130_fd_sc_hd__dfxtp_1 tt_025C_1v80 -slews 0.01 -loads 0.0005 -constraint-slews 0.01}]"


def parse(text, tmp_path):
    path = tmp_path / "log.txt"
    path.write_text(text)
    return tcl(f"characterise::sequential_parse [char::read_file {path}] {OPTIONS}")


def test_parse_case_log(tmp_path):
    run = parse(LOG.read_text(), tmp_path)
    assert run.returncode == 0, run.stderr


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("\ndone\n", "\n"), "stopped before the end"),
    (lambda text: re.sub(r"^(setup 1 0 0 lo=\S+) hi=\S+", r"\1 hi=garbled", text, flags=re.M), "setup with Q stored at 1, CLK slew 0.01 ns, D slew 0.01 ns: no number"),
    (lambda text: re.sub(r"^(hold 0 0 0 .*) failed=1$", r"\1 failed=0", text, flags=re.M), "did not settle"),
    (lambda text: re.sub(r"^pulse low greatest 1 .*\n", "", text, flags=re.M), "8 pulse figures wanted, 1 of them missing"),
    (lambda text: re.sub(r"^pulse_reference 0 .*\n", "", text, flags=re.M), "2 pulse_reference figures wanted, 1 of them missing"),
    (lambda text: re.sub(r"^(pulse_reference 1 0) ref=\S+", r"\1 ref=garbled", text, flags=re.M), "D never reaches Q at CLK slew 0.01 ns and the greatest load with Q stored at 1"),
    (lambda text: re.sub(r"^(leak 101 power=\S+) q=\S+", r"\1 q=0.9", text, flags=re.M), "Q did not keep its stored level"),
    (lambda text: re.sub(r"^(clock 0 \S+ \S+ in1=\S+) d1=\S+", r"\1", text, flags=re.M), "no number for d1"),
])
def test_parse_refuses(tmp_path, damage, message):
    run = parse(damage(LOG.read_text()), tmp_path)
    assert run.returncode == 1
    assert message in run.stderr


# the longer pulse of the two stored levels, given in both orders
@pytest.mark.parametrize("values", [[1.2e-10, 1.3e-10], [1.3e-10, 1.2e-10]])
def test_greatest_pulse(values):
    run = tcl(f"puts [characterise::greatest {{{' '.join(map(str, values))}}}]")
    assert run.returncode == 0, run.stderr
    assert float(run.stdout) == 1.3e-10


# the longest pulse of both ends of Q's load range, given in both orders
@pytest.mark.parametrize("least, greatest", [(1.2e-10, 1.3e-10), (1.3e-10, 1.2e-10)])
def test_pulse_table_takes_longest_load(least, greatest):
    found = " ".join(f"{kind} {{least {{0 {{0 {least}}} 1 {{0 1e-10}}}} greatest {{0 {{0 {greatest}}} 1 {{0 1e-10}}}}}}" for kind in ("high", "low"))
    run = tcl(f"puts [characterise::pulse_width_tables 0.01 {{pulse {{{found}}}}}]")
    assert run.returncode == 0, run.stderr
    assert run.stdout.split() == ["rise_constraint", "0.13", "fall_constraint", "0.13"]


def test_greatest_of_nothing():
    run = tcl("characterise::greatest {}")
    assert run.returncode == 1


# Second method for setup and hold: a plain deck with its own preset (a first clock pulse) and
# ngspice's own trig and targ, scanned in 10 ps steps around the table's value at CLK slew 0.01 ns
# and D slew 0.5 ns, where the two D edges differ by 100 ps or more.
HAND = CASES / "setup_by_hand.sp"
HAND_CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]
CLOCK_EDGE = 1.5e-9
DATA_RAMP = 0.5e-9 / 0.6
STEP = 10e-12
TOLERANCE = 20e-12


def constraint(cell, kind, table):
    """Table value (s) at CLK slew 0.01 ns, D slew 0.5 ns."""
    run = tcl(f"puts [lindex [dict get [char::read_result {result(cell, 'tt_025C_1v80')}] sequential constraints {kind} {table}] 0 1]")
    assert run.returncode == 0, run.stderr
    return float(run.stdout) * 1e-9


def corner_conditions(corner):
    """Process, temperature and supply of a corner of the specification."""
    run = tcl(f"set corner [char::corner {corner}]\nputs [dict get $corner process]\nputs [dict get $corner temp]\nputs [dict get $corner vdd]")
    assert run.returncode == 0, run.stderr
    process, temp, vdd = run.stdout.split()
    return process, float(temp), float(vdd)


def hand_log(tmp_path, template, corner, cell, runs):
    """ngspice's log of a plain deck of tests/cases/char with the runs filled in."""
    process, temp, vdd = corner_conditions(corner)
    deck = template.read_text().format(
        models=pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice",
        process=process, temp=temp, vdd=vdd, cell=cell, netlist=build_path(f"extracted/{cell}.spice", "lib"), runs="\n".join(runs))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (tmp_path / "hand.sp").write_text(deck)
    return subprocess.run(["ngspice", "-b", "hand.sp"], cwd=tmp_path, capture_output=True, text=True).stdout


def hand_runs(tmp_path, cell, kind, rising, offsets):
    """Clock-to-Q and Q's end level for each offset, and for a long one as the reference."""
    # D's levels: stored by the first pulse, at the timed edge, after it
    if kind == "setup":
        levels = (0, 0, 1) if rising else (1, 1, 0)
        reference = 0.9e-9
    else:
        levels = (1, 0, 1) if rising else (0, 1, 0)
        reference = 1.0e-9
    start, held, after = (level * 1.8 for level in levels)
    sign = -1 if kind == "setup" else 1
    runs = []
    for name, offset in [("reference", reference)] + [(f"at{index}", value) for index, value in enumerate(offsets)]:
        move = CLOCK_EDGE + sign * offset
        prepare = f"0.45e-9 {start} 0.46667e-9 {held}" if kind == "hold" else ""
        runs += [
            f"alter @vd[pwl] = [ 0 {start} {prepare} {move - DATA_RAMP / 2} {held} {move + DATA_RAMP / 2} {after} ]",
            "tran 1e-12 3.5e-9",
            "meas tran ctq trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 cross=1 td=1.45e-9",
            "meas tran qend find v(q) at=3.4e-9",
            f'echo "{name} ctq=$&ctq qend=$&qend"',
            "destroy all",
        ]
    log = hand_log(tmp_path, HAND, "tt_025C_1v80", cell, runs)
    captured = levels[2] if kind == "setup" else levels[1]
    found = []
    for name in ["reference"] + [f"at{index}" for index in range(len(offsets))]:
        line = re.search(rf"^{name} ctq=(\S*) qend=(\S*)$", log, re.M)
        assert line, f"no {name} run in the log"
        try:
            found.append((float(line[1]), abs(float(line[2]) - 1.8 * captured) < 0.18))
        except ValueError:
            found.append((None, False))
    return found


def least_passing(offsets, found):
    """The least offset at which clock-to-Q grows by at most 10%; every longer one must pass too."""
    (reference, settled), *runs = found
    assert reference is not None and settled, "the reference run failed"
    passing = [ctq is not None and ctq <= 1.1 * reference and ok for ctq, ok in runs]
    assert True in passing and False in passing, "the scan does not bracket the constraint"
    first = passing.index(True)
    assert all(passing[first:]), "the scan is not monotonic"
    return offsets[first]


@pytest.mark.built
@pytest.mark.parametrize("cell, kind, table", [
    (cell, kind, table)
    for cell in ("tdc_dff_1", KIT_FLOP)
    for kind, table in [("setup", "rise_constraint"), ("setup", "fall_constraint"), ("hold", "rise_constraint"), ("hold", "fall_constraint")]])
def test_constraint_by_hand(tmp_path, cell, kind, table):
    value = constraint(cell, kind, table)
    offsets = [value + (index - 4) * STEP for index in range(9)]
    found = hand_runs(tmp_path, cell, kind, table == "rise_constraint", offsets)
    assert least_passing(offsets, found) == pytest.approx(value, abs=TOLERANCE)


# the scan's pick, on made-up runs
def test_least_passing_picks_first_pass():
    found = [(100e-12, True), (None, False), (108e-12, True), (105e-12, True)]
    assert least_passing([1, 2, 3], found) == 2


@pytest.mark.parametrize("found", [
    [(100e-12, True), (100e-12, True), (100e-12, True)],
    [(100e-12, True), (200e-12, True), (200e-12, False)],
    [(100e-12, True), (100e-12, True), (200e-12, True)],
    [(None, False), (100e-12, True), (100e-12, True)],
])
def test_least_passing_refuses(found):
    with pytest.raises(AssertionError):
        least_passing([1, 2], found)


# First bisection of the setup table for a rising D (Q stored at 0, CLK and D slew 0.01 ns) at both
# corners. A plain deck clocked in by a first pulse puts this setup at about -15.1 ps at tt and
# -13.7 ps at ss, more than one step of the bisection's grid apart.
def first_setup_deck(tmp_path, corner):
    """The deck up to the end of the first setup table, and the grid step of its bisection (s)."""
    out = tmp_path / corner
    run = tcl(f"""
set options [characterise::options {{tdc_dff_1 {corner} -out {out} -slews 0.01 -loads 0.0005 -constraint-slews 0.01}}]
set info [cells::info tdc_dff_1]
set ports [char::subckt_ports [dict get $options netlist] tdc_dff_1]
char::write_file {out}/char.sp [characterise::sequential_deck $options $info $ports {{CLK D}}]
""")
    assert run.returncode == 0, run.stderr
    deck = (out / "char.sp").read_text()
    table = re.search(r"^\* setup, stored 0, .*\nset lo = (\S+)\nset hi = (\S+)\n(?:.*\n)*?repeat (\d+)\n", deck, re.M)
    cut = deck.find("\n* hold, stored 0")
    assert table and cut > table.start(), "the deck has no setup table with Q stored at 0 ahead of its hold table"
    (out / "setup.sp").write_text(deck[:cut + 1] + ".endc\n.end\n")
    (out / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    low, high, steps = float(table[1]), float(table[2]), int(table[3])
    return out, (high - low) / 2 ** steps


def first_setup(log):
    """The passing end of the first setup bisection (s); None when it did not settle."""
    found = re.search(r"^setup 0 0 0 lo=\S+ hi=(-?[0-9.]+(?:[eE][-+]?[0-9]+)?) passed=1 failed=1$", log, re.M)
    return float(found[1]) if found else None


@pytest.mark.built
def test_first_setup_differs_between_corners(tmp_path):
    build_path("extracted/tdc_dff_1.spice", "lib")
    decks = {corner: first_setup_deck(tmp_path, corner) for corner in ("tt_025C_1v80", "ss_100C_1v60")}
    runs = {corner: subprocess.Popen(["ngspice", "-b", "setup.sp"], cwd=out, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            for corner, (out, step) in decks.items()}
    found = {corner: first_setup(run.communicate()[0]) for corner, run in runs.items()}
    assert None not in found.values(), f"a bisection did not settle: {found}"
    step = decks["tt_025C_1v80"][1]
    assert found["ss_100C_1v60"] - found["tt_025C_1v80"] >= step * 0.999, f"{found}, grid step {step}"


@pytest.mark.parametrize("log, value", [
    ("setup 0 0 0 lo=-1.51367E-11 hi=-1.44043E-11 passed=1 failed=1\n", -1.44043e-11),
    ("setup 0 0 0 lo=-1.51367E-11 hi=-1.44043E-11 passed=1 failed=0\n", None),
    ("setup 1 0 0 lo=-1.51367E-11 hi=-1.44043E-11 passed=1 failed=1\n", None),
    ("setup 0 0 0 lo=-1.51367E-11 hi=garbled passed=1 failed=1\n", None),
    ("", None),
])
def test_first_setup_reads_settled_bisection(log, value):
    assert first_setup(log) == value


# the views of tdc_dff_1 as a library user reads them
def cell_text(text, cell):
    start = text.index(f'cell ("{cell}")')
    following = text.find("\n    cell (", start + 1)
    return text[start:following if following > 0 else len(text)]


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
def test_liberty_of_flip_flop(corner):
    text = cell_text((ROOT / "lib" / f"thorn_tick__{corner}.lib").read_text(), "tdc_dff_1")
    assert re.search(r'ff \("IQ", "IQN"\) \{\s*clocked_on : "CLK";\s*next_state : "D";', text)
    assert 'clock : "true";' in text
    for kind in ("setup_rising", "hold_rising", "min_pulse_width", "rising_edge"):
        assert text.count(f'timing_type : "{kind}";') == 1
    assert text.count("leakage_power ()") == 8
    assert re.search(r'pin \("Q"\) \{\s*direction : "output";\s*function : "\(IQ\)";\s*max_capacitance : 0.016;', text)


def test_verilog_of_flip_flop():
    text = (ROOT / "verilog" / "tdc_dff_1.v").read_text()
    assert "always @(posedge CLK)" in text
    assert re.search(r"\(posedge CLK => \(Q \+: D\)\) = \([0-9.]+, [0-9.]+\);", text)
    assert re.search(r"\$setuphold\(posedge CLK, D, -?[0-9.]+, -?[0-9.]+\);", text)


def test_verilog_writer_refuses_setup_without_hold(tmp_path):
    text = (ROOT / "lib" / "thorn_tick__tt_025C_1v80.lib").read_text()
    cut = re.sub(r'timing \(\) \{\s*related_pin : "CLK";\s*timing_type : "hold_rising";', 'timing () { related_pin : "CLK"; timing_type : "hold_falling";', text, count=1)
    assert cut != text
    (tmp_path / "cut.lib").write_text(cut)
    run = subprocess.run(["tclsh", str(ROOT / "char/verilog.tcl"), tmp_path / "cut.lib", "tdc_dff_1", tmp_path / "out.v"], capture_output=True, text=True)
    assert run.returncode == 1
    assert "has a setup or a hold, not both" in run.stderr


# the result reader holds a flip-flop's tables to their grid
@pytest.mark.parametrize("old, new, message", [
    ("setup {rise_constraint {{", "setup {rise_constraint {{x", "setup rise_constraint holds"),
    ("pulse {rise_constraint {", "pulse {rise_constraint {0.1 ", "pulse rise_constraint has a row of 4, not 3"),
    ("hold {rise_constraint {{", "hold {rise_constraint {{0.1} {", "hold rise_constraint has 4 rows, not 3"),
    ("rise_power {", "rise_power {0.01 ", "rise_power of pin"),
    ("clocked_on CLK", "clocked_on CK", "flip-flop pin CK is not an input"),
])
def test_result_reader_refuses_flip_flop_damage(tmp_path, old, new, message):
    lines = case_result("tdc_dff_1", "tt_025C_1v80").read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("sequential "))
    assert old in lines[index]
    lines[index] = lines[index].replace(old, new, 1)
    path = tmp_path / "result.tcl"
    path.write_text("\n".join(lines) + "\n")
    run = tcl(f"char::read_result {path}")
    assert run.returncode == 1
    assert message in run.stderr


# Least pulse width by hand: a plain deck presets Q with a first clock pulse, then gives CLK one
# pulse near the committed Liberty's min_pulse_width at a CLK slew of 0.01 ns, with a capacitor on
# Q. Q is the slave's store, so the figure must hold within 5% or 2 ps at every load up to Q's
# max_capacitance.
PULSE = CASES / "pulse_by_hand.sp"
PULSE_RAMP = 0.01e-9 / 0.6


def liberty_pulse(corner):
    """tdc_dff_1's least high and low pulse at CLK slew 0.01 ns and Q's max_capacitance (s, F)."""
    run = tcl(f"""
set cell [libread::cell {ROOT / 'lib' / f'thorn_tick__{corner}.lib'} tdc_dff_1]
set clock [lindex [libread::group [lindex $cell 3] pin CLK] 3]
set timing [libread::arcs $clock CLK min_pulse_width]
if {{[llength $timing] != 1}} {{ error "[llength $timing] min_pulse_width groups" }}
set timing [lindex $timing 0]
set q [lindex [libread::group [lindex $cell 3] pin Q] 3]
foreach table {{rise_constraint fall_constraint}} {{
    set body [lindex [libread::group $timing $table pulse_template] 3]
    if {{[lindex [libread::split_numbers [libread::complex $body index_1]] 0] != 0.01}} {{ error "$table does not start at 0.01 ns" }}
    puts [lindex [libread::split_numbers [libread::complex $body values]] 0]
}}
puts [libread::attribute $q max_capacitance]
""")
    assert run.returncode == 0, run.stderr
    high, low, limit = map(float, run.stdout.split())
    return high * 1e-9, low * 1e-9, limit * 1e-12


def pulse_waves(kind, stored, width, vdd):
    """CLK and D of one run, and its end; the stored level is clocked in first."""
    new, ramp = 1 - stored, PULSE_RAMP
    if kind == "high":
        # D at the new level long before CLK is high for the width
        start = 1.5e-9
        clock = [0, 0, 0.1e-9, 0, 0.1e-9 + ramp, vdd, 0.6e-9, vdd, 0.6e-9 + ramp, 0]
        data = [0, stored * vdd, 0.9e-9, stored * vdd, 0.91e-9, new * vdd]
        clock += [start - ramp / 2, 0, start + ramp / 2, vdd, start + width - ramp / 2, vdd, start + width + ramp / 2, 0]
    else:
        # D moves while CLK is high, then CLK is low for the width and rises again
        start = 1.2e-9
        clock = [0, 0, 0.1e-9, 0, 0.1e-9 + ramp, vdd]
        data = [0, stored * vdd, 0.6e-9, stored * vdd, 0.61e-9, new * vdd]
        clock += [start - ramp / 2, vdd, start + ramp / 2, 0, start + width - ramp / 2, 0, start + width + ramp / 2, vdd]
    return clock, data, start + width + 3e-9


def pulse_runs(tmp_path, corner, cases):
    """For each (kind, stored, width, load), whether Q ends within 10% of its new rail."""
    vdd = corner_conditions(corner)[2]
    runs = []
    for index, (kind, stored, width, load) in enumerate(cases):
        clock, data, end = pulse_waves(kind, stored, width, vdd)
        runs += [
            f"alter @vclk[pwl] = [ {' '.join(f'{value:.6g}' for value in clock)} ]",
            f"alter @vd[pwl] = [ {' '.join(f'{value:.6g}' for value in data)} ]",
            f"alter cq = {load:.6g}",
            f"tran 1e-12 {end:.6g}",
            f"meas tran qend find v(q) at={end - 1e-11:.6g}",
            f'echo "run{index} qend=$&qend"',
            "destroy all",
        ]
    log = hand_log(tmp_path, PULSE, corner, "tdc_dff_1", runs)
    return [pulse_works(log, index, 1 - stored, vdd) for index, (kind, stored, width, load) in enumerate(cases)]


def pulse_works(log, index, new, vdd):
    line = re.search(rf"^run{index} qend=(\S+)$", log, re.M)
    assert line, f"no run{index} in the log"
    return abs(float(line[1]) - new * vdd) < 0.1 * vdd


def pulse_tolerance(figure):
    return max(0.05 * figure, 2e-12)


def characteriser_loads():
    """The characteriser's load grid (F)."""
    run = tcl("puts $characterise::loads")
    assert run.returncode == 0, run.stderr
    return [float(value) * 1e-12 for value in run.stdout.split()]


def pulse_loads(limit, grid):
    """The grid's loads up to the limit, and the limit itself (F)."""
    return [load for load in grid if load < limit * 0.999] + [limit]


@pytest.mark.built
@pytest.mark.parametrize("corner", HAND_CORNERS)
@pytest.mark.parametrize("kind", ["high", "low"])
def test_pulse_width_at_every_load(tmp_path, corner, kind):
    high, low, limit = liberty_pulse(corner)
    figure = high if kind == "high" else low
    width = figure + pulse_tolerance(figure)
    cases = [(kind, stored, width, load) for load in pulse_loads(limit, characteriser_loads()) for stored in (0, 1)]
    found = pulse_runs(tmp_path, corner, cases)
    failed = [f"Q stored at {stored}, {load * 1e15:.4g} fF" for (kind, stored, width, load), works in zip(cases, found) if not works]
    assert not failed, f"a {kind} pulse of {width * 1e12:.4g} ps loses Q: {', '.join(failed)}"


# Short of the high pulse by more than the tolerance, at Q's max_capacitance, the cell must lose
# Q at one stored level: the figure is taken at that load, and the deck sees a lost Q.
@pytest.mark.built
@pytest.mark.parametrize("corner", HAND_CORNERS)
def test_pulse_short_of_figure_fails(tmp_path, corner):
    high, low, limit = liberty_pulse(corner)
    width = high - pulse_tolerance(high)
    found = pulse_runs(tmp_path, corner, [("high", stored, width, limit) for stored in (0, 1)])
    assert not all(found), f"a high pulse of {width * 1e12:.4g} ps keeps Q at {limit * 1e15:.4g} fF"


@pytest.mark.parametrize("log, works", [
    ("run0 qend=1.63\n", True),
    ("run0 qend=1.61\n", False),
    ("run0 qend=garbled\n", None),
    ("", None),
])
def test_pulse_run_reader(log, works):
    if works is None:
        with pytest.raises((AssertionError, ValueError)):
            pulse_works(log, 0, 1, 1.8)
    else:
        assert pulse_works(log, 0, 1, 1.8) == works


@pytest.mark.parametrize("figure, tolerance", [(100e-12, 5e-12), (39e-12, 2e-12), (41e-12, 2.05e-12)])
def test_pulse_tolerance(figure, tolerance):
    assert pulse_tolerance(figure) == pytest.approx(tolerance)


def test_pulse_loads_end_at_limit():
    grid = [0.0005e-12, 0.002e-12, 0.008e-12, 0.032e-12, 0.13e-12]
    assert pulse_loads(0.016e-12, grid) == [0.0005e-12, 0.002e-12, 0.008e-12, 0.016e-12]
    assert pulse_loads(0.13e-12, grid) == grid


def test_pulse_loads_from_characteriser():
    assert characteriser_loads() == pytest.approx([0.0005e-12, 0.002e-12, 0.008e-12, 0.032e-12, 0.13e-12])


# an output's greatest load: the cell's own limit, else the grid's last load
@pytest.mark.parametrize("entry, value", [("", "0.13"), ("max_capacitance {Q 0.016}", "0.016")])
def test_max_capacitance_of_output(entry, value):
    run = tcl(f"""
set options [characterise::options {{case_dff tt_025C_1v80}}]
puts [dict get [characterise::max_capacitances $options {{outputs {{Q IQ}} {entry}}}] Q]""")
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == value


@pytest.mark.parametrize("entry, message", [
    ("max_capacitance {Z 0.016}", "max_capacitance names Z, which is no output"),
    ("max_capacitance {Q 0}", "max_capacitance of Q must be a positive number"),
    ("max_capacitance {Q garbled}", "max_capacitance of Q must be a positive number"),
])
def test_max_capacitance_refused(entry, message):
    run = tcl(f"""
set options [characterise::options {{case_dff tt_025C_1v80}}]
characterise::max_capacitances $options {{outputs {{Q IQ}} {entry}}}""")
    assert run.returncode == 1
    assert message in run.stderr


@pytest.mark.parametrize("old, new, message", [
    ("max_capacitance {Q 0.016}", "", "has no max_capacitance"),
    ("max_capacitance {Q 0.016}", "max_capacitance {IQ 0.016}", "output Q has no max_capacitance"),
    ("max_capacitance {Q 0.016}", "max_capacitance {Q garbled}", "output Q has no max_capacitance"),
])
def test_result_reader_refuses_max_capacitance(tmp_path, old, new, message):
    text = case_result("tdc_dff_1", "tt_025C_1v80").read_text()
    assert old in text
    path = tmp_path / "result.tcl"
    path.write_text(text.replace(old, new))
    run = tcl(f"char::read_result {path}")
    assert run.returncode == 1
    assert message in run.stderr
