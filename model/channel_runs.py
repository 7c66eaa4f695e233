# ----------------------------------------------------------------------------
# channel_runs.py    Long patterns and slew sweeps on the channel model
# ----------------------------------------------------------------------------

import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from stimulus.patterns import levels_to_pwl, prbs7, prbs15  # noqa: E402

SOURCES = ["altispan_tx.sv", "altispan_rx.sv", "altispan_channel.sv", "altispan_channel_tb.sv"]
BIT         = 2e-9
START       = 300e-9
STEP_RISE   = 360e-9
STEP_VOLTS  = 1000.0
FIRST_SLEW  = 50.0
SLEW_FACTOR = 1.25
TOP_SLEW    = 1000.0
BISECTIONS  = 4


class RunError(Exception):
    pass


# ----------------------------------------------------------------------------
# One model run
# ----------------------------------------------------------------------------

def edge_lines(points):
    """IN edges at the middle of each ramp of a PWL, one "seconds level" pair a line."""
    return [f"{(early + late) / 2:.9e} {after}"
            for (early, before), (late, after) in zip(points, points[1:]) if after != before]


def compile_model(parameters, work):
    """The model compiled with the given parameter file."""
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(parameters, work / "altispan_params.svh")
    program = work / "channel.vvp"
    run = subprocess.run(["iverilog", "-g2012", "-I", str(work), "-o", str(program)]
                         + [str(ROOT / "model" / name) for name in SOURCES], capture_output=True, text=True)
    if run.returncode != 0:
        raise RunError(f"iverilog with {parameters.name}: {run.stderr.strip()}")
    return program


def compile_corner(corner, work):
    """The model compiled with one corner's committed parameter file."""
    return compile_model(ROOT / "model" / "params" / f"{corner}.svh", work)


def simulate(program, edges, record, stop, ground=None):
    """One model run from an edge file, writing IN and OUT to record."""
    command = ["vvp", "-n", str(program), f"+edges={edges}", f"+record={record}", f"+stop={stop:.6e}"]
    if ground is not None:
        command.append(f"+ground={ground}")
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0 or "FATAL" in run.stdout or not record.exists():
        raise RunError(f"vvp on {record.stem}: {(run.stdout + run.stderr).strip()}")


def errors(program, work, name, bits, stop, least_edges, ground=None):
    """Error count of the model on a bit pattern, with an optional ground PWL."""
    edges = work / f"{name}_edges.txt"
    record = work / f"{name}.dat"
    edges.write_text("\n".join(edge_lines(levels_to_pwl(bits, BIT))) + "\n")
    ground_file = None
    if ground is not None:
        ground_file = work / f"{name}_ground.txt"
        ground_file.write_text("".join(f"{moment:.9e} {level:.6g}\n" for moment, level in ground))
    simulate(program, edges, record, stop, ground_file)

    measured = subprocess.run(
        [sys.executable, "-m", "measure.channel", "errors", str(record), "--in-swing", "1", "--out-swing", "1",
         "--start", "295e-9", "--least-edges", str(least_edges)], cwd=ROOT, capture_output=True, text=True)
    found = re.search(r"^errors = (\d+)$", measured.stdout, re.MULTILINE)
    if measured.returncode != 0 or found is None:
        raise RunError(f"measure.channel on {name}: {measured.stderr.strip()}")
    return int(found.group(1))


# ----------------------------------------------------------------------------
# PRBS15
# ----------------------------------------------------------------------------

def prbs15_run(corner, folder):
    work = folder / corner
    program = compile_corner(corner, work)
    bits = prbs15()
    stop = START + len(bits) * BIT + 10e-9
    return errors(program, work, "prbs15", bits, stop, least_edges=16000)


# ----------------------------------------------------------------------------
# Common-mode slew sweep
# ----------------------------------------------------------------------------

def ground_step(slew, rising):
    """1 kV ground ramp at slew kV/us during the PRBS7 pattern."""
    low, high = (0.0, STEP_VOLTS) if rising else (STEP_VOLTS, 0.0)
    return [(0.0, low), (STEP_RISE, low), (STEP_RISE + 1e-6 / slew, high), (START + 140 * BIT, high)]


def slew_sweep(corner, rising, folder):
    """Highest passing slew and lowest failing slew in kV/us, None where none was found.

    The sweep stops at 1000 kV/us, where the source's 1 ns rounding of a
    1 kV step sets the slew rather than the ramp.
    """
    polarity = "rising" if rising else "falling"
    work = folder / f"{corner}_{polarity}"
    program = compile_corner(corner, work)
    bits = prbs7()
    stop = START + 140 * BIT

    def passes(slew):
        name = f"cm_{slew:.1f}"
        return errors(program, work, name, bits, stop, least_edges=64, ground=ground_step(slew, rising)) == 0

    passed, failed, slew = None, None, FIRST_SLEW
    while passed != TOP_SLEW:
        if not passes(slew):
            failed = slew
            break
        passed, slew = slew, min(slew * SLEW_FACTOR, TOP_SLEW)
    if passed is None or failed is None:
        return passed, failed
    for _ in range(BISECTIONS):
        middle = (passed * failed) ** 0.5
        if passes(middle):
            passed = middle
        else:
            failed = middle
    return passed, failed


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 model/channel_runs.py")
    parser.add_argument("job", choices=["prbs15", "cm-sweep"])
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--folder", default="build/model")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    folder = ROOT / arguments.folder / arguments.job

    try:
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            if arguments.job == "prbs15":
                counts = list(pool.map(lambda corner: prbs15_run(corner, folder), arguments.corners))
                print(f"{'corner':<10} {'bits':>6} {'errors':>6}")
                for corner, count in zip(arguments.corners, counts):
                    print(f"{corner:<10} {32767:>6} {count:>6}")
            else:
                cases = [(corner, rising) for corner in arguments.corners for rising in (True, False)]
                results = list(pool.map(lambda case: slew_sweep(case[0], case[1], folder), cases))
                print(f"{'corner':<10} {'ground step':<12} {'highest pass':>13} {'lowest fail':>12}  (kV/us)")
                for (corner, rising), (passed, failed) in zip(cases, results):
                    shown_pass = f"{passed:.0f}" if passed is not None else "none"
                    shown_fail = f"{failed:.0f}" if failed is not None else "none"
                    print(f"{corner:<10} {'rising' if rising else 'falling':<12} {shown_pass:>13} {shown_fail:>12}")
    except (RunError, OSError) as error:
        print(f"channel_runs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
