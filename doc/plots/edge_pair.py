# ----------------------------------------------------------------------------
# edge_pair.py    Coil current and E over one edge pair
# ----------------------------------------------------------------------------

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, ".")
from measure.waveform import read_table

# counter bench: a rising edge at 300 ns and a falling one at 340 ns
STARTS = (299.5e-9, 339.5e-9)
SPAN = 4e-9


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots/edge_pair.py")
    parser.add_argument("picture")
    parser.add_argument("runs", nargs="+", metavar="CORNER=TABLE", help="channel.dat of a counter bench run")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args(argv)

    figure, axes = plt.subplots(2, 2, figsize=(8, 4.8), sharex="col", sharey="row")
    for run in arguments.runs:
        corner, _, path = run.partition("=")
        if not path:
            parser.error(f"'{run}' is not CORNER=TABLE")
        time, table = read_table(path, ["coil", "e_node"])
        for column, start in enumerate(STARTS):
            window = [index for index, moment in enumerate(time) if start <= moment <= start + SPAN]
            stamps = [(time[index] - start) * 1e9 for index in window]
            axes[0][column].plot(stamps, [table["coil"][index] * 1e3 for index in window], label=corner)
            axes[1][column].plot(stamps, [table["e_node"][index] for index in window], label=corner)

    for column, start in enumerate(STARTS):
        axes[1][column].set_xlabel(f"time after {start * 1e9:.1f} ns (ns)")
    axes[0][0].set_title("rising edge")
    axes[0][1].set_title("falling edge")
    axes[0][0].set_ylabel("coil current (mA)")
    axes[1][0].set_ylabel("E (V)")
    axes[0][1].legend(loc="upper right")
    for row in axes:
        for axis in row:
            axis.grid(alpha=0.3)
    figure.suptitle(arguments.title)
    figure.tight_layout()
    figure.savefig(arguments.picture, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
