"""Ring frequency from a count of rising crossings in the printed waveform of ring5.sp."""
import os
import re
import sys

SIGNAL = "v(osc_out)"
WINDOW = (1e-9, 2e-9)


class BenchError(Exception):
    pass


def read_waveform(path, signal=SIGNAL):
    try:
        text = open(path).read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")

    declared = re.search(r"No\. of Data Rows : (\d+)", text)
    if not declared:
        raise BenchError(f"{path} has no data row count")
    if not re.search(rf"^Index\s+time\s+{re.escape(signal)}\s*$", text, re.M):
        raise BenchError(f"{path} prints no {signal}")

    # the table is paged: data rows are the lines that start with an index
    samples = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].isdigit():
            continue
        if len(fields) != 3 or int(fields[0]) != len(samples):
            raise BenchError(f"unparsed row in {path}: {line.strip()!r}")
        try:
            samples.append((float(fields[1]), float(fields[2])))
        except ValueError:
            raise BenchError(f"unparsed row in {path}: {line.strip()!r}")

    if len(samples) != int(declared[1]):
        raise BenchError(f"{path} holds {len(samples)} rows, not the {declared[1]} declared")
    return samples


def rising_crossings(samples, level, window=WINDOW):
    start, stop = window
    times = []
    for (t0, v0), (t1, v1) in zip(samples, samples[1:]):
        if v0 < level <= v1:
            time = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if start <= time <= stop:
                times.append(time)
    return times


def frequency_ghz(crossings):
    """Mean frequency over whole periods, 0 when the window holds no whole period."""
    if len(crossings) < 2:
        return 0.0
    return (len(crossings) - 1) / (crossings[-1] - crossings[0]) * 1e-9


def sim_figures(text, bench, corner):
    """Figures of one run from the summary line that `signoff sim` prints."""
    lines = [line for line in text.splitlines() if line.startswith(f"{bench} {corner}: ")]
    if len(lines) != 1:
        raise BenchError(f"expected one summary line of {bench} at {corner}, found {len(lines)}")
    figures = {}
    for pair in lines[0].split(": ", 1)[1].split(", "):
        name, equals, value = pair.partition("=")
        if not equals:
            raise BenchError(f"unparsed figure {pair!r}")
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = None
    return figures


def second_method_misses(measured, counted, schematic, count_tolerance=0.02, slowdown_limit=0.40):
    """Misses of the extracted ring's measured frequency against its crossing count and the schematic's."""
    if min(measured, counted, schematic) <= 0:
        raise BenchError("every frequency must be positive")
    misses = []
    if abs(counted - measured) > count_tolerance * measured:
        misses.append(f"crossing count gives {counted:g} GHz against {measured:g} GHz measured")
    slowdown = 1 - measured / schematic
    if slowdown <= 0:
        misses.append(f"extracted ring at {measured:g} GHz is not slower than the schematic's {schematic:g} GHz")
    elif slowdown >= slowdown_limit:
        misses.append(f"extracted ring is {slowdown:.1%} slower than the schematic's {schematic:g} GHz")
    return misses


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise BenchError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    samples = read_waveform(os.path.join(folder, "run.log"))
    crossings = rising_crossings(samples, float(vdd) / 2)
    print(f"count_rises = {len(crossings)}")
    print(f"count_freq_ghz = {frequency_ghz(crossings):.5g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"ring5_count: {error}", file=sys.stderr)
        sys.exit(1)
