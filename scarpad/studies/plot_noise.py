# ----------------------------------------------------------------------------
# plot_noise.py    odrv_dmin clamp level against pulse height
# ----------------------------------------------------------------------------

import argparse
import sys

from scarpad import ScarpadError
from scarpad.characterise.corners import load_corners
from scarpad.studies.noise_study import csv_columns
from scarpad.studies.study_csv import read_columns

COLOURS = {"tt": "tab:blue", "ss": "tab:red"}


def plot_noise(csv_path, png_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = {corner.name: corner.vdd for corner in load_corners()}
    columns = read_columns(csv_path, csv_columns(list(corners)), "noise margin")
    heights = columns["height_v"]
    figure, axes = plt.subplots(1, 2, figsize=(9.6, 4.2), dpi=100)
    for panel, (polarity, title) in zip(axes, (("over", "overshoot"), ("under", "undershoot"))):
        for corner, vdd in corners.items():
            colour = COLOURS.get(corner, "tab:gray")
            rail = vdd if polarity == "over" else 0.0
            sign = 1 if polarity == "over" else -1
            panel.plot(heights, columns[f"{corner}_{polarity}_v"], color=colour, marker="o", markersize=3,
                       label=f"{corner} bench")
            panel.plot(heights, columns[f"{corner}_{polarity}_hand_v"], color=colour, linestyle="--",
                       label=f"{corner} hand model")
            panel.plot(heights, [rail + sign * height for height in heights], color=colour, linestyle=":",
                       linewidth=0.8, label=f"{corner} source")
        panel.set_xlim(0, heights[-1])
        panel.set_xlabel("pulse height (V)")
        panel.set_ylabel("PAD at the end of the pulse (V)")
        panel.set_title(f"odrv_dmin, {title}")
        panel.grid(True, linewidth=0.5, alpha=0.5)
        panel.legend(fontsize=7, loc="upper left" if polarity == "over" else "lower left")
    figure.tight_layout()
    figure.savefig(png_path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_noise", description="plot the odrv_dmin clamp level")
    parser.add_argument("csv", help="CSV written by scarpad.studies.noise_study")
    parser.add_argument("png", help="image to write")
    arguments = parser.parse_args(argv)
    try:
        plot_noise(arguments.csv, arguments.png)
    except ScarpadError as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
