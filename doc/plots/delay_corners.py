# ----------------------------------------------------------------------------
# delay_corners.py    Propagation delay and PWD over the corners
# ----------------------------------------------------------------------------

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("fast", "tt", "slow_cold", "slow")


def read_figures(path, names):
    """Values of the named rows at each corner from a sign-off run's values.csv."""
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    found = {}
    for row in rows:
        if row.get("row") in names and row.get("where") in CORNERS:
            found[(row["row"], row["where"])] = float(row["value"])
    missing = [f"{name} at {corner}" for name in names for corner in CORNERS if (name, corner) not in found]
    if missing:
        raise SystemExit(f"{path}: no value for {', '.join(missing)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots/delay_corners.py")
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("picture")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args(argv)

    figures = read_figures(arguments.values, ("tpd", "pwd"))
    positions = range(len(CORNERS))
    figure, (delay_axis, width_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    delay_axis.bar(positions, [figures[("tpd", corner)] for corner in CORNERS], color="tab:blue")
    delay_axis.axhline(3.0, color="tab:red", linestyle="--", label="limit")
    delay_axis.set_ylabel("propagation delay (ns)")
    width_axis.bar(positions, [figures[("pwd", corner)] for corner in CORNERS], color="tab:green")
    width_axis.axhline(300, color="tab:red", linestyle="--", label="limit")
    width_axis.set_ylabel("pulse-width distortion (ps)")
    for axis in (delay_axis, width_axis):
        axis.set_xticks(list(positions), CORNERS)
        axis.grid(axis="y", alpha=0.3)
        axis.legend(loc="upper left")
    figure.suptitle(arguments.title)
    figure.tight_layout()
    figure.savefig(arguments.picture, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
