"""Strobe margins from switch and strobe waveforms."""

from pathlib import Path

import pytest

from kunpipe import strobes

CASES = Path(__file__).parent / "cases"
NS = 1e-9


def pulse_low(edges, fall, rise):
    """A signal high except between fall and rise, as (time, volts) corners."""
    return sorted(edges + [(fall - 0.05 * NS, 1.8), (fall + 0.05 * NS, 0.0), (rise - 0.05 * NS, 0.0), (rise + 0.05 * NS, 1.8)])


def table(signals, stop=200 * NS, step=0.01 * NS):
    """Columns sampled from piecewise-linear signals given as lists of (time, volts)."""
    time = [index * step for index in range(int(stop / step) + 1)]
    columns = {"time": time}
    for name, corners in signals.items():
        values = []
        for moment in time:
            value = corners[0][1]
            for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
                if t0 <= moment <= t1:
                    value = v0 + (v1 - v0) * (moment - t0) / (t1 - t0) if t1 > t0 else v1
                    break
                if moment > t1:
                    value = v1
            values.append(value)
        columns[name] = values
    return columns


def strobe(rise):
    return [(0, 0.0), (rise - 0.05 * NS, 0.0), (rise + 0.05 * NS, 1.8), (rise + 20 * NS, 1.8), (rise + 20.1 * NS, 0.0)]


def switch_falling(at):
    return [(0, 1.8), (at - 0.05 * NS, 1.8), (at + 0.05 * NS, 0.0)]


def test_known_margins():
    print("strobe 3 ns after the opening and 6 ns before the release")
    columns = table({"s": strobe(53 * NS), "open": switch_falling(50 * NS), "release": switch_falling(59 * NS)})
    early, late = strobes.margins(columns, "s", ["open"], ["release"], 0.9)
    assert early == pytest.approx(3 * NS, abs=0.02 * NS)
    assert late == pytest.approx(6 * NS, abs=0.02 * NS)


def test_strobe_after_the_release_is_negative():
    columns = table({"s": strobe(61 * NS), "open": switch_falling(50 * NS), "release": switch_falling(59 * NS)})
    early, late = strobes.margins(columns, "s", ["open"], ["release"], 0.9)
    assert early == pytest.approx(11 * NS, abs=0.02 * NS)
    assert late == pytest.approx(-2 * NS, abs=0.02 * NS)


@pytest.mark.parametrize("first, second", [(57 * NS, 54 * NS), (54 * NS, 57 * NS)])
def test_worst_release_in_either_order(first, second):
    columns = table({"s": strobe(52 * NS), "open": switch_falling(50 * NS),
                     "a": switch_falling(first), "b": switch_falling(second)})
    early, late = strobes.margins(columns, "s", ["open"], ["a", "b"], 0.9)
    assert late == pytest.approx(2 * NS, abs=0.02 * NS)


@pytest.mark.parametrize("first, second", [(52 * NS, 55 * NS), (55 * NS, 52 * NS)])
def test_worst_strobe_in_either_order(first, second):
    signals = {"s": strobe(first)[:3] + [(first + 1 * NS, 1.8), (first + 1.1 * NS, 0.0)]}
    signals["s"] += [(second - 0.05 * NS + 100 * NS, 0.0), (second + 0.05 * NS + 100 * NS, 1.8)]
    signals["open"] = [(0, 1.8), (49.95 * NS, 1.8), (50.05 * NS, 0.0), (100 * NS, 0.0), (100.1 * NS, 1.8),
                       (149.95 * NS, 1.8), (150.05 * NS, 0.0)]
    signals["release"] = [(0, 1.8), (57.95 * NS, 1.8), (58.05 * NS, 0.0), (100 * NS, 0.0), (100.1 * NS, 1.8),
                          (157.95 * NS, 1.8), (158.05 * NS, 0.0)]
    early, late = strobes.margins(table(signals), "s", ["open"], ["release"], 0.9)
    assert early == pytest.approx(2 * NS, abs=0.02 * NS)
    assert late == pytest.approx(3 * NS, abs=0.02 * NS)


