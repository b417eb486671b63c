# ----------------------------------------------------------------------------
# wakeup.py  wake-up curve of the datasheet from a sign-off run
# ----------------------------------------------------------------------------

import argparse
import pathlib
import shutil
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from grulna.ngspice import OSDI_FILES, NgspiceError, kit_models, run_batch  # noqa: E402

DEFAULT = "build/signoff/grulna"
COMMAND = "signoff run signoff/grulna.toml"
WINDOW  = (655.556e-12, 1788.889e-12)
SCALE   = {"u": 1e-6, "n": 1e-9, "p": 1e-12}


class PlotError(RuntimeError):
    pass


# The sign-off deck is run again with its waveforms written out, because the
# bench itself keeps none.
def timeline(text):
    """EN edge, on time and burst period from the deck's .param lines."""
    values = {}
    for line in text.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0] == ".param" and words[1] in ("ten", "ton", "burst"):
            number = words[2]
            values[words[1]] = float(number[:-1]) * SCALE[number[-1]] if number[-1] in SCALE \
                else float(number)
    if len(values) != 3:
        raise PlotError("the deck does not give ten, ton and burst")
    return values["ten"], values["ton"], values["burst"]


def rerun(run, corner, work):
    source = pathlib.Path(run) / "spec" / "enable" / corner
    deck = source / "run.sp"
    if not deck.is_file():
        raise PlotError(f"no enable run at {corner} in {run}")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    shutil.copy(source / "cells.spice", work)
    lines = deck.read_text().splitlines()
    index = next((k for k, line in enumerate(lines) if line.startswith("tran ")), None)
    if index is None:
        raise PlotError(f"{deck} has no tran line")
    lines.insert(index + 1, "wrdata wakeup.txt @l.xdut.xle.l1[i] v(vout) v(src)")
    (work / "run.sp").write_text("\n".join(lines) + "\n")
    (work / ".spiceinit").write_text("".join(f"osdi '{kit_models() / 'osdi' / name}'\n"
                                             for name in OSDI_FILES))
    run_batch(work, "run.sp", "run.log")
    return waveforms(work)


def waveforms(work):
    """EN timeline and the waveforms of the rerun in `work`."""
    table = np.loadtxt(work / "wakeup.txt")
    if table.ndim != 2 or table.shape[1] != 6 or len(table) < 100:
        raise PlotError("wakeup.txt is not a table of three waveforms")
    edges = timeline((work / "run.sp").read_text())
    return edges, (table[:, 0], table[:, 1], table[:, 3], table[:, 5])


def curves(edges, time, ie1, vout, src):
    TEN, TON, BURST = edges
    phase = time - TEN - BURST * np.floor((time - TEN) / BURST)
    after = (time >= TEN) & (time <= TEN + TON)
    gap = after & (phase > 20e-9)
    bursts, gains = [], []
    for k in range(int(round(TON / BURST))):
        start = TEN + k * BURST
        inside = (time > start + WINDOW[0]) & (time < start + WINDOW[1])
        if np.count_nonzero(inside) < 10:
            raise PlotError(f"burst {k} holds too few points")
        out = np.trapezoid(vout[inside] ** 2, time[inside])
        emf = np.trapezoid(src[inside] ** 2, time[inside])
        bursts.append(start - TEN)
        gains.append(10 * np.log10(4 * out / emf))
    return time[gap] - TEN, ie1[gap], np.array(bursts), np.array(gains)


def main():
    parser = argparse.ArgumentParser(description="wake-up curve of the datasheet")
    parser.add_argument("run", nargs="?", default=DEFAULT)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "doc" / "wakeup.png"))
    parser.add_argument("--reuse", action="store_true",
                        help="plot the waveforms of the last rerun again")
    args = parser.parse_args()

    work = ROOT / "build" / "wakeup"
    edges, waves = waveforms(work) if args.reuse else rerun(args.run, args.corner, work)
    t_ic, ic, t_gain, gain = curves(edges, *waves)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(9, 6), sharex=True)
    top.plot(1e6 * t_ic, 1e3 * ic, ".", markersize=2, color="black")
    top.axhspan(0.98e3 * ic[-1], 1.02e3 * ic[-1], color="0.9")
    top.set_ylabel("Q1 emitter current (mA)")
    bottom.plot(1e6 * t_gain, gain, "o-", markersize=3, color="tab:red")
    bottom.axhspan(gain[-1] - 0.5, gain[-1] + 0.5, color="0.9")
    bottom.set_ylim(gain[-1] - 10, gain[-1] + 3)
    bottom.set_ylabel("tone gain at 4.5 GHz (dB)")
    bottom.set_xlabel("time after EN rises (µs)")
    for axis in (top, bottom):
        axis.grid(True, color="0.85")
    figure.text(0.01, 0.005, f"grulna_core, extracted, {args.corner}: enable bench of {COMMAND}, "
                "rerun with waveforms (doc/wakeup.py). Shaded: 2 % of final current, 0.5 dB of "
                "final gain.", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(args.out, dpi=100)
    print(args.out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, NgspiceError, OSError, ValueError) as error:
        print(f"wakeup: {error}", file=sys.stderr)
        sys.exit(1)
