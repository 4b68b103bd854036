import math
import os
import re
import subprocess

import numpy as np

from ..waves import MeasureError

TEMPLATES = os.path.join(os.path.dirname(__file__), "..", "..", "benches", "model")
FIELD = re.compile(r"@([A-Z_]+)@")


def fill(template, values):
    """Template text with every @NAME@ replaced; a name left over or never used is an error."""
    used = set(FIELD.findall(template))
    missing = used - set(values)
    unused = set(values) - used
    if missing or unused:
        raise MeasureError(f"deck template: missing {sorted(missing)}, unused {sorted(unused)}")
    return FIELD.sub(lambda m: str(values[m.group(1)]), template)


def listing(values, digits=4):
    """Space-separated numbers for a foreach list."""
    return " ".join(f"{v:.{digits}f}" for v in values)


def write_deck(run, name, values, out=None):
    with open(os.path.join(TEMPLATES, name)) as handle:
        text = fill(handle.read(), values)
    path = os.path.join(run, out or name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def start(run, name, values, out=None):
    """Write a deck from its template (under the name out, if given) and start ngspice on it in the run folder."""
    deck = write_deck(run, name, values, out)
    stem = os.path.join(run, os.path.splitext(os.path.basename(deck))[0])
    log = open(stem + ".log", "w")
    # stderr apart: its notes arrive unbuffered and would split the buffered echo lines
    notes = open(stem + ".err", "w")
    process = subprocess.Popen(["ngspice", "-b", deck], cwd=run, stdout=log, stderr=notes, text=True)
    return process, (log, notes)


def finish(process, logs):
    """Wait for ngspice; its stdout text, or an error on a non-zero exit or any error line in either stream."""
    code = process.wait()
    texts = []
    for log in logs:
        log.close()
        with open(log.name) as handle:
            texts.append(handle.read())
    name = os.path.basename(logs[0].name)
    if code != 0:
        raise MeasureError(f"ngspice exit {code} on {name}")
    bad = [line for text in texts for line in text.splitlines()
           if re.search(r"error|too small|aborted|interrupted", line, re.I)]
    if bad:
        raise MeasureError(f"{name}: {bad[0].strip()[:120]}")
    return texts[0]


def simulate(run, name, values, out=None):
    return finish(*start(run, name, values, out))


def echoed(text, key, count):
    """Rows of numbers echoed after key at the start of a line; exactly count rows."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == key:
            try:
                row = [float(v) for v in fields[1:]]
            except ValueError:
                raise MeasureError(f"{key}: not a number row: {line.strip()[:80]!r}") from None
            if not row or not all(math.isfinite(v) for v in row):
                raise MeasureError(f"{key}: empty or non-finite row")
            rows.append(row)
    if len(rows) != count:
        raise MeasureError(f"{len(rows)} rows of {key}, expected {count}")
    return rows


def value(text, name):
    """One 'name = number' line of a log."""
    found = re.findall(rf"^{name} = (\S+)$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} values of {name} in the log, expected one")
    try:
        number = float(found[0])
    except ValueError:
        raise MeasureError(f"{name} = {found[0]!r} is not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number


def columns(path, names, rows=None):
    """Columns of a wrdata file with its vector names on the first line, checked by name and count."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as err:
        raise MeasureError(f"{path}: cannot read ({err.strerror})") from None
    if not lines or [n.lower() for n in lines[0].split()] != [n.lower() for n in names]:
        raise MeasureError(f"{path}: columns {lines[0].split() if lines else []}, expected {names}")
    data = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(v) for v in line.split()]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number row") from None
        if len(row) != len(names) or not all(math.isfinite(v) for v in row):
            raise MeasureError(f"{path} line {number}: {len(row)} values or non-finite, expected {len(names)}")
        data.append(row)
    if rows is not None and len(data) != rows:
        raise MeasureError(f"{path}: {len(data)} rows, expected {rows}")
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return np.array(data).T


def blocks(path, names, count, rows):
    """Blocks of an appended wrdata file, each under its own header line: (count, len(names), rows)."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as err:
        raise MeasureError(f"{path}: cannot read ({err.strerror})") from None
    header = [n.lower() for n in names]
    starts = [i for i, line in enumerate(lines) if [n.lower() for n in line.split()] == header]
    if len(starts) != count or (starts and starts[0] != 0):
        raise MeasureError(f"{path}: {len(starts)} blocks, expected {count}")
    data = []
    for a, b in zip(starts, starts[1:] + [len(lines)]):
        if b - a - 1 != rows:
            raise MeasureError(f"{path}: a block of {b - a - 1} rows, expected {rows}")
        try:
            block = np.array([[float(v) for v in line.split()] for line in lines[a + 1:b]])
        except ValueError:
            raise MeasureError(f"{path}: not a number row in the block at line {a + 1}") from None
        if block.shape != (rows, len(names)) or not np.all(np.isfinite(block)):
            raise MeasureError(f"{path}: block at line {a + 1} is not {rows} finite rows of {len(names)}")
        data.append(block.T)
    return np.array(data)


NOISE_MATCH = 1e-3


def noise_sources(path, rows):
    """A .noise spectrum written as an ascii raw file with each device's part: frequency, the output density
    and {device path: density}, in V/rtHz. The devices' parts must add in power to the output."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as err:
        raise MeasureError(f"{path}: cannot read ({err.strerror})") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start, values = lines.index("Variables:") + 1, lines.index("Values:") + 1
        names = [lines[start + k].split("\t")[2] for k in range(count)]
        numbers = [float(v) for line in lines[values:] for v in line.split()]
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ascii raw file") from None
    if points != rows or len(numbers) != points * (count + 1) or names[:1] != ["frequency"]:
        raise MeasureError(f"{path}: {points} points of {count} vectors, expected {rows} from frequency")
    data = np.array(numbers).reshape(points, count + 1)
    if not np.array_equal(data[:, 0], np.arange(points)) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: points out of order or not finite")
    data = dict(zip(names, data[:, 1:].T))
    if "onoise_spectrum" not in data:
        raise MeasureError(f"{path}: no onoise_spectrum")
    parts = [n for n in data if n.startswith("onoise_") and n != "onoise_spectrum"]
    # a device's total is followed by its sources, each named after it
    devices = [n for n in parts if any(m.startswith(n + "_") for m in parts)]
    output = data["onoise_spectrum"]
    if not devices or not np.allclose(sum(data[n] ** 2 for n in devices), output ** 2, rtol=NOISE_MATCH, atol=0):
        raise MeasureError(f"{path}: the devices' noise does not add up to the output's")
    # onoise_n.xdut.xrg1.nr1: kind, then the instance path
    paths = [re.sub(r"^[a-z]\.", "", n[len("onoise_"):].lower()) if "." in n else n[len("onoise_"):].lower()
             for n in devices]
    if len(set(paths)) != len(paths):
        raise MeasureError(f"{path}: two devices with one instance path")
    return data["frequency"], output, dict(zip(paths, (data[n] for n in devices)))
