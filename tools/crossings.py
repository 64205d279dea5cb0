"""Writes doc/crossings.rst from the logs of `make crossings`.

Each log, CONFIG.CROSSING.log, holds the rows that one `signoff sim` call
printed at one crossing. The table quotes the sign-off tool's figure and
verdict for every row."""

import re
import sys
import tomllib
from pathlib import Path

ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

CORNERS = Path(__file__).resolve().parents[1] / "crossings" / "corners.toml"


def crossings(corners=CORNERS):
    """Each crossing's name and what it is, in the order of crossings/corners.toml."""
    with open(corners, "rb") as file:
        entries = tomllib.load(file)["corner"]
    return {entry["name"]: f"{entry['process']}, {entry['vdd']:.2f} V, {entry['temp']} C, "
                           f"{entry.get('res', 'typical')} R and C"
            for entry in entries}


def read(log):
    """Row name to (figure text, verdict) for one crossing's log."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = ROW.match(line)
        if not match:
            continue
        name, verdict, rest = match.groups()
        if verdict.startswith("not measured"):
            found[name] = ("no value", "not measured")
            continue
        number = NUMBER.match(rest)
        if not number:
            raise SystemExit(f"crossings: no figure in '{line}' of {log}")
        found[name] = (f"{float(number[0]):.4g}", verdict)
    if not found:
        raise SystemExit(f"crossings: {log} holds no row; the run did not finish")
    return found


def netlists(folder):
    """What each configuration simulated, from the last line of its runs."""
    found = set()
    for log in sorted(Path(folder).glob("*.log")):
        for line in Path(log).read_text().splitlines():
            if line.startswith("Not a sign-off."):
                config = log.name.split(".")[0]
                found.add(f"{config}: {line.removeprefix('Not a sign-off.').split(';')[0].strip()}")
    return sorted(found)


def gather(folder, name):
    """Every row printed at one crossing, keyed by configuration and row."""
    logs = sorted(Path(folder).glob(f"*.{name}.log"))
    if not logs:
        raise SystemExit(f"crossings: no log of {name} in {folder}")
    found = {}
    for log in logs:
        config = log.name.split(".")[0]
        found.update({(config, row): result for row, result in read(log).items()})
    return found


def labelled(folder, names):
    """Each crossing's rows, a row that the chain and the macro both print
    carrying its configuration's name."""
    gathered = {name: gather(folder, name) for name in names}
    configs = {}
    for found in gathered.values():
        for config, row in found:
            configs.setdefault(row, set()).add(config)
    return {name: {(row if len(configs[row]) == 1 else f"{row} ({config})"): result
                   for (config, row), result in found.items()}
            for name, found in gathered.items()}


def table(folder, names):
    results = labelled(folder, names)
    rows = []
    for found in results.values():
        rows += [row for row in found if row not in rows]

    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row"]
    lines += [f"     - {name}" for name in names]
    for row in rows:
        lines.append(f"   * - {row}")
        for name in names:
            figure, verdict = results[name].get(row, ("not run", ""))
            mark = "" if verdict.startswith("met") or not verdict else f" ({verdict})"
            lines.append(f"     - {figure}{mark}")
    misses = [(row, name) for name in names for row, (_, verdict) in results[name].items() if not verdict.startswith("met")]
    return lines, misses


def outcome(folder, names):
    """One sentence for each crossing that has a row not met."""
    sentences = []
    for name, found in labelled(folder, names).items():
        missed = [row for row, (_, verdict) in found.items()
                  if not verdict.startswith("met") and not verdict.startswith("not measured")]
        void = [row for row, (_, verdict) in found.items() if verdict.startswith("not measured")]
        parts = []
        if missed:
            parts.append(f"{', '.join(missed)} missed")
        if void:
            parts.append(f"{', '.join(void)} gave no value")
        if parts:
            sentences.append(f"At {name}, {' and '.join(parts)}.")
    return sentences


def main(folder, names):
    known = crossings()
    unknown = [name for name in names if name not in known]
    if unknown:
        raise SystemExit(f"crossings: unknown crossing {' '.join(unknown)}")
    lines, _ = table(folder, names)
    out = [
        "Crossings",
        "=========",
        "",
        "This file is written by tools/crossings.py from the logs of ``make crossings``,",
        "which runs the chain's benches (crossings/humanpulse.toml), the macro's two",
        "AC benches on its whole extraction (crossings/hp_frontend.toml) and each drawn",
        "cell's own bench (crossings/hp_tia.toml and so on) at the crossings below,",
        "beyond the five sign-off corners. A row that the chain and the macro both",
        "print carries the configuration's name. Each figure and verdict is the sign-off",
        "tool's own, against the same limits as at the corners, on the netlists that",
        "its runs name:",
        "",
    ]
    out += [f"- {line}" for line in netlists(folder)]
    sentences = outcome(folder, names)
    out += [""]
    if sentences:
        out += ["These rows do not hold at the crossings:", ""]
        out += [f"- {sentence}" for sentence in sentences]
    else:
        out += ["Every row was met at every crossing."]
    out += [
        "",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Process, supply, temperature, passives",
    ]
    for name in names:
        out += [f"   * - {name}", f"     - {known[name]}"]
    out += ["", "Figures, with any verdict other than met in parentheses:", ""] + lines + [""]
    sys.stdout.write("\n".join(out))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
