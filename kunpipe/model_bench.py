"""Model bench: block runs at the corner, then the model over its instances."""

import json
import math
import os
import re
import resource
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kunpipe import model, spice, trim
from kunpipe.rsd_threshold import compose

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23

RATIOS = model.RATIO_NAMES
SEGMENTS = [f"segment{k}_pct" for k in range(1, 15)]

# Mismatch decks and their seeded samples; the nominal run of each gives the mean
SAMPLED = {
    "cap_ratio": ("benches/cap_ratio.sp", RATIOS + ["front_unit_ff", "rsd_unit_ff"], 200),
    "front_offset": ("benches/front_offset.sp", ["offset_mv"], 10),
    "comparator_offset": ("benches/comparator_offset.sp", ["offset_mv", "undecided_steps"], 30),
    "ref2_error": ("benches/ref2_error.sp", ["error_pct"], 30),
    "ladder_taps": ("benches/ladder_taps.sp", SEGMENTS, 30),
}
NOMINAL = {
    "front_ota_ac": ("benches/front_ota_ac.sp", ["dc_gain_db", "front_beta"]),
    "rsd_ota_ac": ("benches/rsd_ota_ac.sp", ["dc_gain_db", "swing_gain_db"]),
    "ref2_settle": ("benches/ref2_settle.sp", ["residual_mv"]),
    "ref2_step": ("benches/ref2_step.sp", ["vr2_error_pct"]),
    "front_ota_noise": ("benches/front_ota_noise.sp", ["output_noise_uv"]),
    "ref2_noise": ("benches/ref2_noise.sp", ["output_noise_uv"]),
}
WORKERS = 2
INSTANCES = 1000
SEED = 1
MODEL_FIGURES = ["dnl_yield_pct", "inl_yield_pct", "gain_error_yield_pct", "sndr_db"]

# Front gain 4, then the RSD stage's gain of 2 for each of the seven residues after it
FRONT_GAIN = 4
RSD_STAGES = 7


def mismatch_header(text, seed):
    """The corner's header with device mismatch on and the sample's own seed."""
    switch = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", re.M | re.I)
    seeded = re.compile(r"^\.option\s+seed\s*=\s*\d+\s*$", re.M | re.I)
    if not switch.search(text) or not seeded.search(text):
        raise spice.SimulationError("the header has no mismatch switch or no seed line")
    text = switch.sub(".param MC_MM_SWITCH=1", text)
    return seeded.sub(f".option seed={seed}", text)


def spread(values):
    """Mean and sample standard deviation."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise ValueError("a spread needs at least two samples")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a sample is not a number")
    return statistics.fmean(values), statistics.stdev(values)


def kt_c_noise(temp_c, capacitance):
    """Differential kT/C noise in volts rms of a pair of capacitors, each of the given value."""
    if capacitance <= 0:
        raise ValueError("capacitance must be positive")
    return math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / capacitance)


def rsd_referral():
    """Input-referred weight of noise sampled with each of r0 to r6, root sum of squares.

    Noise on the RSD stage's outputs r1 to r7 weighs half as much, one gain of 2 further on.
    """
    return math.sqrt(sum((1 / (FRONT_GAIN * 2 ** stage)) ** 2 for stage in range(RSD_STAGES)))


def sigmas(samples):
    """Spreads of the seeded samples, by the model's parameter names."""
    segments = [spread([sample[name] for sample in samples["ladder_taps"]])[1] for name in SEGMENTS]
    return {
        "ratio_sigma_pct": {name: spread([sample[name] for sample in samples["cap_ratio"]])[1] for name in RATIOS},
        "ladder_segment_sigma_pct": statistics.fmean(segments),
        "front_offset_mv_sigma": spread([sample["offset_mv"] for sample in samples["front_offset"]])[1],
        "comparator_offset_mv_sigma": spread([sample["offset_mv"] for sample in samples["comparator_offset"]])[1],
        "vr2_error_pct_sigma": spread([sample["error_pct"] for sample in samples["ref2_error"]])[1],
    }


