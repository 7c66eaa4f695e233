# ----------------------------------------------------------------------------
# channel.py    Error count and timing of the channel
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass

from measure.waveform import MeasureError, edges, read_table

WINDOW = 3e-9


@dataclass
class Match:
    pairs: list
    missed: list
    extra: list
    wrong_start: bool


def match(in_level, in_edges, out_level, out_edges, window=WINDOW):
    """Pair every IN edge with the first free OUT edge of the same sense within window.

    An IN edge left without one is missed, an OUT edge that no IN edge
    explains is extra, and OUT starting at another level than IN is wrong.
    """
    free = list(out_edges)
    pairs, missed = [], []
    for edge in in_edges:
        found = next((out for out in free if out.rising == edge.rising and edge.time <= out.time <= edge.time + window), None)
        if found is None:
            missed.append(edge)
        else:
            free.remove(found)
            pairs.append((edge, found))
    return Match(pairs, missed, free, in_level != out_level)


def errors(result):
    return len(result.missed) + len(result.extra) + int(result.wrong_start)


def delays(result):
    """Worst propagation delay and worst pulse-width distortion of the paired edges."""
    if not result.pairs:
        raise MeasureError("no IN edge reached OUT")
    delay = [out.time - edge.time for edge, out in result.pairs]
    distortion = [abs(later - earlier) for earlier, later in zip(delay, delay[1:])]
    return max(delay), max(distortion, default=0.0)


def slope_ratio(time, current, floor=0.05, least=0.5):
    """Worst ratio of 20-80 % rise time to 80-20 % fall time over the drive pulses of either sign.

    A drive pulse peaks above least times the largest peak. Smaller lobes,
    such as a current that overshoots the zero line, are not drive pulses.
    """
    peak = max(abs(value) for value in current)
    if peak == 0:
        raise MeasureError("the coil current is zero throughout")

    if abs(current[0]) > floor * peak:
        raise MeasureError("the first current pulse has begun when the waveform starts")
    pulses, inside = [], None
    for index, value in enumerate(current):
        if abs(value) > floor * peak and inside is None:
            inside = index
        elif abs(value) <= floor * peak and inside is not None:
            pulses.append((inside, index))
            inside = None
    if inside is not None:
        raise MeasureError("the last current pulse has not ended when the waveform ends")
    if not pulses:
        raise MeasureError("no current pulse")

    ratios = []
    for begin, end in pulses:
        magnitude = [abs(value) for value in current[begin - 1:end + 1]]
        stamps = time[begin - 1:end + 1]
        top = max(magnitude)
        summit = magnitude.index(top)
        if top < least * peak:
            continue

        def when(level, indices):
            for index in indices:
                lower, upper = sorted((magnitude[index - 1], magnitude[index]))
                if lower <= level <= upper and upper > lower:
                    share = (level - magnitude[index - 1]) / (magnitude[index] - magnitude[index - 1])
                    return stamps[index - 1] + share * (stamps[index] - stamps[index - 1])
            raise MeasureError(f"a current pulse near {stamps[summit]:.4g} s never crosses {level:.4g} A")

        rise = when(0.8 * top, range(1, summit + 1)) - when(0.2 * top, range(1, summit + 1))
        fall = when(0.2 * top, range(summit + 1, len(magnitude))) - when(0.8 * top, range(summit + 1, len(magnitude)))
        if fall <= 0 or rise <= 0:
            raise MeasureError(f"a current pulse near {stamps[summit]:.4g} s has no clean rise and fall")
        ratios.append(rise / fall)
    return min(ratios)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _compare(arguments):
    wanted = [arguments.input, arguments.output] + [arguments.current] * (arguments.figures == "counter")
    time, table = read_table(arguments.file, wanted)
    in_level, in_edges = edges(time, table[arguments.input], arguments.in_swing, arguments.start)
    out_level, out_edges = edges(time, table[arguments.output], arguments.out_swing, arguments.start)
    if len(in_edges) < arguments.least_edges:
        raise MeasureError(f"IN has {len(in_edges)} edges, fewer than the pattern's {arguments.least_edges}")
    if in_edges and in_edges[-1].time + WINDOW > time[-1]:
        raise MeasureError("the run ends less than 3 ns after the last IN edge")
    return time, table, match(in_level, in_edges, out_level, out_edges)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.channel")
    parser.add_argument("figures", choices=["errors", "delay", "counter"])
    parser.add_argument("file")
    parser.add_argument("--input", default="data_in")
    parser.add_argument("--output", default="data_out")
    parser.add_argument("--current", default="coil")
    parser.add_argument("--in-swing", type=float, required=True)
    parser.add_argument("--out-swing", type=float, required=True)
    parser.add_argument("--start", type=float, default=0.0)
    parser.add_argument("--least-edges", type=int, default=1)
    arguments = parser.parse_args(argv)

    try:
        time, table, result = _compare(arguments)
        print(f"edges = {len(result.pairs) + len(result.missed)}")
        if arguments.figures in ("errors", "delay"):
            print(f"errors = {errors(result)}")
        if arguments.figures == "delay":
            if errors(result):
                raise MeasureError(f"{errors(result)} errors, so the delay is not defined")
            worst_delay, worst_distortion = delays(result)
            print(f"tpd_ns = {worst_delay * 1e9:.4f}")
            print(f"pwd_ps = {worst_distortion * 1e12:.2f}")
        elif arguments.figures == "counter":
            print(f"false_edges = {len(result.extra) + int(result.wrong_start)}")
            print(f"missed_edges = {len(result.missed)}")
            print(f"slope_ratio = {slope_ratio(time, table[arguments.current]):.4f}")
    except MeasureError as error:
        print(f"measure.channel: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
