# Crossing runs

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "crossings/kunpipe.toml"
CROSSINGS = ["slow_low_rc", "fast_high_rc"]

# Runs at once, each one ngspice process or one command bench
WORKERS = 4
BENCHES = [
    "ladder_taps",
    "mux_ron",
    "comparator_speed",
    "front_ota_ac",
    "front_settle",
    "rsd_ota_ac",
    "ref2_ac",
    "ref2_step",
    "ref2_settle",
    "startup",
    "flash_threshold",
    "rsd_threshold",
    "clock_overlap",
    "supply",
]


def simulate(bench, crossing):
    out = Path("build/signoff") / f"crossings-{bench}-{crossing}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing, "-j", "2", "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(result.stdout + result.stderr)
    figures = [line for line in result.stdout.splitlines() if line.startswith(f"{bench} {crossing}:")]
    return result.returncode, figures, out


def main(names):
    unknown = [name for name in names if name not in BENCHES]
    if unknown:
        print(f"crossings: unknown bench {' '.join(unknown)}")
        return 2

    # Run each bench at both crossings
    runs = [(bench, crossing) for bench in names or BENCHES for crossing in CROSSINGS]
    print(f"crossings: {len(runs)} runs, {WORKERS} at once", flush=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda run: simulate(*run), runs))

    failed = []
    for (bench, crossing), (code, figures, out) in zip(runs, results):
        print(f"crossings: {bench} at {crossing}", flush=True)
        for line in figures:
            print(f"  {line}", flush=True)

        # A run that printed no figures did not run, whatever its exit code
        if code != 0 or not figures:
            failed.append(f"{bench} at {crossing}")
            print(f"  failed (exit {code}, {len(figures)} figure lines), see {out}/sim.log", flush=True)

    # Summary
    if failed:
        print(f"crossings: {len(failed)} runs failed: {', '.join(failed)}")
        return 1
    print("crossings: every run printed its figures")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
