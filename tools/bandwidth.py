"""Frequency-response tables and their -3 dB bandwidth."""

import math
from pathlib import Path


def read_table(path, columns, positive_start=True):
    """Rows of a whitespace table with exactly `columns` numbers each, whose
    first column (frequency or time) rises and, with positive_start, starts
    above zero.

    Lines starting with '#' and ngspice's header line of vector names are
    skipped. Anything else that doesn't parse raises ValueError, so a
    truncated or garbled file never yields a figure."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if not rows and number == 1:
                continue
            raise ValueError(f"{path}:{number}: not a row of numbers: {text!r}") from None
        if len(values) != columns:
            raise ValueError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: value is not finite: {text!r}")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    first = [row[0] for row in rows]
    if any(low >= high for low, high in zip(first, first[1:])):
        raise ValueError(f"{path}: the first column does not rise")
    if positive_start and first[0] <= 0:
        raise ValueError(f"{path}: the first column does not start above zero")
    return rows


def bandwidth_hz(frequencies, magnitudes, drop_db=3.0):
    """First frequency where the magnitude falls drop_db below its value at
    the lowest frequency, interpolated linearly in dB over log frequency."""
    if len(frequencies) != len(magnitudes) or len(frequencies) < 2:
        raise ValueError("need matching frequency and magnitude lists")
    if any(magnitude <= 0 for magnitude in magnitudes):
        raise ValueError("magnitudes must be positive")
    levels = [20 * math.log10(magnitude) for magnitude in magnitudes]
    target = levels[0] - drop_db
    for index in range(1, len(levels)):
        if levels[index] <= target:
            low_f, high_f = frequencies[index - 1], frequencies[index]
            low_l, high_l = levels[index - 1], levels[index]
            share = (low_l - target) / (low_l - high_l)
            return 10 ** (math.log10(low_f) + share * (math.log10(high_f) - math.log10(low_f)))
    raise ValueError(f"the response never falls {drop_db} dB below its start")


def error_pct(value, reference):
    """Absolute error of value against reference, in % of the reference."""
    if reference == 0:
        raise ValueError("reference is zero")
    return 100 * abs(value - reference) / abs(reference)
