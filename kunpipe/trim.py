"""Trim bench: offset and gain searches on the transistor-level converter, then eight conversions."""

import math
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kunpipe import correction, search, spice

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ["netlist/flash.spice", "netlist/front_mdac.spice", "netlist/rsd_stage.spice", "netlist/strobes.spice",
           "netlist/kunpipe.spice"]
INPUTS = [-0.75, -0.42, -0.21, -0.04, 0.05, 0.23, 0.44, 0.75]
LSB = 1.6 / 1024
INJECTED_OFFSET = 0.020
INJECTED_VR2 = 0.03

# Timing of one conversion: the first clock edge starts c0, CODE is published one cycle
# after the last decision (c6 in normal mode, c7 in test mode)
# The first edge waits 2 us for the selected taps to settle. The hold capacitors pull T14 and T2
# by 0.3 V when the selection is made, and the taps recover through the 14 kohm main string with a
# 110 ns (tt) to 145 ns (slow) time constant. In continuous conversion they have 9 us to recover.
FIRST_EDGE = 2e-6
PUBLISHED = {False: 6, True: 7}

# Solver settings: options and xtrtol, which overrides the trtol of 1 that any XSPICE
# device forces. Trap with xtrtol=5 stepped over the start of comparator regenerations and
# moved readings by up to 34 LSB in the convergence run. Gear with xtrtol=5 read all 14 cases of
# the convergence run within 1/8 LSB of the reference, where xtrtol=3 read -0.40 V at fast
# 3/8 LSB high, so the bench runs gear with xtrtol=5.
# The default chgtol stays: at 3e-14 gear stepped over a flash comparator's regeneration at
# slow and resolved it against 124 mV of overdrive.
SOLVERS = {
    "reference": ("klu method=gear reltol=1e-4", None),
    "gear": ("klu method=gear reltol=1e-3", None),
    "gear3": ("klu method=gear reltol=1e-3", 3),
    "gear5": ("klu method=gear reltol=1e-3", 5),
    "trap5": ("klu method=trap reltol=1e-3", 5),
}
SOLVER = "gear5"
STEP = "10n"

# Decisions of each search taken in one round: one, so that every search step costs one
# conversion, and the last round also reads the pair around the crossing
LOOKAHEAD = 1

# Conversions that one bench runs at once: each takes about 0.85 GB, and the three corners run together
# beside the other benches on the same 8 cores, so more at once only splits the cores further
WORKERS = 4

# The controller's own search ends by the 143rd rising edge after CAL rises (133 and 123 when
# neither search converts code 0)
SEARCH_EDGES = 145

# CAL rises after three clock edges with it low, because the controller takes a CAL that no edge
# after reset has seen low as held through reset and starts no search
SEARCH_CAL = FIRST_EDGE + 2.2e-6
SELF_PINS = ["cal_done"] + [f"tq{bit}" for bit in range(6)] + [f"rq{bit}" for bit in range(6)]

PINS = ["code9", "code8", "code7", "code6", "code5", "code4", "code3", "code2", "code1", "code0", "fine2", "fine1", "fine0"]
FLASH = ["q1", "q2", "q3", "q4", "q5", "q6"]

# Flash comparators' reference taps (REFP, REFN), as netlist/flash.spice connects them
FLASH_TAPS = [("t3", "t13"), ("t5", "t11"), ("t7", "t9"), ("t9", "t7"), ("t11", "t5"), ("t13", "t3")]
STROBE_NODES = ["ainp", "ainn", "t3", "t5", "t7", "t9", "t11", "t13"]

# A decision against more overdrive than the flash threshold row allows means that the time
# step skipped the comparator's regeneration
OVERDRIVE_BOUND = 0.040


class DecisionError(spice.SimulationError):
    pass


def flash_contradictions(strobe, decisions, bound=OVERDRIVE_BOUND):
    """Flash comparators whose decision contradicts more than bound of overdrive at the strobe.

    strobe holds the node voltages at the strobe's rise, decisions each comparator's output bit.
    Returns (comparator number, overdrive in volts, decision) for each contradiction.
    """
    missing = [node for node in STROBE_NODES if node not in strobe]
    missing += [node for node in FLASH if node not in decisions]
    if missing:
        raise spice.SimulationError(f"no value at the strobe for {', '.join(missing)}")
    wrong = []
    for number, (node, (refp, refn)) in enumerate(zip(FLASH, FLASH_TAPS), start=1):
        if decisions[node] not in (0, 1):
            raise spice.SimulationError(f"{node} decision {decisions[node]} is not 0 or 1")
        overdrive = (strobe["ainp"] - strobe["ainn"]) - (strobe[refp] - strobe[refn])
        if (overdrive > bound and decisions[node] == 0) or (overdrive < -bound and decisions[node] == 1):
            wrong.append((number, overdrive, decisions[node]))
    return wrong