def parameters(nominal, temp_c, spreads=None, corner="no corner"):
    """Model parameters from the nominal runs, with the seeded spreads where they were run."""
    spreads = spreads or {
        "ratio_sigma_pct": {name: 0.0 for name in RATIOS},
        "ladder_segment_sigma_pct": 0.0,
        "front_offset_mv_sigma": 0.0,
        "comparator_offset_mv_sigma": 0.0,
        "vr2_error_pct_sigma": 0.0,
    }

    # Sampling capacitance of a side: the feedback unit and the three DAC units
    front_unit = nominal["cap_ratio"]["front_unit_ff"] * 1e-15
    rsd_unit = nominal["cap_ratio"]["rsd_unit_ff"] * 1e-15
    front_kt_c = kt_c_noise(temp_c, FRONT_GAIN * front_unit)
    rsd_kt_c = kt_c_noise(temp_c, 2 * rsd_unit)

    # Same OTA and load in the RSD stage, so its .noise output is taken as the front's
    ota_output = nominal["front_ota_noise"]["output_noise_uv"] * 1e-6
    vr2_output = nominal["ref2_noise"]["output_noise_uv"] * 1e-6

    # An RSD set with Cs = Cf has the front's parasitic ratio against one unit
    front_beta = nominal["front_ota_ac"]["front_beta"]
    rsd_beta = 1 / (1 / front_beta - 3)

    return {
        **spreads,
        "corner": f"{corner} at {temp_c:g} C",
        "injected_offset_v": trim.INJECTED_OFFSET,
        "injected_ref_pct": trim.INJECTED_VR2 * 100,
        "ratio_mean_pct": {name: nominal["cap_ratio"][name] for name in RATIOS},
        "front_gain_db": nominal["front_ota_ac"]["dc_gain_db"],
        "front_beta": front_beta,
        "rsd_gain_db": nominal["rsd_ota_ac"]["swing_gain_db"],
        "rsd_beta": rsd_beta,
        "vr2_residual_mv": nominal["ref2_settle"]["residual_mv"],
        "vr2_error_pct_mean": nominal["ref2_error"]["error_pct"],
        "ref2_step_pct": nominal["ref2_step"]["step_pct"],
        "front_offset_mv_mean": nominal["front_offset"]["offset_mv"],
        "comparator_offset_mv_mean": nominal["comparator_offset"]["offset_mv"],
        "kt_c_noise_v": math.hypot(front_kt_c, rsd_kt_c * rsd_referral()),
        "kt_c_noise_source": "kT/C estimate of the front and RSD sampling capacitors",
        "front_ota_noise_v": ota_output / FRONT_GAIN,
        "front_ota_noise_source": ".noise estimate of the front OTA in its gain-4 network",
        "rsd_noise_v": ota_output * rsd_referral() / 2,
        "rsd_noise_source": ".noise estimate, the front OTA's output noise at each RSD residue",
        "vr2_noise_v": vr2_output * 3 / FRONT_GAIN,
        "vr2_noise_source": ".noise estimate of VR2 under its DAC load, at the front's largest digit",
    }


def step_pct(log):
    """Mean of the two Ref2 trim steps that ref2_step prints."""
    steps = [float(value) for name, value in spice.FIGURE.findall(log) if name.lower() == "step_pct"]
    if len(steps) != 2:
        raise spice.SimulationError(f"ref2_step printed {len(steps)} steps, not 2")
    return statistics.fmean(steps)


def run_deck(name, path, expected, header, cells, folder):
    deck = compose((ROOT / path).read_text(), header, cells)
    return spice.run(deck, folder, expected)


def block_runs(folder, header, cells, seeded=True):
    """Every nominal run, then every seeded sample, two at a time."""
    header_text = Path(header).read_text()
    jobs = []
    for name, (path, expected, count) in SAMPLED.items():
        jobs.append((name, 0, path, expected, header))
        for seed in range(1, count + 1 if seeded else 1):
            sample_header = folder / "headers" / f"{name}_{seed}.spice"
            sample_header.parent.mkdir(parents=True, exist_ok=True)
            sample_header.write_text(mismatch_header(header_text, seed))
            jobs.append((name, seed, path, expected, str(sample_header)))
    for name, (path, expected) in NOMINAL.items():
        jobs.append((name, 0, path, expected, header))

    def one(job):
        name, seed, path, expected, used = job
        return job, run_deck(name, path, expected, used, cells, folder / name / f"sample_{seed}")

    nominal, samples = {}, {name: [] for name in SAMPLED}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for count, (job, figures) in enumerate(pool.map(one, jobs), start=1):
            name, seed = job[0], job[1]
            if seed == 0:
                nominal[name] = figures
            else:
                samples[name].append(figures)
            if count % 50 == 0 or count == len(jobs):
                print(f"block runs: {count} of {len(jobs)} done", flush=True)

    undecided = sum(sample["undecided_steps"] for sample in samples["comparator_offset"])
    if undecided or nominal["comparator_offset"]["undecided_steps"]:
        raise spice.SimulationError(f"{undecided} comparator steps undecided")
    nominal["ref2_step"]["step_pct"] = step_pct((folder / "ref2_step" / "sample_0" / "run.log").read_text())
    return nominal, samples


def model_figures(text):
    figures = spice.figures(text, MODEL_FIGURES)
    if any(not math.isfinite(value) for value in figures.values()):
        raise spice.SimulationError("the model printed a figure that is not a number")
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ.get("SIGNOFF_CORNER", "no corner")
    print(f"model at {corner}, {temp_c:g} C", flush=True)

    # Block runs
    nominal, samples = block_runs(folder, header, cells)
    values = parameters(nominal, temp_c, sigmas(samples), corner)
    path = folder / "parameters.json"
    path.write_text(json.dumps(values, indent=1, sort_keys=True))
    for key, value in sorted(values.items()):
        if not isinstance(value, dict):
            print(f"parameter {key}: {value}")

    # Model over its instances
    done = subprocess.run([sys.executable, "-m", "kunpipe.model", str(path), "--instances", str(INSTANCES),
                           "--seed", str(SEED)], capture_output=True, text=True, cwd=ROOT)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    print(done.stdout, end="")
    if done.returncode != 0:
        print(done.stderr, end="")
        print(f"the model exited with {done.returncode}")
        return 1
    model_figures(done.stdout)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
