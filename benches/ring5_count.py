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