def trim_netlist(offset_volts=INJECTED_OFFSET, vr2_share=INJECTED_VR2):
    """The top level with an offset in series with the input_mux outputs and Ref2's output raised by a share."""
    text = "\n".join((ROOT / name).read_text() for name in PARENTS)
    text, muxes = re.subn(r"(?im)^(XMUX\s.*?)\bAINP\s+AINN\b", r"\1AINP_MUX AINN_MUX", text)
    text, refs = re.subn(r"(?im)^(XREF2\s+VREFP\s+VREFN\s+)VR2\b", r"\1VR2_REF2", text)
    if muxes != 1 or refs != 1:
        raise spice.SimulationError("the top level has no single XMUX and XREF2 to inject errors into")
    injection = "\n".join([
        "* Injected errors of the trim bench",
        f"VINJP AINP AINP_MUX {offset_volts / 2:g}",
        f"VINJN AINN AINN_MUX {-offset_volts / 2:g}",
        f"VINJR VR2 VR2_REF2 {{{vr2_share:g}*(vrefp-vrefn)}}",
        ".ends kunpipe",
    ])
    text, ends = re.subn(r"(?im)^\.ends\s+kunpipe\s*$", injection, text)
    if ends != 1:
        raise spice.SimulationError("the top level has no .ends kunpipe")
    return re.sub(r'sim_args=\["[^"]*"\]', 'sim_args=["./controller.vvp"]', text)


def level(name, volts, at=2e-9):
    """A pin driven from 0 V to its level with a 1 ns edge, so the controller sees an event."""
    return f"V{name} {name} 0 pwl(0 0 {at:g} 0 {at + 1e-9:g} {volts})"


def bits(name, value, width):
    return [level(f"{name}{bit}", "{vdd}" if value >> bit & 1 else 0) for bit in reversed(range(width))]


