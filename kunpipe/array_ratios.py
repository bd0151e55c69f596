"""Front array unit ratios."""

import argparse
import re
import sys
from pathlib import Path

# MIM capacitance at the typical corner, as the kit's model computes it
MIM_FF_PER_UM2 = 2.0
MIM_GROW_UM = 0.15

# Aims on the extracted layout
RATIO_AIM_PERCENT = 0.05
OFFSET_SPREAD_AIM_FF = 0.2

SIDES = ("P", "N")
DAC_UNITS = (1, 2, 3)
OFFSET_BITS = range(6)

NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    pass


def value(text):
    """A SPICE number, with or without a scale suffix."""
    text = text.lower()
    scale = 1.0
    if text and text[-1] in SUFFIX:
        scale = SUFFIX[text[-1]]
        text = text[:-1]
    if not NUMBER.match(text):
        raise NetlistError(f"not a number: {text!r}")
    return float(text) * scale


def statements(text):
    """Netlist lines with their continuations joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError("continuation with no line before it")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def read(text):
    """MIM sub-units and wiring capacitors of a flat extracted netlist."""
    mims = []
    couplings = {}
    inside = False
    for statement in statements(text):
        fields = statement.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = True
            continue
        if keyword == ".ends":
            break
        if not inside:
            continue

        # MIM sub-units, top plate first
        if keyword.startswith("x") and any("cap_mim_m3" in field for field in fields):
            nodes = [field for field in fields[1:] if "=" not in field and "cap_mim" not in field]
            if len(nodes) != 2:
                raise NetlistError(f"MIM with {len(nodes)} nodes: {statement}")
            parameters = dict(field.lower().split("=", 1) for field in fields if "=" in field)
            try:
                width = value(parameters["w"])
                length = value(parameters["l"])
            except KeyError as missing:
                raise NetlistError(f"MIM without {missing}: {statement}") from None
            copies = value(parameters.get("m", "1")) * value(parameters.get("mult", "1"))
            area = (width + MIM_GROW_UM) * (length + MIM_GROW_UM)
            mims.append((nodes[0].upper(), nodes[1].upper(), copies * MIM_FF_PER_UM2 * area))

        # Wiring capacitors between two nets
        elif keyword.startswith("c"):
            if len(fields) < 4:
                raise NetlistError(f"capacitor with too few fields: {statement}")
            pair = frozenset((fields[1].upper(), fields[2].upper()))
            couplings[pair] = couplings.get(pair, 0.0) + value(fields[3]) * 1e15

    if not inside:
        raise NetlistError("no .subckt in the netlist")
    if not mims:
        raise NetlistError("no MIM sub-units in the netlist")
    return mims, couplings


def unit_nets(side):
    """Bottom-plate nets of every unit on one side, feedback unit first."""
    units = {"F": [f"BF{side}"]}
    for unit in DAC_UNITS:
        units[str(unit)] = [f"B{unit}{side}A", f"B{unit}{side}B"]
    return units


def capacitance(mims, couplings, summing, nets):
    """MIM sub-units, their count and the coupling from a unit's nets to a summing node."""
    mim = 0.0
    count = 0
    for top, bottom, farads in mims:
        if {top, bottom} & {summing} and {top, bottom} & set(nets):
            mim += farads
            count += 1
    coupling = sum(couplings.get(frozenset((summing, net)), 0.0) for net in nets)
    return mim, count, coupling


def measure(text):
    """Every unit's capacitance to its summing node, and every offset bit's coupling."""
    mims, couplings = read(text)
    sides = {}
    for side in SIDES:
        summing = f"SUM{side}"
        units = {}
        for name, nets in unit_nets(side).items():
            mim, count, coupling = capacitance(mims, couplings, summing, nets)
            if count == 0:
                raise NetlistError(f"unit {name} on side {side} has no MIM sub-unit")
            units[name] = {"count": count, "mim_ff": mim, "coupling_ff": coupling, "total_ff": mim + coupling}
        feedback = units["F"]["total_ff"]
        for unit in units.values():
            unit["ratio_percent"] = 100.0 * unit["total_ff"] / feedback
            unit["error_percent"] = unit["ratio_percent"] - 100.0

        offsets = {}
        for bit in OFFSET_BITS:
            net = f"BO{bit}{side}"
            mim, count, coupling = capacitance(mims, couplings, summing, [net])
            if count == 0:
                raise NetlistError(f"offset bit {bit} on side {side} has no MIM sub-unit")
            offsets[bit] = coupling
        sides[side] = {"units": units, "offsets": offsets}
    return sides


def worst_ratio(sides):
    """The DAC unit whose ratio to its feedback unit is farthest from nominal."""
    worst = None
    for side, figures in sides.items():
        for name, unit in figures["units"].items():
            if name == "F":
                continue
            if worst is None or abs(unit["error_percent"]) > abs(worst[2]):
                worst = (side, name, unit["error_percent"])
    return worst


def offset_spread(sides):
    """Largest spread of offset-bit coupling on either side, in fF."""
    return max(max(figures["offsets"].values()) - min(figures["offsets"].values()) for figures in sides.values())


def report(sides):
    lines = []
    for side, figures in sides.items():
        lines.append(f"side {side}, capacitance to SUM{side}")
        lines.append(f"{'unit':>6} {'sub-units':>9} {'MIM fF':>9} {'coupling fF':>12} {'total fF':>9} "
                     f"{'ratio %':>9} {'error %':>8}")
        for name, unit in figures["units"].items():
            lines.append(f"{name:>6} {unit['count']:>9d} {unit['mim_ff']:>9.2f} {unit['coupling_ff']:>12.3f} "
                         f"{unit['total_ff']:>9.2f} {unit['ratio_percent']:>9.3f} {unit['error_percent']:>8.3f}")
        couplings = "  ".join(f"{bit}: {coupling:.3f}" for bit, coupling in figures["offsets"].items())
        lines.append(f"offset bit coupling fF  {couplings}")
        lines.append("")
    side, name, error = worst_ratio(sides)
    spread = offset_spread(sides)
    lines.append(f"worst_ratio_error_percent = {error:.4f}  (unit {name}, side {side}; aim {RATIO_AIM_PERCENT})")
    lines.append(f"offset_spread_ff = {spread:.4f}  (aim {OFFSET_SPREAD_AIM_FF})")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Front array unit ratios from an extracted netlist")
    parser.add_argument("netlist", type=Path)
    arguments = parser.parse_args(argv)

    print(f"reading {arguments.netlist}")
    try:
        sides = measure(arguments.netlist.read_text())
    except (OSError, NetlistError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2
    print(report(sides))

    # Exit status follows the aims, so the target can stand as a check
    side, name, error = worst_ratio(sides)
    met = abs(error) <= RATIO_AIM_PERCENT and offset_spread(sides) <= OFFSET_SPREAD_AIM_FF
    print("aims met" if met else "aims missed")
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
