"""Waveform tables written by wrdata."""

import math

from bench_log import NUMBER, Failure


def read_table(path, names):
    """Return the time column and the named columns of a wrdata file written with wr_vecnames."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise Failure(f"no file {path}")
    except OSError as error:
        raise Failure(f"cannot read {path}: {error}")

    # Check the header
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise Failure(f"{path} is empty")
    _, header = numbered[0]
    header = [name.lower() for name in header]
    if all(NUMBER.match(word) for word in header):
        raise Failure(f"{path}: no column names on the first line (set wr_vecnames before wrdata)")
    twice = sorted({name for name in header if header.count(name) > 1})
    if twice:
        hint = " (set wr_singlescale before wrdata)" if "time" in twice else ""
        raise Failure(f"{path}: column {', '.join(twice)} given twice{hint}")
    wanted = ["time", *(name.lower() for name in names)]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise Failure(f"{path}: no column {', '.join(missing)} (columns: {' '.join(header)})")

    # Read the rows
    rows = []
    for number, words in numbered[1:]:
        where = f"{path}:{number}"
        if len(words) != len(header):
            raise Failure(f"{where}: {len(words)} values for {len(header)} columns")
        for word in words:
            if not NUMBER.match(word) or not math.isfinite(float(word)):
                raise Failure(f"{where}: '{word}' is not a number")
        rows.append((number, [float(word) for word in words]))
    if len(rows) < 2:
        raise Failure(f"{path}: {len(rows)} samples, too few for a waveform")

    # Check the time order
    index = header.index("time")
    for (_, earlier), (number, later) in zip(rows, rows[1:]):
        if not later[index] > earlier[index]:
            raise Failure(f"{path}:{number}: time {later[index]!r} does not follow {earlier[index]!r}")

    times = [row[index] for _, row in rows]
    columns = {name: [row[header.index(name.lower())] for _, row in rows] for name in names}
    return times, columns
