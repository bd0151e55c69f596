"""RSD threshold bench: D1 behind the front MDAC, the later decisions behind a stand-in."""

import math
import os
import resource
import sys
from pathlib import Path

from kunpipe import spice

ROOT = Path(__file__).resolve().parent.parent

# Each deck is a circuit of its own, so the later decisions do not pay for the front MDAC
DECKS = {
    "front": ("benches/rsd_threshold_front.sp", ["d1_high_error_mv", "d1_low_error_mv"]),
    "standin": ("benches/rsd_threshold.sp", ["set_a_high_error_mv", "set_a_low_error_mv", "set_b_high_error_mv",
                                             "set_b_low_error_mv", "final_error_mv"]),
}
GUARDS = ["read_margin_ns", "unresolved_decisions", "unbracketed_searches"]

# The final comparator decides the last bit at zero and is not one of the RSD thresholds
RSD_ERRORS = ["d1_high_error_mv", "d1_low_error_mv", "set_a_high_error_mv", "set_a_low_error_mv",
              "set_b_high_error_mv", "set_b_low_error_mv"]
LEAST_READ_MARGIN_NS = 1.0


def compose(body, header, cells, root=ROOT):
    """A bench deck with the corner's header and the cells after its title line."""
    title, _, rest = body.partition("\n")
    if not title.startswith("*") or not rest.strip():
        raise spice.SimulationError("the deck has no title line or no body")
    lines = [title, f'.include "{header}"', f'.include "{cells}"', rest.replace("$ROOT", str(root))]
    return "\n".join(lines)


def combine(runs):
    """Every figure of both decks, and the worst RSD error when every guard holds."""
    figures = {}
    for name, values in runs.items():
        for key, value in values.items():
            if key in GUARDS:
                key = f"{name}_{key}"
            figures[key] = value
    margins = [runs[name]["read_margin_ns"] for name in runs]
    figures["read_margin_ns"] = min(margins)
    figures["unresolved_decisions"] = sum(runs[name]["unresolved_decisions"] for name in runs)
    figures["unbracketed_searches"] = sum(runs[name]["unbracketed_searches"] for name in runs)
    missing = [key for key in RSD_ERRORS if key not in figures]
    if missing:
        raise spice.SimulationError(f"no value for {', '.join(missing)}")
    if any(not math.isfinite(value) for value in figures.values()):
        raise spice.SimulationError("a figure is not a number")
    if (figures["read_margin_ns"] >= LEAST_READ_MARGIN_NS and figures["unresolved_decisions"] == 0
            and figures["unbracketed_searches"] == 0):
        figures["threshold_error_mv"] = max(abs(figures[key]) for key in RSD_ERRORS)
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    print(f"rsd_threshold at {os.environ.get('SIGNOFF_CORNER', 'no corner')}", flush=True)

    # Run the decks one after the other, each in its own folder
    runs = {}
    for name, (path, expected) in DECKS.items():
        print(f"running the {name} deck", flush=True)
        deck = compose((ROOT / path).read_text(), header, cells)
        runs[name] = spice.run(deck, folder / name, expected + GUARDS)
        print(f"{name} done: " + ", ".join(f"{key} {value:g}" for key, value in runs[name].items()), flush=True)
    figures = combine(runs)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_minutes"] = (used.ru_utime + used.ru_stime) / 60
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    if "threshold_error_mv" not in figures:
        print("decisions read too close to the strobe, unresolved or not bracketed: no threshold figure", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
