"""Model against the transistor chain, from one model bench run folder:
python3 tools/model_plot.py RUN_FOLDER PNG."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bandwidth import read_table  # noqa: E402


def main(folder, target):
    folder = Path(folder)
    corner = folder.name
    chain_wide = np.array(read_table(folder / "chain_wide.txt", 5))
    model_wide = np.array(read_table(folder / "model_wide.txt", 3))
    chain_narrow = np.array(read_table(folder / "chain_narrow.txt", 2))
    model_narrow = np.array(read_table(folder / "model_narrow.txt", 3))
    trim = dict(line.split(" = ") for line in (folder / "command.log").read_text().splitlines()
                if line.startswith(("trim_code = ", "trim_vfine_v = ")))

    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.semilogx(chain_wide[:, 0], 20 * np.log10(chain_wide[:, 3]), label="transistors, wide")
    axis.semilogx(model_wide[:, 0], 20 * np.log10(model_wide[:, 1]), "--", label="model, wide")
    label = f"CODE {int(float(trim['trim_code']))}, VFINE {float(trim['trim_vfine_v']):.3f} V"
    axis.semilogx(chain_narrow[:, 0], 20 * np.log10(chain_narrow[:, 1]), label=f"transistors, narrow, {label}")
    axis.semilogx(model_narrow[:, 0], 20 * np.log10(model_narrow[:, 1]), "--", label="model, narrow, same setting")
    axis.set(xlabel="frequency (Hz)", ylabel="transimpedance (dBOhm)", ylim=(50, 80),
             title=f"Real-number model against the transistors at {corner}")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    print(f"wrote {target}")


if __name__ == "__main__":
    main(*sys.argv[1:])
