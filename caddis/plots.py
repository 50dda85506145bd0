"""Plots for the datasheet, made from a loop run's folder.

    python3 -m caddis.plots RUN_FOLDER doc/

RUN_FOLDER is the folder of one `loop` bench run (it holds responses.txt and
settling/waves.txt). The plots say which run made them.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from caddis import design, loop, measure


def read_responses(path):
    """Phase error at each reference edge of a loop bench's step run, its model step run and the
    designed response (columns of responses.txt, in seconds). A missing file, a short file or
    one without three columns is an error; a model column of NaN means no model run."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    values = np.loadtxt(path, ndmin=2)
    if values.shape[1] != 3 or values.shape[0] < 2:
        raise measure.MeasureError(f"{path}: {values.shape[0]} rows of {values.shape[1]} columns, "
                                   "expected three columns")
    if not (np.all(np.isfinite(values[:, 0])) and np.all(np.isfinite(values[:, 2]))):
        raise measure.MeasureError(f"{path}: the transistor or designed response holds no number")
    return values[:, 0], values[:, 1], values[:, 2]


def step_response(path_in, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    transistors, modelled, designed = read_responses(path_in)
    cycles = np.arange(transistors.size)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(cycles, transistors * 1e9, color="C0", label="transistors")
    if np.all(np.isfinite(modelled)):
        axes.plot(cycles, modelled * 1e9, color="C1", label="model")
    axes.plot(cycles, designed * 1e9, color="0.3", linestyle="--", label="designed")
    axes.axhline(0, color="0.8", linewidth=0.8, zorder=0)
    axes.set_xlabel("reference cycle after the step")
    axes.set_ylabel("phase error (ns)")
    axes.set_title(title, fontsize=9)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def lock_transient(folder, vdd, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, signals = measure.read_wrdata(Path(folder) / "waves.txt", columns=loop.WAVE_COLUMNS)
    ref_edges = measure.crossings(time, signals[0], vdd / 2, "rise")
    out_edges = measure.crossings(time, signals[2], vdd / 2, "rise")
    error = measure.grid_error(out_edges, 1 / loop.F_TARGET, out_edges)
    cycles = ref_edges[(ref_edges >= out_edges[0]) & (ref_edges <= out_edges[-1])]
    means = measure.interval_means(out_edges, error, cycles)
    means -= means[-max(1, means.size // 4):].mean()
    samples = ref_edges[ref_edges + 5e-9 < time[-1]] + 5e-9
    codes = loop.fine_codes(time, signals[5:13], samples, vdd / 2)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 5), dpi=100)
    upper.plot(cycles[:-1] * 1e6, means * 1e9, color="C0")
    upper.axhspan(-design.SETTLE_BAND_S * 1e9, design.SETTLE_BAND_S * 1e9, color="0.9", zorder=0)
    upper.set_ylabel("output time error (ns)")
    upper.set_title(title, fontsize=9)
    lower.step(samples * 1e6, codes, where="post", color="C1")
    lower.set_ylabel("fine code")
    lower.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="folder of one loop bench run")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--label", default="loop bench, tt, schematic", help="names the run in the titles")
    parser.add_argument("--vdd", type=float, default=1.8)
    arguments = parser.parse_args(argv)
    try:
        step_response(arguments.run / "responses.txt",
                      f"1 ns phase step from lock, N = 7.5 ({arguments.label})", arguments.out / "step_response.png")
        lock_transient(arguments.run / "settling", arguments.vdd,
                       f"Settling run from preset codes, N = 7.5 ({arguments.label}, DCO and divider model)",
                       arguments.out / "lock_transient.png")
    except (OSError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
