"""Datasheet curves, run as the sign-off tool's command bench 'curves' by
make plots. Writes doc/img/*.png from fresh ngspice runs at the bench's corner."""

import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FOLDER = Path(os.environ["SIGNOFF_DIR"])
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")

HEAD = f"""* curves
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/benches/chain.spice
.include {ROOT}/benches/fixture.spice
xdut VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_frontend
.include {ROOT}/benches/servo_held.spice
"""
AC_SOURCE = "isig VDD IIN dc 0 ac 1"


def run(name, params, source, analysis, vectors):
    deck = FOLDER / f"{name}.sp"
    deck.write_text(f"{HEAD}{params}\n{source}\n.control\nset num_threads=1\nset wr_singlescale\n{analysis}\n"
                    f"wrdata {name}.txt {' '.join(vectors)}\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=FOLDER, capture_output=True, text=True, timeout=600)
    if done.returncode or "rror" in done.stdout + done.stderr:
        sys.exit(f"curves: {name} failed\n{(done.stdout + done.stderr)[-2000:]}")
    return np.loadtxt(FOLDER / f"{name}.txt", ndmin=2)


def transimpedance():
    figure, axis = plt.subplots(figsize=(6, 3.6))
    data = run("ac_wide", ".param range_bit=0", AC_SOURCE, "ac dec 40 1k 1g", ["vdb(out)"])
    axis.semilogx(data[:, 0], data[:, 1], label="wide range")
    for code, vfine in ((0, 0), (4, 0.6), (7, 1.8)):
        data = run(f"ac_narrow_{code}", f".param range_bit=1 code={code} vfine={vfine}", AC_SOURCE,
                   "ac dec 40 1k 1g", ["vdb(out)"])
        axis.semilogx(data[:, 0], data[:, 1], label=f"narrow, CODE {code}, VFINE {vfine} V")
    axis.set(xlabel="frequency (Hz)", ylabel="transimpedance (dBOhm)", ylim=(40, 80), title=f"Transimpedance at {CORNER}")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, "transimpedance")


def noise():
    figure, axis = plt.subplots(figsize=(6, 3.6))
    data = run("noise", ".param range_bit=1 code=4 vfine=0.6", AC_SOURCE,
               "noise v(out) isig dec 20 1k 10meg\nsetplot previous", ["inoise_spectrum"])
    axis.loglog(data[:, 0], data[:, 1] * 1e12)
    axis.set(xlabel="frequency (Hz)", ylabel="input noise (pA/rtHz)", title=f"Narrow-range input noise at {CORNER}, CODE 4, VFINE 0.6 V")
    axis.grid(True, which="both", alpha=0.3)
    save(figure, "noise")


def step():
    figure, axis = plt.subplots(figsize=(6, 3.6))
    data = run("step", ".param range_bit=0", "isig VDD IIN dc 0 pwl(0 0 1u 0 1.002u 50u 2u 50u 2.002u 0)",
               "tran 0.5n 3u 0 1n", ["v(out)"])
    axis.plot(data[:, 0] * 1e6, data[:, 1])
    axis.set(xlabel="time (us)", ylabel="OUT (V)", title=f"50 uA photocurrent pulse, wide range, at {CORNER}")
    axis.grid(True, alpha=0.3)
    save(figure, "step")


def tuning():
    figure, axis = plt.subplots(figsize=(6, 3.6))
    voltages = np.linspace(0, 1.8, 7)
    every = []
    for code in range(8):
        reach = []
        for vfine in voltages:
            data = run(f"tune_{code}", f".param range_bit=1 code={code} vfine={vfine:.2f}", AC_SOURCE,
                       "ac dec 100 10k 20meg\nmeas ac reference find vdb(out) at=10k\n"
                       "meas ac corner_hz when vdb(out)=reference-3 fall=1\nlet bandwidth = corner_hz + 0*frequency", ["bandwidth"])
            reach.append(data[0, 1])
        every += reach
        axis.plot(voltages, np.array(reach) / 1e6, marker="o", markersize=3, label=f"CODE {code}")
    axis.axhspan(1.9, 2.1, color="grey", alpha=0.2)
    axis.set(xlabel="VFINE (V)", ylabel="narrow-range bandwidth (MHz)", title=f"Bank tuning at {CORNER}")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, "tuning")
    print(f"tuning_low_mhz = {min(every) / 1e6:.4f}")
    print(f"tuning_high_mhz = {max(every) / 1e6:.4f}")


def save(figure, name):
    figure.tight_layout()
    path = ROOT / "doc" / "img" / f"{name}_{CORNER}.png"
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    # Every curve at tt; the tuning curves also at the other corners asked for.
    if CORNER == "tt":
        transimpedance()
        noise()
        step()
    tuning()
