"""make sim from a fresh clone builds what it needs before its first bench."""

import re
import subprocess

from benchdeck import ROOT


def test_make_sim_first_bench_from_fresh_clone(tmp_path):
    clone = tmp_path / "clone"
    subprocess.run(["git", "clone", "-q", str(ROOT), str(clone)], check=True, timeout=120)
    benches = re.search(r"^SIM_BENCHES = (.+)$", (clone / "Makefile").read_text(), re.M)
    assert benches, "the Makefile names no SIM_BENCHES"
    first = benches[1].split()[0]
    done = subprocess.run(["make", "sim", f"SIM_BENCHES={first}"], cwd=clone, capture_output=True, text=True,
                          timeout=900)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    assert f"{first} tt:" in done.stdout
