# ----------------------------------------------------------------------------
# crossing.py    Delay bench with the transmitter die at another corner
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
OPPOSITE = {"ss": "ff", "ff": "ss", "tt": "ss"}


def crossed_header(text, process):
    """The corner's header with only the sg13_hv section moved to the opposite process."""
    pattern = re.compile(r"^(\.lib\s+\S*cornerMOShv\.lib\s+)mos_(\w+)\s*$", re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1 or found[0][1] != process:
        raise SystemExit(f"crossing: the header has no single sg13_hv section of process {process}")
    return pattern.sub(lambda match: f"{match.group(1)}mos_{OPPOSITE[process]}", text)


def crossed_deck(template, header, netlist):
    """The delay deck with the header, the netlist under test and absolute includes."""
    title, *lines = template.read_text().splitlines()
    body = []
    for line in lines:
        words = line.split()
        if words[:1] == [".include"] and words[1] == "channel.sp":
            body += [f".include {netlist}", f".include {BENCH / 'fixture.sp'}"]
        elif words[:1] == [".include"] and not words[1].startswith("/"):
            body.append(f".include {(template.parent / words[1]).resolve()}")
        else:
            body.append(line)
    return "\n".join([title, header] + body) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    process = os.environ["SIGNOFF_PROCESS"]
    header = crossed_header(Path(os.environ["SIGNOFF_HEADER"]).read_text(), process)
    deck = folder / "crossing.sp"
    deck.write_text(crossed_deck(BENCH / "delay.sp", header, os.environ["SIGNOFF_NETLIST"]))
    print(f"transmitter mos_{OPPOSITE[process]}, receiver mos_{process}", file=sys.stderr)

    with open(folder / "crossing.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0 or not (folder / "channel.dat").exists():
        raise SystemExit(f"crossing: ngspice failed, see {folder / 'crossing.log'}")

    figures = subprocess.run(
        [sys.executable, "-m", "measure.channel", "delay", str(folder / "channel.dat"),
         "--in-swing", os.environ["SIGNOFF_VDD_TX"], "--out-swing", os.environ["SIGNOFF_VDD"],
         "--start", "295e-9", "--least-edges", "10"])
    return figures.returncode


if __name__ == "__main__":
    sys.exit(main())