def conversion_deck(header, cells, top, volts, offset_code, ref_code, test, select, solver=SOLVER, vdd=1.8):
    """One conversion from the reset state. select: 0 input, 1 mid tap, 2 gain taps."""
    options, xtrtol = SOLVERS[solver]
    cal_sel = {0: 3, 1: 1, 2: 2}[select]
    # CODE settles within 1 ns of the publishing edge. Most of an edge's time steps come in the
    # 20 ns after it, so the run ends 10 ns after that edge.
    stop = FIRST_EDGE + PUBLISHED[test] * 1e-6 + 10e-9
    probe = stop - 2e-9
    flash_at = FIRST_EDGE + 0.75e-6
    lines = [
        "* kunpipe trim step",
        f'.include "{header}"',
        f'.include "{cells}"',
        f'.include "{top}"',
        "",
        "* Supplies, references from 1 ohm with 100 nF at the pins, input from 50 ohm",
        "VDDA vdda 0 {vdd}",
        "VDDD vddd 0 {vdd}",
        "VREFP vrefp_source 0 {vrefp}",
        "RREFP vrefp_source vrefp 1",
        "CREFP vrefp 0 100n",
        "VREFN vrefn_source 0 {vrefn}",
        "RREFN vrefn_source vrefn 1",
        "CREFN vrefn 0 100n",
        f"VINP vinp_source 0 {{vcm+{volts / 2}}}",
        "RINP vinp_source vinp 50",
        f"VINN vinn_source 0 {{vcm-{volts / 2}}}",
        "RINN vinn_source vinn 50",
        "",
        "* Pins: a reset pulse, then the trim codes load and conversions start",
        f"VCLK clk_source 0 pulse(0 {{vdd}} {FIRST_EDGE:g} 1n 1n 499n 1u)",
        "RCLK clk_source clk 50",
        "VRESET_N reset_n 0 pwl(0 {vdd} 1n {vdd} 2n 0 10n 0 11n {vdd})",
        level("start", "{vdd}", 3e-9),
        level("cal", "{vdd}" if test else 0),
        *bits("cal_sel", cal_sel, 2),
        *bits("trim_offset", offset_code, 6),
        *bits("trim_ref", ref_code, 6),
        "VTRIM_LOAD trim_load 0 pwl(0 0 20n 0 21n {vdd})",
        "",
        "XDUT vdda 0 vddd 0 vinp vinn vrefp vrefn clk reset_n start cal cal_sel1 cal_sel0",
        "+ trim_offset5 trim_offset4 trim_offset3 trim_offset2 trim_offset1 trim_offset0",
        "+ trim_ref5 trim_ref4 trim_ref3 trim_ref2 trim_ref1 trim_ref0 trim_load",
        "+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 fine2 fine1 fine0 done cal_done",
        "+ tq5 tq4 tq3 tq2 tq1 tq0 rq5 rq4 rq3 rq2 rq1 rq0 kunpipe",
        "",
        f".options {options}",
        ".save " + " ".join(f"v({pin})" for pin in PINS) + " " + " ".join(f"v(xdut.{node})" for node in FLASH),
        ".save " + " ".join(f"v(xdut.{node})" for node in STROBE_NODES + ["fclk"]),
        ".save i(VREFP) i(VREFN)",
        *(f".meas tran {pin} find v({pin}) at={probe:g}" for pin in PINS),
        *(f".meas tran {node} find v(xdut.{node}) at={flash_at:g}" for node in FLASH),
        "* Flash inputs and taps as the strobe rises",
        *(f".meas tran strobe_{node} find v(xdut.{node}) when v(xdut.fclk)={vdd / 2:g} rise=1" for node in STROBE_NODES),
        f".meas tran iref_p avg i(VREFP) from={FIRST_EDGE:g} to={probe:g}",
        f".meas tran iref_n avg i(VREFN) from={FIRST_EDGE:g} to={probe:g}",
        "* The analysis runs in the control block, which quits, so batch mode runs it once",
        ".control",
        "set num_threads=1",
        *([f"set xtrtol={xtrtol}"] if xtrtol else []),
        f"tran {STEP} {stop:g}",
        "rusage time totiter",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def self_trim_deck(header, cells, top, solver=SOLVER, vdd=1.8):
    """The controller's own search, CAL raised with CAL_SEL 0 three clock edges after reset, to CAL_DONE."""
    deck = conversion_deck(header, cells, top, 0.0, 32, 32, True, 1, solver, vdd)
    stop = SEARCH_CAL + SEARCH_EDGES * 1e-6 + 10e-9
    probe = stop - 2e-9
    kept = [line for line in deck.splitlines()
            if not line.startswith((".meas", "Vcal", "tran "))]
    index = kept.index(".control")
    measures = [f".meas tran {pin} find v({pin}) at={probe:g}" for pin in SELF_PINS]
    measures.append(f".meas tran cal_done_at when v(cal_done)={vdd / 2:g} rise=1")
    pins = [level("cal", "{vdd}", SEARCH_CAL), *bits("cal_sel", 0, 2), ".save " + " ".join(f"v({pin})" for pin in SELF_PINS)]
    kept[index:index] = pins + measures
    kept.insert(kept.index("rusage time totiter"), f"tran {STEP} {stop:g}")
    return "\n".join(kept) + "\n"


def self_trim():
    """Run the controller's own search on the transistor-level converter and print the codes it loads."""
    bench = Bench(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                  float(os.environ["SIGNOFF_VDD"]))
    folder = bench.folder / "self_trim"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "controller.vvp").symlink_to(bench.vvp)
    print(f"controller's own search at {os.environ.get('SIGNOFF_CORNER', 'no corner')}, injected"
          f" {INJECTED_OFFSET * 1e3:g} mV and {INJECTED_VR2 * 100:g}%", flush=True)
    deck = self_trim_deck(bench.header, bench.cells, bench.top, vdd=bench.vdd)
    try:
        values = spice.run(deck, folder, SELF_PINS + ["cal_done_at"])
    except spice.SimulationError as error:
        print(f"self trim: {error}", flush=True)
        return 1
    logic = {key: int(value > bench.vdd / 2) for key, value in values.items() if key in SELF_PINS}
    if not logic["cal_done"]:
        print("CAL_DONE is low at the end of the run", flush=True)
        return 1
    print(f"self_offset_code = {sum(logic[f'tq{bit}'] << bit for bit in range(6))}")
    print(f"self_ref_code = {sum(logic[f'rq{bit}'] << bit for bit in range(6))}")
    print(f"cal_done_us = {(values['cal_done_at'] - SEARCH_CAL) * 1e6:.4g}")
    return 0


