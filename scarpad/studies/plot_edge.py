# ----------------------------------------------------------------------------
# plot_edge.py    rclamp current and trigger node on the supply edge
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from scarpad import ScarpadError
from scarpad.studies.study_csv import read_columns

COLUMNS = ("time_ns", "clamp_ma", "trigger_v", "vdd_v")


def read_edge(path):
    """Columns of the edge CSV by name, after its generator line."""
    return read_columns(path, COLUMNS, "edge")


def plot_edge(csv_path, png_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    columns = read_edge(csv_path)
    figure, current_axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    voltage_axes = current_axes.twinx()
    current_axes.plot(columns["time_ns"], columns["clamp_ma"], color="tab:red", label="clamp current")
    voltage_axes.plot(columns["time_ns"], columns["vdd_v"], color="tab:blue", linestyle="--", label="VDD")
    voltage_axes.plot(columns["time_ns"], columns["trigger_v"], color="tab:green", label="trigger node")

    current_axes.set_xlim(columns["time_ns"][0], columns["time_ns"][-1])
    current_axes.set_ylim(bottom=0)
    voltage_axes.set_ylim(bottom=0)
    current_axes.set_xlabel("time (ns)")
    current_axes.set_ylabel("clamp current (mA)", color="tab:red")
    voltage_axes.set_ylabel("voltage (V)")
    current_axes.set_title("rclamp on the 10 ns supply edge at tt")
    current_axes.grid(True, linewidth=0.5, alpha=0.5)
    lines = current_axes.get_lines() + voltage_axes.get_lines()
    current_axes.legend(lines, [line.get_label() for line in lines], loc="center right")
    figure.tight_layout()
    figure.savefig(png_path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_edge", description="plot rclamp on the supply edge")
    parser.add_argument("csv", help="edge CSV written by scarpad.studies.kit_rclamp")
    parser.add_argument("png", help="image to write")
    arguments = parser.parse_args(argv)
    try:
        plot_edge(arguments.csv, arguments.png)
    except ScarpadError as error:
        print(f"plot_edge: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
