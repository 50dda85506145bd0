"""Band edges of the DCO per range code, from dco bench runs.

    python3 -m caddis.plot_dco RUN_FOLDER [RUN_FOLDER ...] doc/plots/dco_tuning_ranges.png

Each RUN_FOLDER is the folder of one dco bench run (it holds run.log), for example
build/signoff/caddis.sim.dco/spec/dco/tt_temp_-40. One panel is drawn per folder.
"""

import argparse
import re
import sys
from pathlib import Path

HEADER = ["range", "band", "f_fine0_ghz", "f_fine255_ghz"]
NUMBER = r"[-+]?\d+(\.\d*)?([eE][-+]?\d+)?"


class TableError(Exception):
    pass


def range_table(log_text):
    """Rows (range, band, f_fine0_ghz, f_fine255_ghz) of the bench's range table."""
    lines = log_text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.split() == HEADER)
    except StopIteration:
        raise TableError("the log has no range table") from None

    rows = []
    for line in lines[start + 1:]:
        fields = line.split()
        if len(fields) != 4 or not all(re.fullmatch(NUMBER, field) for field in fields):
            break
        code, band = int(float(fields[0])), int(float(fields[1]))
        low, high = float(fields[2]), float(fields[3])
        if not (0 <= code <= 7 and 0 <= band <= 15) or not 0 < low < high:
            raise TableError(f"row out of range in the range table: {line.strip()}")
        rows.append((code, band, low, high))

    codes = {row[0] for row in rows}
    if codes != set(range(8)):
        raise TableError(f"the range table covers range codes {sorted(codes)}, expected 0 to 7")
    for code in range(8):
        bands = {row[1] for row in rows if row[0] == code}
        if not {0, 15} <= bands:
            raise TableError(f"range code {code} lacks band 0 or band 15")
    return rows


def run_label(folder):
    """Corner and temperature from the first line of the run's deck, or the folder's name."""
    deck = Path(folder) / "run.sp"
    if deck.is_file():
        first = deck.read_text().splitlines()[0].lstrip("* ").strip()
        if first:
            return first
    return Path(folder).name


def draw(panels, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes_list = plt.subplots(1, len(panels), figsize=(3.2 * len(panels), 3.6), dpi=90,
                                     sharey=True, squeeze=False)
    for axes, (label, rows) in zip(axes_list[0], panels):
        axes.axhspan(0.5, 0.8, color="0.9", zorder=0)
        for code, band, low, high in rows:
            x = code + band / 17
            axes.plot([x, x], [low, high], color=plt.cm.viridis(code / 7), linewidth=1.5)
        axes.set_xticks(range(8))
        axes.set_xlabel("range code (bands 0 to 15 left to right)", fontsize=8)
        axes.set_title(label, fontsize=8)
    axes_list[0][0].set_ylabel("frequency, fine 0 to 255 (GHz)", fontsize=8)
    figure.suptitle("dco bench, schematic with estimated wire loads", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)

    panels = []
    for folder in args.folders:
        log = folder / "run.log"
        if not log.is_file():
            print(f"no run.log in {folder}", file=sys.stderr)
            return 1
        try:
            panels.append((run_label(folder), range_table(log.read_text(errors="replace"))))
        except TableError as error:
            print(f"{log}: {error}", file=sys.stderr)
            return 1
    draw(panels, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
