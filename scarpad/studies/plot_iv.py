# ----------------------------------------------------------------------------
# plot_iv.py    PAD current against PAD voltage, from the study's CSV
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from scarpad import ScarpadError
from scarpad.studies.study_csv import read_columns

COLUMNS = ("pad_v", "dmin_sink_ma", "dmin_source_ma", "kit_sink_ma", "kit_source_ma")

# column, legend, colour, line style
CURVES = (
    ("dmin_sink_ma",   "odrv_dmin sink",   "tab:blue",   "-"),
    ("dmin_source_ma", "odrv_dmin source", "tab:blue",   "--"),
    ("kit_sink_ma",    "kit stage sink",   "tab:orange", "-"),
    ("kit_source_ma",  "kit stage source", "tab:orange", "--"),
)


def read_iv(path):
    """Columns of the sweep CSV by name, after its generator line."""
    return read_columns(path, COLUMNS, "sweep")


def plot_iv(csv_path, png_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    columns = read_iv(csv_path)
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for name, legend, colour, style in CURVES:
        axes.plot(columns["pad_v"], columns[name], color=colour, linestyle=style, label=legend)
    axes.set_xlim(columns["pad_v"][0], columns["pad_v"][-1])
    axes.set_ylim(bottom=0)
    axes.set_xlabel("PAD voltage (V)")
    axes.set_ylabel("PAD current (mA)")
    axes.set_title("PAD current at tt, 3.3 V supply")
    axes.grid(True, linewidth=0.5, alpha=0.5)
    axes.legend(loc="lower center")
    figure.tight_layout()
    figure.savefig(png_path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_iv", description="plot the study's PAD current sweep")
    parser.add_argument("csv", help="sweep CSV written by scarpad.studies.kit_odrv")
    parser.add_argument("png", help="image to write")
    arguments = parser.parse_args(argv)
    try:
        plot_iv(arguments.csv, arguments.png)
    except ScarpadError as error:
        print(f"plot_iv: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