class Bench:
    def __init__(self, folder, header, cells, vdd, offset_volts=INJECTED_OFFSET, vr2_share=INJECTED_VR2):
        self.folder = Path(folder)
        self.header = header
        self.cells = cells
        self.vdd = vdd
        self.offset_volts = offset_volts
        self.vr2_share = vr2_share
        self.count = 0
        self.lock = threading.Lock()
        self.top = self.folder / "kunpipe_trim.spice"
        self.top.write_text(trim_netlist(offset_volts, vr2_share))
        self.vvp = ROOT / "build" / "rtl" / "controller.vvp"
        if not self.vvp.is_file():
            raise spice.SimulationError(f"{self.vvp} is missing; run make first")

    def convert(self, volts, offset_code, ref_code, test, select, name=None, solver=SOLVER):
        with self.lock:
            self.count += 1
            name = name or f"step{self.count:02d}"
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        link = folder / "controller.vvp"
        if not link.exists():
            link.symlink_to(self.vvp)
        deck = conversion_deck(self.header, self.cells, self.top, volts, offset_code, ref_code, test, select, solver,
                               self.vdd)
        strobe_names = [f"strobe_{node}" for node in STROBE_NODES]
        values = spice.run(deck, folder, PINS + FLASH + strobe_names + ["iref_p", "iref_n"])
        logic = {key: int(value > self.vdd / 2) for key, value in values.items() if key in PINS + FLASH}

        # Fail a conversion whose flash decision contradicts its overdrive
        strobe = {node: values[f"strobe_{node}"] for node in STROBE_NODES}
        wrong = flash_contradictions(strobe, logic)
        if wrong:
            told = ", ".join(f"comparator {number} decided {decision} against {overdrive * 1e3:+.1f} mV"
                             for number, overdrive, decision in wrong)
            raise DecisionError(f"{name}: flash decision contradicts its overdrive at the strobe ({told})")
        code = sum(logic[f"code{bit}"] << bit for bit in range(10))
        fine = sum(logic[f"fine{bit}"] << bit for bit in range(3)) if test else None
        result = {
            "code": code,
            "x": correction.x_from_pins(code, fine),
            "flash_digit": sum(logic[node] for node in FLASH) - 3,
            "iref_p": -values["iref_p"],
            "iref_n": values["iref_n"],
        }
        print(f"{name}: {volts:+.3f} V select {select} offset {offset_code} ref {ref_code} -> code {code}"
              f" x {result['x']:.4f} Df {result['flash_digit']}", flush=True)
        return result

    def convert_many(self, jobs):
        """Conversions side by side, one ngspice run each; a job is the arguments of convert."""
        with ThreadPoolExecutor(max_workers=min(len(jobs), WORKERS)) as pool:
            return list(pool.map(lambda job: self.convert(*job), jobs))


def summarize(results):
    """Offset, gain error and worst code error after trim, in LSB, from the final conversions."""
    missing = [name for name in [f"input{index}" for index in range(len(INPUTS))] + ["fine_low", "fine_high", "fine_mid"]
               if name not in results]
    if missing:
        raise spice.SimulationError(f"no conversion for {', '.join(missing)}")
    errors = [abs(results[f"input{index}"]["code"] - correction.ideal_code(volts)) for index, volts in enumerate(INPUTS)]
    span = results["fine_high"]["x"] - results["fine_low"]["x"]
    return {
        "offset_lsb": abs(results["fine_mid"]["x"] - 512),
        "gain_error_lsb": abs(span / 960 - 1) * 1024,
        "code_error_lsb": max(errors),
    }


def agreement(transistor_codes, model_codes):
    """Largest difference between the model's and the transistors' codes at the eight inputs."""
    if len(transistor_codes) != len(INPUTS) or len(model_codes) != len(INPUTS):
        raise spice.SimulationError(f"{len(transistor_codes)} transistor and {len(model_codes)} model codes"
                                    f" for {len(INPUTS)} inputs")
    return max(abs(int(model) - int(transistor)) for transistor, model in zip(transistor_codes, model_codes))


def model_codes(bench, offset_code, ref_code):
    """The model's codes at the eight inputs, its parameters from nominal block runs at this corner."""
    from kunpipe import model, model_bench

    print("model agreement: nominal block runs", flush=True)
    nominal, _ = model_bench.block_runs(bench.folder / "blocks", bench.header, bench.cells, seeded=False)
    values = model_bench.parameters(nominal, float(os.environ["SIGNOFF_TEMP"]), corner=os.environ.get("SIGNOFF_CORNER"))
    values["injected_offset_v"] = bench.offset_volts
    values["injected_ref_pct"] = bench.vr2_share * 100
    parameters = model.Parameters.from_dict(values)
    return [int(code) for code in model.codes_at(parameters, INPUTS, offset_code, ref_code)]


