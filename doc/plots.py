"""Datasheet plots from named `signoff sim` runs: codes and error over temperature, the mismatch
spread and a wake-up waveform. Each plot names its run in its title."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

TEMPS_C = list(range(-20, 111, 10))
CORNERS = ["tt", "ss_cold", "ff_hot"]
WAKE_COLUMNS = ["pd", "done", "i_ptat", "i_ctat"]


def code_name(temp_c):
    return f"code_m{-temp_c}" if temp_c < 0 else f"code_{temp_c}"


def sweep_codes(log_text):
    """The 14 codes of one sweep run, coldest first."""
    names = [code_name(t) for t in TEMPS_C]
    figures = measure.read_figures(log_text, names)
    return np.array([figures[name] for name in names])


def mismatch_errors(log_texts):
    """err_c of every mismatch sample; a sample that printed none is an error."""
    return np.array([measure.read_figures(text, ["err_c"])["err_c"] for text in log_texts])


def read_wake(path):
    """Time and the four wake vectors from the wake bench's wrdata file (pairs of columns)."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(WAKE_COLUMNS) or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected {2 * len(WAKE_COLUMNS)} finite columns")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(WAKE_COLUMNS)}


def plot_sweep(pyplot, folder, label, out):
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner in CORNERS:
        codes = sweep_codes((folder / "spec" / "sweep" / corner / "command.log").read_text())
        errors = measure.two_point_errors(TEMPS_C, codes)
        top.plot(TEMPS_C, codes, "o-", ms=3, label=corner)
        bottom.plot(TEMPS_C, errors, "o-", ms=3, label=corner)
    top.set_ylabel("code")
    top.legend()
    top.grid(alpha=0.3)
    bottom.axhline(2.5, color="gray", ls="--")
    bottom.axhline(-2.5, color="gray", ls="--")
    bottom.set_ylabel("error after two-point fit (C)")
    bottom.set_xlabel("temperature (C)")
    bottom.grid(alpha=0.3)
    top.set_title(f"Code and error, extracted array ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def plot_mismatch(pyplot, folder, label, out):
    logs = sorted((folder / "spec" / "mismatch").glob("*/command.log"))
    if not logs:
        raise FileNotFoundError(f"no mismatch samples under {folder}")
    errors = mismatch_errors([path.read_text() for path in logs])
    mean, sigma = errors.mean(), errors.std(ddof=1)
    figure, axes = pyplot.subplots(figsize=(6, 3))
    axes.hist(errors, bins=np.arange(-5, 5.01, 0.5), color="tab:blue", alpha=0.8)
    for edge in (mean - 3 * sigma, mean + 3 * sigma):
        axes.axvline(edge, color="tab:red", ls="--")
    for limit in (-4, 4):
        axes.axvline(limit, color="gray")
    axes.set_xlabel("worst error of a sample after its two-point fit (C)")
    axes.set_ylabel("samples")
    axes.set_title(f"{errors.size} mismatch samples at tt, mean {mean:+.2f} C, sigma {sigma:.2f} C ({label})",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def plot_wake(pyplot, folder, label, out):
    time, vectors = read_wake(folder / "spec" / "wake" / "tt" / "wake_wave.txt")
    shown = time <= 60e-6
    figure, (logic, currents) = pyplot.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    logic.plot(1e6 * time[shown], vectors["pd"][shown], label="PD")
    logic.plot(1e6 * time[shown], vectors["done"][shown] + 1.4, label="DONE (offset 1.4 V)")
    logic.set_ylabel("V")
    logic.legend(loc="upper right", fontsize=8)
    # the ammeters read the sources' sinking current as negative
    currents.plot(1e6 * time[shown], -1e6 * vectors["i_ptat"][shown], label="PTAT, 8 I_P")
    currents.plot(1e6 * time[shown], -1e6 * vectors["i_ctat"][shown], label="CTAT, I_C")
    currents.set_ylabel("uA")
    currents.set_xlabel("time (us)")
    currents.legend(loc="upper right", fontsize=8)
    logic.set_title(f"Wake from a cold supply and sleeps of 1 and 4 us, tt ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", type=Path, help="signoff sim output folder of the sweep at tt, ss_cold, ff_hot")
    parser.add_argument("--mismatch", type=Path, help="signoff sim output folder of the mismatch run")
    parser.add_argument("--wake", type=Path, help="signoff sim output folder of the wake run at tt")
    parser.add_argument("--label", required=True, help="the run, as the plot's title names it")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    if args.sweep:
        plot_sweep(pyplot, args.sweep, args.label, ROOT / "doc" / "code_error.png")
    if args.mismatch:
        plot_mismatch(pyplot, args.mismatch, args.label, ROOT / "doc" / "mismatch.png")
    if args.wake:
        plot_wake(pyplot, args.wake, args.label, ROOT / "doc" / "wake.png")


if __name__ == "__main__":
    main()
