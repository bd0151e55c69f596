"""Strobe margins inside the comparator windows."""

import bisect
import os
import sys
from pathlib import Path

# Comparator strobes, the switches that open as each window begins, and those that let go as it ends
GROUPS = {
    "flash": ("xdut.fclk", ["xdut.xfront.top"], ["xdut.xfront.trk"]),
    "rsd": ("xdut.rclk", ["xdut.xrsd.at", "xdut.xrsd.bt"],
            ["xdut.xrsd.aa", "xdut.xrsd.ba", "xdut.xrsd.af", "xdut.xrsd.ar", "xdut.xrsd.br"]),
}

# The summing-node hold and the amplify switches that it must never overlap
HOLD = "xdut.xrsd.hold"
AMPLIFY = ["xdut.xrsd.aa", "xdut.xrsd.ba"]
RESET = "reset_n"

# A switch edge further than this from a strobe belongs to another window
REACH = 50e-9


class MeasurementError(RuntimeError):
    pass


def step_at(time, moment):
    """Width of the time step in which moment falls."""
    index = min(max(bisect.bisect_left(time, moment), 1), len(time) - 1)
    return time[index] - time[index - 1]


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    lines = Path(path).read_text().split("\n")
    names = [name.lower() for name in lines[0].split()]
    if len(names) < 2 or names[0] != "time":
        raise MeasurementError(f"{path} has no header of vector names")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in names]
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}, line {number}: {len(fields)} fields for {len(names)} vectors")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: not a number") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise MeasurementError(f"{path} holds no waveform")
    return columns


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def nearest(edges, moment):
    near = [edge for edge in edges if abs(edge - moment) <= REACH]
    return min(near, key=lambda edge: abs(edge - moment)) if near else None


def margins(columns, strobe, early, late, level):
    """Worst distance of any strobe from the last opening before it and the first release after it.

    A strobe with no switch edge near it is idle and left out. One with a release but no opening
    (the final comparator's) has only its late margin. A strobe after a release, or before an
    opening, gives a negative margin.
    """
    for name in [strobe] + early + late:
        if name not in columns:
            raise MeasurementError(f"no waveform for {name}")
    time = columns["time"]
    opened = [crossings(time, columns[name], level, rising=False) for name in early]
    released = [crossings(time, columns[name], level, rising=False) for name in late]
    worst_early = worst_late = None
    for moment in crossings(time, columns[strobe], level, rising=True):
        openings = [edge for edge in (nearest(edges, moment) for edges in opened) if edge is not None]
        releases = [edge for edge in (nearest(edges, moment) for edges in released) if edge is not None]
        if not releases:
            if openings:
                raise MeasurementError(f"{strobe} at {moment * 1e9:.2f} ns has an opening but no release near it")
            continue
        late_margin = min(releases) - moment
        worst_late = late_margin if worst_late is None else min(worst_late, late_margin)
        if openings:
            early_margin = moment - max(openings)
            worst_early = early_margin if worst_early is None else min(worst_early, early_margin)
    if worst_late is None:
        raise MeasurementError(f"no strobe of {strobe} fell inside a window")
    return worst_early, worst_late


def hold_gaps(columns, hold, amplify, level, start=0.0):
    """Gaps between the hold and each amplify switch, as (release, return) lists of (switch, time, gap).

    A release gap runs from the hold's fall to an amplify switch's rise, and a return gap from
    an amplify switch's fall to the hold's rise. A switch that closes while the hold is still on,
    or a hold that returns while the switch is still on, gives a negative gap. Each gap is taken
    less the two time steps in which its edges cross, since either crossing may lie anywhere
    inside its step, so a coarse step can only shrink it. Amplify edges before start are left out.
    """
    for name in [hold] + amplify:
        if name not in columns:
            raise MeasurementError(f"no waveform for {name}")
    time = columns["time"]
    falls = crossings(time, columns[hold], level, rising=False)
    rises = crossings(time, columns[hold], level, rising=True)

    def hold_low(moment):
        last_fall = max((edge for edge in falls if edge <= moment), default=None)
        last_rise = max((edge for edge in rises if edge <= moment), default=None)
        if last_fall is None:
            return False
        return last_rise is None or last_fall > last_rise

    def separation(name, moment, edges, before, what):
        if before:
            found = max((edge for edge in edges if edge <= moment), default=None)
        else:
            found = min((edge for edge in edges if edge > moment), default=None)
        if found is None or abs(found - moment) > REACH:
            raise MeasurementError(f"{name} {what} at {moment * 1e9:.2f} ns with no edge of {hold} near it")
        return abs(found - moment), step_at(time, moment) + step_at(time, found)

    # A rise pairs with HOLD's fall before it, a fall with HOLD's rise after it, and the other way round
    # when HOLD is still high, which is an overlap
    releases, returns = [], []
    for name in amplify:
        for rising, found, edges, what in ((True, releases, falls, "rises"), (False, returns, rises, "falls")):
            for moment in crossings(time, columns[name], level, rising=rising):
                if moment < start:
                    continue
                if hold_low(moment):
                    apart, steps = separation(name, moment, edges, rising, what)
                    found.append((name, moment, apart - steps))
                else:
                    apart, steps = separation(name, moment, edges, not rising, what)
                    found.append((name, moment, -apart - steps))
    if not releases or not returns:
        raise MeasurementError(f"no amplify phase of {', '.join(amplify)} in the waveforms")
    return releases, returns


def hold_figures(columns, vdd):
    """Smallest release and return gaps of the hold, in ns, from the reset's release on."""
    # The controller's outputs are unknown until the reset is released, so skip edges before it
    if RESET not in columns:
        raise MeasurementError(f"no waveform for {RESET}")
    released = crossings(columns["time"], columns[RESET], vdd / 2, rising=True)
    if not released:
        raise MeasurementError(f"{RESET} is never released")
    releases, returns = hold_gaps(columns, HOLD, AMPLIFY, vdd / 2, start=released[0])
    for name, moment, gap in releases:
        print(f"strobes: {name} closes at least {gap * 1e9:.3f} ns after the hold lets go, at {moment * 1e9:.1f} ns")
    for name, moment, gap in returns:
        print(f"strobes: the hold returns at least {gap * 1e9:.3f} ns after {name} opens, at {moment * 1e9:.1f} ns")
    figures = {"hold_release_ns": min(gap for _, _, gap in releases) * 1e9,
               "hold_return_ns": min(gap for _, _, gap in returns) * 1e9}
    figures["hold_gap_ns"] = min(figures.values())
    return figures


def main(path, vdd):
    columns = read_table(path)
    figures = {}
    for group, (strobe, early, late) in GROUPS.items():
        print(f"strobes: measuring {group} windows", flush=True)
        worst_early, worst_late = margins(columns, strobe, early, late, vdd / 2)
        if worst_early is None:
            raise MeasurementError(f"no {group} strobe had an opening near it")
        figures[f"{group}_early_ns"] = worst_early * 1e9
        figures[f"{group}_late_ns"] = worst_late * 1e9
    figures["strobe_margin_ns"] = min(figures.values())

    print("strobes: measuring the summing-node hold against the amplify switches", flush=True)
    figures.update(hold_figures(columns, vdd))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")) / "strobes.txt", float(os.environ["SIGNOFF_VDD"]))
    except (MeasurementError, OSError, KeyError) as error:
        print(f"strobes: {error}", file=sys.stderr)
        sys.exit(1)
