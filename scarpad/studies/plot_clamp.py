# ----------------------------------------------------------------------------
# plot_clamp.py    igg and the kit's input protection over the pulse
# ----------------------------------------------------------------------------

import argparse
import sys

from scarpad import ScarpadError
from scarpad.studies.study_csv import read_columns

COLUMNS = ("time_ns", "igg_pad_v", "igg_core_v", "igg_pad_ma", "kit_pad_v", "kit_core_v", "kit_pad_ma")


def read_clamp(path):
    """Columns of the pulse CSV by name, after its generator line."""
    return read_columns(path, COLUMNS, "pulse")


def plot_clamp(csv_path, png_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    columns = read_clamp(csv_path)
    time_us = [value / 1000 for value in columns["time_ns"]]
    figure, (voltage_axes, current_axes) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.6), dpi=100)
    for owner, colour in (("igg", "tab:red"), ("kit", "tab:blue")):
        voltage_axes.plot(time_us, columns[f"{owner}_pad_v"], color=colour, linestyle="--", label=f"{owner} PAD")
        voltage_axes.plot(time_us, columns[f"{owner}_core_v"], color=colour, label=f"{owner} CORE")
        current_axes.plot(time_us, columns[f"{owner}_pad_ma"], color=colour, label=f"{owner}")
    voltage_axes.axhline(-1.2, color="black", linewidth=0.8, linestyle=":", label="CORE limit")

    current_axes.set_xlim(time_us[0], time_us[-1])
    voltage_axes.set_ylabel("voltage (V)")
    current_axes.set_ylabel("current out of PAD (mA)")
    current_axes.set_xlabel("time (µs)")
    voltage_axes.set_title("igg and the kit's input protection, -3 V pulse from 50 Ω, tt")
    for axes in (voltage_axes, current_axes):
        axes.grid(True, linewidth=0.5, alpha=0.5)
        axes.legend(loc="center", bbox_to_anchor=(0.5, 0.4), fontsize="small")
    figure.tight_layout()
    figure.savefig(png_path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_clamp", description="plot igg and the kit over the pulse")
    parser.add_argument("csv", help="pulse CSV written by scarpad.studies.kit_igg")
    parser.add_argument("png", help="image to write")
    arguments = parser.parse_args(argv)
    try:
        plot_clamp(arguments.csv, arguments.png)
    except ScarpadError as error:
        print(f"plot_clamp: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
