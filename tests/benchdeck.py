"""Runs a bench deck of benches/ on a stand-in front end from tests/cases/."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SERVO_HELD = re.compile(r"^\.include\s+\S*servo_held\.spice")


class DeckError(RuntimeError):
    pass


def figures(text):
    """Every 'name = number' line of an ngspice log, by name."""
    found = {}
    for name, value in re.findall(rf"(?m)^(\w+)\s+=\s+({NUMBER})(?:\s|$)", text):
        found.setdefault(name, []).append(float(value))
    return found


def assemble(bench, standin, params=""):
    """The bench deck with the stand-in ahead of the real cells.

    ngspice keeps the first definition of a subcircuit, so the stand-in's
    hp_frontend or hp_chain wins. Blocks that read the inner nets of the
    real cells, which a stand-in does not have, are dropped with their
    prints, and so is the servo's held state, which needs the real hp_servo."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    body, probes = [], False
    for line in lines[1:]:
        probes = line.startswith("* inner nets") or probes and line.strip() != ""
        if probes or SERVO_HELD.search(line):
            continue
        match = re.match(r"\.include\s+(\S+)", line)
        if match:
            line = f".include {(ROOT / 'benches' / match[1]).resolve()}"
        body.append(line)
    head = [lines[0], ".param vdd=1.8", params, ".temp 27", f".include {ROOT / 'tests' / 'cases' / standin}"]
    return "\n".join(head + body) + "\n"


def run(bench, standin, params=""):
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / f"{bench}.sp"
        deck.write_text(assemble(bench, standin, params))
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr
    if done.returncode or re.search(r"(?im)^error|failed", text):
        raise DeckError(text[-3000:])
    return figures(text)


def run_trim(netlist, params, folder):
    """benches/trim.sh as the sign-off tool calls it, with a header of our own.

    It runs in a copy of benches/ whose trim deck leaves out the servo's held
    state, as assemble() does."""
    header = Path(folder) / "header.spice"
    header.write_text(f"* test header\n.param vdd=1.8\n{params}\n.temp 27\n")
    copy = Path(folder) / "root"
    (copy / "benches").mkdir(parents=True, exist_ok=True)
    for source in (ROOT / "benches").glob("*"):
        if source.is_file():
            lines = source.read_text().splitlines(keepends=True)
            if source.name == "trim.sp":
                lines = [line for line in lines if not SERVO_HELD.search(line)]
            (copy / "benches" / source.name).write_text("".join(lines))
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder))
    return subprocess.run(["bash", "benches/trim.sh"], cwd=copy, env=environment, capture_output=True, text=True, timeout=600)