def test_idle_strobe_is_left_out():
    columns = table({"s": [(0, 0.0), (9.95 * NS, 0.0), (10.05 * NS, 1.8), (20 * NS, 1.8), (20.1 * NS, 0.0),
                           (152.95 * NS, 0.0), (153.05 * NS, 1.8)],
                     "open": switch_falling(150 * NS), "release": switch_falling(159 * NS)})
    early, late = strobes.margins(columns, "s", ["open"], ["release"], 0.9)
    assert early == pytest.approx(3 * NS, abs=0.02 * NS)


def test_no_strobe_in_a_window_fails():
    columns = table({"s": [(0, 0.0)], "open": switch_falling(50 * NS), "release": switch_falling(59 * NS)})
    with pytest.raises(strobes.MeasurementError):
        strobes.margins(columns, "s", ["open"], ["release"], 0.9)


def test_missing_waveform_fails():
    columns = table({"s": strobe(53 * NS), "open": switch_falling(50 * NS)})
    with pytest.raises(strobes.MeasurementError):
        strobes.margins(columns, "s", ["open"], ["release"], 0.9)


def test_reads_a_wrdata_table():
    columns = strobes.read_table(CASES / "strobes_short.txt")
    assert set(columns) == {"time", "xdut.fclk", "xdut.xfront.top"}
    assert columns["xdut.fclk"][-1] == pytest.approx(1.8)


def test_garbled_table_fails():
    with pytest.raises(strobes.MeasurementError):
        strobes.read_table(CASES / "strobes_garbled.txt")


def switch_rising(at):
    return [(0, 0.0), (at - 0.05 * NS, 0.0), (at + 0.05 * NS, 1.8)]


def hold_signals(hold_fall, hold_rise, amplify_rise, amplify_fall, other_rise, other_fall):
    """A hold low across two amplify phases, the first on aa and the second on ba."""
    return {
        "hold": [(0, 1.8), (hold_fall - 0.05 * NS, 1.8), (hold_fall + 0.05 * NS, 0.0),
                 (hold_rise - 0.05 * NS, 0.0), (hold_rise + 0.05 * NS, 1.8),
                 (hold_fall + 99.95 * NS, 1.8), (hold_fall + 100.05 * NS, 0.0),
                 (hold_rise + 99.95 * NS, 0.0), (hold_rise + 100.05 * NS, 1.8)],
        "aa": [(0, 0.0), (amplify_rise - 0.05 * NS, 0.0), (amplify_rise + 0.05 * NS, 1.8),
               (amplify_fall - 0.05 * NS, 1.8), (amplify_fall + 0.05 * NS, 0.0)],
        "ba": [(0, 0.0), (other_rise - 0.05 * NS, 0.0), (other_rise + 0.05 * NS, 1.8),
               (other_fall - 0.05 * NS, 1.8), (other_fall + 0.05 * NS, 0.0)],
    }


def test_known_hold_gaps():
    print("aa closes 1.5 ns after the hold lets go and opens 0.8 ns before it returns, less two 0.01 ns steps")
    columns = table(hold_signals(20 * NS, 61 * NS, 21.5 * NS, 60.2 * NS, 121.5 * NS, 160.2 * NS))
    releases, returns = strobes.hold_gaps(columns, "hold", ["aa", "ba"], 0.9)
    assert [gap for _, _, gap in releases] == pytest.approx([1.48 * NS, 1.48 * NS], abs=0.005 * NS)
    assert [gap for _, _, gap in returns] == pytest.approx([0.78 * NS, 0.78 * NS], abs=0.005 * NS)
    assert releases[0][:2] == ("aa", pytest.approx(21.5 * NS, abs=0.02 * NS))
    assert returns[1][:2] == ("ba", pytest.approx(160.2 * NS, abs=0.02 * NS))


@pytest.mark.parametrize("first, second", [(21.2 * NS, 122.0 * NS), (22.0 * NS, 121.2 * NS)])
def test_smallest_release_in_either_order(first, second):
    columns = table(hold_signals(20 * NS, 61 * NS, first, 60.2 * NS, second, 160.2 * NS))
    releases, returns = strobes.hold_gaps(columns, "hold", ["aa", "ba"], 0.9)
    assert min(gap for _, _, gap in releases) == pytest.approx(1.18 * NS, abs=0.005 * NS)
    assert max(gap for _, _, gap in releases) == pytest.approx(1.98 * NS, abs=0.005 * NS)


