"""Plots for the datasheet, made from a loop run's folder.

    python3 -m caddis.plots RUN_FOLDER doc/

RUN_FOLDER is the folder of one `loop` bench run (it holds blocks/dco/dco.log and
settling/waves.txt). The plots say which run made them.
"""

import argparse
import re
import sys
from pathlib import Path


from caddis import loop, measure


def band_table(log_text):
    """Rows `band f_fine0_ghz f_fine255_ghz` printed by the dco bench, as a list of tuples."""
    rows = []
    lines = log_text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.split() == ["band", "f_fine0_ghz", "f_fine255_ghz"])
    except StopIteration:
        raise measure.MeasureError("the dco log has no band table") from None
    for line in lines[start + 1:]:
        fields = line.split()
        if len(fields) != 3 or not re.fullmatch(r"\d+", fields[0]):
            break
        rows.append((int(fields[0]), float(fields[1]), float(fields[2])))
    if len(rows) != 16 or [row[0] for row in rows] != list(range(16)):
        raise measure.MeasureError(f"the dco log's band table has {len(rows)} rows, expected bands 0 to 15")
    return rows


def tuning_curves(rows, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band, low, high in rows:
        axes.plot([0, 255], [low, high], color=plt.cm.viridis(band / 15), linewidth=1.2)
        axes.annotate(str(band), (255, high), fontsize=7, xytext=(3, -2), textcoords="offset points")
    axes.axhspan(0.5, 0.8, color="0.9", zorder=0, label="0.5 to 0.8 GHz")
    axes.set_xlabel("fine code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(0, 275)
    axes.set_title(title, fontsize=9)
    axes.legend(loc="upper left", fontsize=8)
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
    upper.axhspan(-loop.SETTLE_BAND_S * 1e9, loop.SETTLE_BAND_S * 1e9, color="0.9", zorder=0)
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
        rows = band_table((arguments.run / "blocks" / "dco" / "dco.log").read_text())
        tuning_curves(rows, f"DCO bands, fine code 0 and 255 ({arguments.label})", arguments.out / "dco_tuning.png")
        lock_transient(arguments.run / "settling", arguments.vdd,
                       f"Settling run from preset codes, N = 7.5 ({arguments.label}, DCO and divider model)",
                       arguments.out / "lock_transient.png")
    except (OSError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
