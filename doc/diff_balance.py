# ----------------------------------------------------------------------------
# diff_balance.py  grulna_diff gain and balance plot from a sign-off run
# ----------------------------------------------------------------------------

import argparse
import datetime
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402

DEFAULT = "build/signoff/grulna_diff"
COMMAND = "signoff run signoff/grulna_diff.toml"
LIMITS  = ROOT / "signoff/grulna_diff.limits.toml"
LOADS   = ["150f", "350f"]


def read_balance(run, corner, load):
    folder = f"{corner}_cload_{load}"
    path = plots.run_file(run, "ac", folder, "balance.txt")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 6:
        raise plots.FigureError(f"{path}: expected three vectors over frequency")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5], path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=DEFAULT)
    run = ROOT / parser.parse_args().run
    corners, rows = plots.read_limits(LIMITS)

    figure, axes = plt.subplots(3, 1, figsize=(plots.WIDTH_IN, 8.4), sharex=True)
    dates = []
    for index, (corner, label) in enumerate(corners):
        for load, style in zip(LOADS, ["-", "--"]):
            freq, gain, amplitude, phase, path = read_balance(run, corner, load)
            dates.append(datetime.date.fromtimestamp(path.stat().st_mtime))
            kwargs = dict(color=plots.COLOURS[index], linestyle=style, linewidth=1.2,
                          label=f"{label}, {load}F a side")
            axes[0].plot(freq / 1e9, gain, **kwargs)
            axes[1].plot(freq / 1e9, amplitude, **kwargs)
            axes[2].plot(freq / 1e9, phase, **kwargs)

    plots.mark_limit(axes[0], rows["gain_4p5"]["min"], "20 dB at 4.5 GHz")
    plots.mark_limit(axes[1], rows["amp_imbalance"]["max"], "limit")
    plots.mark_limit(axes[2], rows["phase_imbalance"]["max"], "limit")
    axes[0].set_ylabel("differential gain (dB)")
    axes[1].set_ylabel("amplitude imbalance (dB)")
    axes[2].set_ylabel("phase from 180 (deg)")
    axes[2].set_xlabel("frequency (GHz)")
    for axis in axes:
        axis.grid(True, color="0.85")
    axes[0].legend(fontsize=7, ncol=2)
    figure.text(0.01, 0.008,
                f"Schematic of grulna_diff with estimated wire loads, the digitizer load and the "
                f"pin models. From {COMMAND}, simulated on {max(dates).isoformat()}.",
                fontsize=8, color="0.3", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    plots.save(figure, "grulna_diff_balance.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