@pytest.mark.parametrize("first, second", [(60.5 * NS, 159.0 * NS), (59.0 * NS, 160.5 * NS)])
def test_smallest_return_in_either_order(first, second):
    columns = table(hold_signals(20 * NS, 61 * NS, 21.5 * NS, first, 121.5 * NS, second))
    releases, returns = strobes.hold_gaps(columns, "hold", ["aa", "ba"], 0.9)
    assert min(gap for _, _, gap in returns) == pytest.approx(0.48 * NS, abs=0.005 * NS)
    assert max(gap for _, _, gap in returns) == pytest.approx(1.98 * NS, abs=0.005 * NS)


def test_overlap_gives_a_negative_gap():
    columns = table(hold_signals(20 * NS, 61 * NS, 19.7 * NS, 61.4 * NS, 121.5 * NS, 160.2 * NS))
    releases, returns = strobes.hold_gaps(columns, "hold", ["aa", "ba"], 0.9)
    assert min(gap for _, _, gap in releases) == pytest.approx(-0.32 * NS, abs=0.005 * NS)
    assert min(gap for _, _, gap in returns) == pytest.approx(-0.42 * NS, abs=0.005 * NS)


def test_missing_hold_waveform_fails():
    signals = hold_signals(20 * NS, 61 * NS, 21.5 * NS, 60.2 * NS, 121.5 * NS, 160.2 * NS)
    del signals["hold"]
    with pytest.raises(strobes.MeasurementError):
        strobes.hold_gaps(table(signals), "hold", ["aa", "ba"], 0.9)


def test_amplify_edge_without_hold_edge_fails():
    signals = hold_signals(20 * NS, 61 * NS, 21.5 * NS, 60.2 * NS, 121.5 * NS, 160.2 * NS)
    signals["hold"] = [(0, 1.8)]
    with pytest.raises(strobes.MeasurementError):
        strobes.hold_gaps(table(signals), "hold", ["aa", "ba"], 0.9)


def test_no_amplify_phase_fails():
    signals = {"hold": switch_falling(20 * NS), "aa": [(0, 0.0)], "ba": [(0, 0.0)]}
    with pytest.raises(strobes.MeasurementError):
        strobes.hold_gaps(table(signals), "hold", ["aa", "ba"], 0.9)


def test_short_hold_pulse_pairs_with_the_right_edge():
    print("a 1.2 ns hold pulse ends 1 ns after ba rises, which the pairing must not take for its release")
    signals = {"hold": [(0, 1.8), (9.95 * NS, 1.8), (10.05 * NS, 0.0), (20.95 * NS, 0.0), (21.05 * NS, 1.8),
                        (22.15 * NS, 1.8), (22.25 * NS, 0.0)],
               "aa": [(0, 0.0)],
               "ba": [(0, 0.0), (11.15 * NS, 0.0), (11.25 * NS, 1.8), (19.95 * NS, 1.8), (20.05 * NS, 0.0)]}
    releases, returns = strobes.hold_gaps(table(signals, stop=40 * NS), "hold", ["aa", "ba"], 0.9)
    assert [gap for _, _, gap in releases] == pytest.approx([1.18 * NS], abs=0.005 * NS)
    assert [gap for _, _, gap in returns] == pytest.approx([0.98 * NS], abs=0.005 * NS)


def test_edges_before_the_start_are_left_out():
    signals = hold_signals(20 * NS, 61 * NS, 21.5 * NS, 60.2 * NS, 121.5 * NS, 160.2 * NS)
    signals["aa"] = [(0, 0.0), (4.95 * NS, 0.0), (5.05 * NS, 1.8), (5.95 * NS, 1.8), (6.05 * NS, 0.0),
                     (21.45 * NS, 0.0), (21.55 * NS, 1.8), (60.15 * NS, 1.8), (60.25 * NS, 0.0)]
    with pytest.raises(strobes.MeasurementError):
        strobes.hold_gaps(table(signals), "hold", ["aa", "ba"], 0.9)
    releases, returns = strobes.hold_gaps(table(signals), "hold", ["aa", "ba"], 0.9, start=10 * NS)
    assert min(gap for _, _, gap in releases) == pytest.approx(1.48 * NS, abs=0.005 * NS)
    assert len(releases) == 2