def trim(bench):
    """Both searches, then the final conversions; returns the figures, or None if a check fails."""

    # Search the offset DAC at the mid tap, Ref2 at mid code
    print(f"offset search, decisions a round: {LOOKAHEAD}", flush=True)
    offset_code, readings = search.offset_search(
        lambda codes: [result["x"] for result in bench.convert_many([(0.0, code, 32, True, 1) for code in codes])],
        LOOKAHEAD)
    x_mid = readings[offset_code]
    print(f"offset search: code {offset_code}, x {x_mid:.4f}", flush=True)

    # Search Ref2 at T14/T2, where every flash digit must be 3
    flash_digits = []

    def convert_gain(codes):
        results = bench.convert_many([(0.0, offset_code, code, True, 2) for code in codes])
        flash_digits.extend(result["flash_digit"] for result in results)
        return [result["x"] for result in results]

    print(f"gain search, decisions a round: {LOOKAHEAD}", flush=True)
    ref_code, spans = search.gain_search(convert_gain, x_mid, LOOKAHEAD)
    print(f"gain search: code {ref_code}, span {spans[ref_code]:.4f}", flush=True)
    if set(flash_digits) != {3}:
        print(f"flash digits at T14/T2 were {sorted(set(flash_digits))}, not 3", flush=True)
        return None

    # Convert the eight inputs, the mid tap and full scale in parallel with the codes found
    jobs = [(volts, offset_code, ref_code, False, 0, f"input{index}") for index, volts in enumerate(INPUTS)]
    jobs += [(-0.75, offset_code, ref_code, True, 0, "fine_low"), (0.75, offset_code, ref_code, True, 0, "fine_high"),
             (0.0, offset_code, ref_code, True, 1, "fine_mid")]
    done = bench.convert_many(jobs)
    results = {job[5]: result for job, result in zip(jobs, done)}
    for index, volts in enumerate(INPUTS):
        print(f"input {volts:+.2f} V: code {results[f'input{index}']['code']}, ideal {correction.ideal_code(volts)}")

    figures = summarize(results)
    modelled = model_codes(bench, offset_code, ref_code)
    for volts, code in zip(INPUTS, modelled):
        print(f"model at {volts:+.2f} V: code {code}")
    figures.update({
        "model_agree_lsb": agreement([results[f"input{index}"]["code"] for index in range(len(INPUTS))], modelled),
        "offset_code": offset_code,
        "ref_code": ref_code,
        "flash_digit_gain": min(flash_digits),
        "iref_p_ua": max(result["iref_p"] for result in done) * 1e6,
        "iref_n_ua": max(result["iref_n"] for result in done) * 1e6,
        "conversions": bench.count,
    })
    return figures


def convert_once(volts):
    """One normal conversion of the converter as built, at mid-scale trim codes and with no injected error."""
    bench = Bench(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                  float(os.environ["SIGNOFF_VDD"]), 0.0, 0.0)
    print(f"converting {volts:+.4f} V at {os.environ.get('SIGNOFF_CORNER', 'no corner')}, trim codes 32 and 32",
          flush=True)
    try:
        result = bench.convert(volts, 32, 32, False, 0, "convert")
    except spice.SimulationError as error:
        print(f"convert: {error}", flush=True)
        return 1
    print(f"code = {result['code']}")
    print(f"ideal_code = {correction.ideal_code(volts)}")
    print(f"flash_digit = {result['flash_digit']}")
    return 0


def main(arguments):
    # One conversion for a first look, with its input from --at vin=VOLTS
    if arguments == ["--convert"]:
        return convert_once(float(os.environ["SIGNOFF_VIN"]))

    # The controller's own search on transistors is a record outside CI
    if arguments == ["--self"]:
        return self_trim()

    # The opposite injection is a record outside CI, which the bench runs with --opposite
    sign = -1 if arguments == ["--opposite"] else 1
    if arguments not in ([], ["--opposite"]):
        print(f"unknown arguments {arguments}", flush=True)
        return 2
    bench = Bench(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                  float(os.environ["SIGNOFF_VDD"]), sign * INJECTED_OFFSET, sign * INJECTED_VR2)
    print(f"trim at {os.environ.get('SIGNOFF_CORNER', 'no corner')}, injected {sign * INJECTED_OFFSET * 1e3:+g} mV"
          f" and {sign * INJECTED_VR2 * 100:+g}%", flush=True)
    try:
        figures = trim(bench)
    except spice.SimulationError as error:
        print(f"trim: {error}", flush=True)
        return 1
    if figures is None:
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0 if all(math.isfinite(value) for value in figures.values()) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
