# ----------------------------------------------------------------------------
# cm_sweep.py    Common-mode slew limits of the channel model
# ----------------------------------------------------------------------------

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("fast", "tt", "slow_cold", "slow")
STEPS = ("rising", "falling")


def read_sweep(path):
    """Highest passing slew of each corner and ground step from make model-cm-sweep's record."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise SystemExit(f"cannot read {path}: {error.strerror}")
    if not lines or not lines[0].startswith("corner"):
        raise SystemExit(f"{path}: no header line")
    found = {}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != 4 or words[1] not in STEPS:
            raise SystemExit(f"{path}:{number}: not a sweep line: '{line}'")
        try:
            found[(words[0], words[1])] = float(words[2])
        except ValueError:
            raise SystemExit(f"{path}:{number}: no passing slew in '{line}'")
    missing = [f"{corner} {step}" for corner in CORNERS for step in STEPS if (corner, step) not in found]
    if missing:
        raise SystemExit(f"{path}: no line for {', '.join(missing)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots/cm_sweep.py")
    parser.add_argument("record", help="build/records/model_cm_sweep.txt")
    parser.add_argument("picture")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args(argv)

    sweep = read_sweep(arguments.record)
    figure, axis = plt.subplots(figsize=(8, 3.2))
    width = 0.38
    for offset, step in zip((-width / 2, width / 2), STEPS):
        axis.bar([index + offset for index in range(len(CORNERS))],
                 [sweep[(corner, step)] for corner in CORNERS], width, label=f"{step} ground step")
    axis.axhline(50, color="tab:red", linestyle="--", label="50 kV/us row")
    axis.axhline(130, color="tab:purple", linestyle=":", label="130 kV/us stretch row")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("highest passing slew (kV/us)")
    axis.set_yscale("log")
    axis.grid(axis="y", alpha=0.3)
    axis.legend(loc="center left", bbox_to_anchor=(1.0, 0.5), fontsize=8)
    figure.suptitle(arguments.title)
    figure.tight_layout()
    figure.savefig(arguments.picture, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