def converter_signals():
    """Hold and amplify gates under their converter names, with a glitch before the reset's release."""
    signals = hold_signals(20 * NS, 61 * NS, 21.5 * NS, 60.2 * NS, 121.5 * NS, 160.2 * NS)
    signals["aa"] = [(0, 0.0), (2.95 * NS, 0.0), (3.05 * NS, 1.8), (3.95 * NS, 1.8), (4.05 * NS, 0.0)] + signals["aa"][1:]
    renamed = {"xdut.xrsd.hold": signals["hold"], "xdut.xrsd.aa": signals["aa"], "xdut.xrsd.ba": signals["ba"]}
    renamed["reset_n"] = [(0, 1.8), (1 * NS, 1.8), (2 * NS, 0.0), (10 * NS, 0.0), (11 * NS, 1.8)]
    return renamed


def test_hold_figures_from_the_reset_on():
    print("the glitch before the reset's release is left out")
    figures = strobes.hold_figures(table(converter_signals()), 1.8)
    assert figures["hold_release_ns"] == pytest.approx(1.48, abs=0.005)
    assert figures["hold_return_ns"] == pytest.approx(0.78, abs=0.005)
    assert figures["hold_gap_ns"] == pytest.approx(0.78, abs=0.005)


def test_hold_figures_without_reset_fail():
    signals = converter_signals()
    del signals["reset_n"]
    with pytest.raises(strobes.MeasurementError):
        strobes.hold_figures(table(signals), 1.8)
    signals["reset_n"] = [(0, 0.0)]
    with pytest.raises(strobes.MeasurementError):
        strobes.hold_figures(table(signals), 1.8)


def coarsened(columns, start, stop):
    """The same columns with every sample strictly between start and stop taken out."""
    keep = [index for index, moment in enumerate(columns["time"]) if not start < moment < stop]
    return {name: [values[index] for index in keep] for name, values in columns.items()}


def test_coarse_step_shrinks_the_gap():
    print("aa's fall inside one 0.6 ns time step: 0.7 ns read, less 0.6 and 0.01 ns of steps")
    columns = coarsened(table(hold_signals(20 * NS, 61 * NS, 21.5 * NS, 60.2 * NS, 121.5 * NS, 160.2 * NS)),
                        60.0 * NS, 60.6 * NS)
    releases, returns = strobes.hold_gaps(columns, "hold", ["aa", "ba"], 0.9)
    assert min(gap for _, _, gap in returns) == pytest.approx(0.09 * NS, abs=0.005 * NS)


def test_one_step_across_the_whole_interlock_reads_an_overlap():
    print("aa's fall and the hold's return inside one 1.3 ns time step")
    columns = coarsened(table(hold_signals(20 * NS, 61 * NS, 21.5 * NS, 60.2 * NS, 121.5 * NS, 160.2 * NS)),
                        60.0 * NS, 61.3 * NS)
    releases, returns = strobes.hold_gaps(columns, "hold", ["aa", "ba"], 0.9)
    assert min(gap for _, _, gap in returns) == pytest.approx(-2.6 * NS, abs=0.005 * NS)


def test_fine_steps_away_from_the_edges_do_not_matter():
    columns = coarsened(table(hold_signals(20 * NS, 61 * NS, 21.5 * NS, 60.2 * NS, 121.5 * NS, 160.2 * NS)),
                        30.0 * NS, 50.0 * NS)
    releases, returns = strobes.hold_gaps(columns, "hold", ["aa", "ba"], 0.9)
    assert min(gap for _, _, gap in returns) == pytest.approx(0.78 * NS, abs=0.005 * NS)


def test_step_width_at_a_moment():
    time = [0.0, 1.0, 3.0, 3.5]
    assert strobes.step_at(time, 2.0) == pytest.approx(2.0)
    assert strobes.step_at(time, 3.2) == pytest.approx(0.5)
    assert strobes.step_at(time, 0.5) == pytest.approx(1.0)
