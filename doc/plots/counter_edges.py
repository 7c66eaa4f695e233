# ----------------------------------------------------------------------------
# counter_edges.py    Plot of coil current and data edges
# ----------------------------------------------------------------------------

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, ".")
from measure.waveform import read_table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots/counter_edges.py")
    parser.add_argument("table", help="channel.dat of a counter bench run")
    parser.add_argument("picture")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args(argv)

    time, table = read_table(arguments.table, ["data_in", "data_out", "coil"])
    figure, axes = plt.subplots(2, 2, figsize=(8, 4.5), sharex="col", sharey="row")
    for column, start in enumerate((299.5e-9, 339.5e-9)):
        window = [index for index, moment in enumerate(time) if start <= moment <= start + 4e-9]
        stamps = [(time[index] - start) * 1e9 for index in window]
        axes[0][column].plot(stamps, [table["coil"][index] * 1e3 for index in window], color="tab:red")
        axes[1][column].plot(stamps, [table["data_in"][index] for index in window], label="IN")
        axes[1][column].plot(stamps, [table["data_out"][index] for index in window], label="OUT")
        axes[1][column].set_xlabel(f"time after {start * 1e9:.1f} ns (ns)")
    axes[0][0].set_ylabel("coil current (mA)")
    axes[1][0].set_ylabel("voltage (V)")
    axes[1][0].legend(loc="center right")
    for row in axes:
        for axis in row:
            axis.grid(alpha=0.3)
    figure.suptitle(arguments.title)
    figure.tight_layout()
    figure.savefig(arguments.picture, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
