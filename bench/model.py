# ----------------------------------------------------------------------------
# model.py    Channel model fitted and checked against the transistors
# ----------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from crossing import crossed_deck

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

from channel_runs import RunError, compile_model, edge_lines, simulate  # noqa: E402
from measure.model_fit import (COLUMNS, fit, largest_change, parameter_file, peak_current,  # noqa: E402
                               read_parameter_file)
from measure.waveform import MeasureError, read_table  # noqa: E402
from stimulus.patterns import PATTERNS  # noqa: E402

DELAY_STOP = 342e-9


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def delay_figures(path, in_swing, out_swing):
    """tpd_ns and pwd_ps of a delay-bench table."""
    run = subprocess.run(
        [sys.executable, "-m", "measure.channel", "delay", str(path), "--in-swing", str(in_swing),
         "--out-swing", str(out_swing), "--start", "295e-9", "--least-edges", "10"],
        cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        fail(f"{path.name}: {run.stderr.strip()}")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE))
    return float(figures["tpd_ns"]), float(figures["pwd_ps"])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    supply = float(os.environ["SIGNOFF_VDD"])
    supply_tx = float(os.environ["SIGNOFF_VDD_TX"])
    coupling = float(os.environ["SIGNOFF_COUPLING"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]

    # block and delay runs, side by side
    runs = {}
    for name, template in (("blocks", BENCH / "model_blocks.sp"), ("delay", BENCH / "delay.sp")):
        deck = folder / f"model_{name}.sp"
        deck.write_text(crossed_deck(template, header, netlist))
        log = open(folder / f"model_{name}.log", "w")
        runs[name] = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    for name, run in runs.items():
        if run.wait() != 0:
            fail(f"ngspice failed on the {name} deck, see {folder / f'model_{name}.log'}")
    for name in ("blocks.dat", "channel.dat"):
        if not (folder / name).exists():
            fail(f"ngspice wrote no {name}")

    # fit
    try:
        time, table = read_table(folder / "blocks.dat", COLUMNS)
        values, errors = fit(table, time, supply, supply_tx, coupling)
    except MeasureError as error:
        fail(f"fit: {error}")
    parameters = folder / f"{corner}.svh"
    parameters.write_text(parameter_file(values, corner))

    # committed parameters, which the calibration bench reads, against this fit
    committed = ROOT / "model" / "params" / f"{corner}.svh"
    try:
        worst, change = largest_change(values, read_parameter_file(committed.read_text()))
    except (OSError, MeasureError) as error:
        fail(f"{committed.relative_to(ROOT)}: {error}")

    # model on the delay pattern
    work = folder / "model_sim"
    edges = work / "edges.txt"
    try:
        program = compile_model(parameters, work)
        edges.write_text("\n".join(edge_lines(PATTERNS["delay_16"]())) + "\n")
        simulate(program, edges, work / "model.dat", DELAY_STOP)
    except RunError as error:
        fail(str(error))

    # comparison
    model_tpd, model_pwd = delay_figures(work / "model.dat", 1.0, 1.0)
    delay_tpd, delay_pwd = delay_figures(folder / "channel.dat", supply_tx, supply)
    print(f"tpd_ns = {model_tpd:.4f}")
    print(f"pwd_ps = {model_pwd:.2f}")
    print(f"delay_tpd_ns = {delay_tpd:.4f}")
    print(f"delay_pwd_ps = {delay_pwd:.2f}")
    print(f"tpd_error_pct = {100 * abs(model_tpd - delay_tpd) / delay_tpd:.2f}")
    print(f"params_change_pct = {change:.2f}")
    print(f"model: {worst} differs most from {committed.relative_to(ROOT)}", file=sys.stderr)

    # fitted parameters
    figures = [
        ("latency_ns",        values["TX_T_LATENCY"] * 1e9),
        ("drive_ns",          values["TX_T_A"] * 1e9),
        ("reverse_ns",        values["TX_T_B01"] * 1e9),
        ("drive_v",           values["TX_V_DRIVE"]),
        ("loop_ohm",          values["TX_R_LOOP"]),
        ("freewheel_ohm",     values["TX_R_FW"]),
        ("peak_current_ma",   peak_current(values) * 1e3),
        ("current_rms_ma",    errors["current_rms"] * 1e3),
        ("frontend_gain",     values["FE_GAIN"]),
        ("tau_hp_ns",         values["FE_TAU_HP"] * 1e9),
        ("tau_lp_ns",         values["FE_TAU_LP"] * 1e9),
        ("v_mid_mv",          values["FE_V_MID"] * 1e3),
        ("e_rms_mv",          errors["e_rms"] * 1e3),
        ("vt_high_mv",        values["RX_V_T_H"] * 1e3),
        ("vt_low_mv",         values["RX_V_T_L"] * 1e3),
        ("firing_high_ns",    values["RX_T_D_H"] * 1e9),
        ("firing_low_ns",     values["RX_T_D_L"] * 1e9),
        ("blanking_ns",       values["RX_W_B_H"] * 1e9),
        ("blanking_low_ns",   values["RX_W_B_L"] * 1e9),
        ("latch_high_ns",     values["RX_T_OUT_H"] * 1e9),
        ("latch_low_ns",      values["RX_T_OUT_L"] * 1e9),
    ]
    for name, value in figures:
        print(f"{name} = {value:.4g}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu seconds {used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime:.0f}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
