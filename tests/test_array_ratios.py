"""Front array ratio measurement."""

import pytest

from kunpipe import array_ratios

SUB_UNIT_FF = 2.0 * 2.55 * 2.55


def netlist(couplings, drop=None):
    """A flat array of 20 sub-units per unit, with the given wiring capacitors in fF."""
    lines = ["* test array", ".subckt front_array SUMP SUMN VSSA"]
    count = 0
    for side in "PN":
        nets = [f"bf{side.lower()}"] * 20
        for unit in (1, 2, 3):
            nets += [f"b{unit}{side.lower()}a"] * 10 + [f"b{unit}{side.lower()}b"] * 10
        nets += [f"bo{bit}{side.lower()}" for bit in range(6)]
        for net in nets:
            if net == drop:
                continue
            lines.append(f"X{count} SUM{side} {net} sky130_fd_pr__cap_mim_m3_1 l=2.4 w=2.4")
            count += 1
    for index, (first, second, femtofarads) in enumerate(couplings):
        lines.append(f"Cw{index} {first} {second} {femtofarads}f")
    lines.append(".ends front_array")
    return "\n".join(lines) + "\n"


def test_known_ratios():
    print("measuring an array with 2.6 fF more on unit 1 P")
    text = netlist([("SUMP", "bfp", 10.0), ("SUMP", "b1pa", 6.3), ("SUMP", "b1pb", 6.3),
                    ("SUMP", "b2pa", 5.0), ("SUMP", "b2pb", 5.0), ("SUMP", "bo5p", 3.0), ("VSSA", "b1pa", 50.0)])
    sides = array_ratios.measure(text)
    feedback = 20 * SUB_UNIT_FF + 10.0
    unit = sides["P"]["units"]["1"]
    assert unit["count"] == 20
    assert unit["coupling_ff"] == pytest.approx(12.6)
    assert unit["ratio_percent"] == pytest.approx(100 * (20 * SUB_UNIT_FF + 12.6) / feedback)
    assert sides["P"]["units"]["2"]["error_percent"] == pytest.approx(0.0)
    assert sides["P"]["offsets"][5] == pytest.approx(3.0)
    assert array_ratios.offset_spread(sides) == pytest.approx(3.0)


@pytest.mark.parametrize("first, second", [("P", "N"), ("N", "P")])
def test_worst_in_either_order(first, second):
    print(f"picking the worst ratio, larger error on side {first}")
    low, high = first.lower(), second.lower()
    couplings = [(f"SUM{first}", f"b3{low}a", -1.0), (f"SUM{first}", f"b3{low}b", -1.0),
                 (f"SUM{second}", f"b2{high}a", 0.5), (f"SUM{second}", f"b2{high}b", 0.5)]
    sides = array_ratios.measure(netlist(couplings))
    side, name, error = array_ratios.worst_ratio(sides)
    assert (side, name) == (first, "3")
    assert error == pytest.approx(-100 * 2.0 / (20 * SUB_UNIT_FF))


def test_missing_unit_fails():
    print("refusing an array with no feedback sub-units on side N")
    with pytest.raises(array_ratios.NetlistError):
        array_ratios.measure(netlist([], drop="bfn"))


def test_garbled_value_fails():
    print("refusing a capacitor with no value")
    text = netlist([]).replace(".ends", "Cw9 SUMP bfp 1.2.3f\n.ends")
    with pytest.raises(array_ratios.NetlistError):
        array_ratios.measure(text)


def test_missing_file_fails(tmp_path):
    print("refusing a netlist that is not there")
    assert array_ratios.main([str(tmp_path / "front_array.spice")]) == 2
