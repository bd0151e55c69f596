"""Solver convergence of the trim bench's conversions."""

import os
import sys

from kunpipe import trim

# Test-mode conversions that the trim reads: the mid tap, T14/T2, and one of the eight inputs
CASES = [
    ("mid", 0.0, 1),
    ("gain", 0.0, 2),
    ("input", 0.44, 0),
]
OFFSET_CODE = 32
REF_CODE = 32
BOUND = 1 / 8


def shifts(readings, solver, reference="reference"):
    """Largest difference of x between a solver and the reference over the cases, in LSB."""
    missing = [(case, name) for case, _, _ in CASES for name in (solver, reference) if (case, name) not in readings]
    if missing:
        raise ValueError(f"no reading for {missing}")
    return max(abs(readings[(case, solver)] - readings[(case, reference)]) for case, _, _ in CASES)


def main():
    bench = trim.Bench(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                       float(os.environ["SIGNOFF_VDD"]))
    # The reference against the bench's own setting; other settings were compared once and recorded
    solvers = ["reference", trim.SOLVER]
    jobs = [(volts, OFFSET_CODE, REF_CODE, True, select, f"{case}_{solver}", solver)
            for case, volts, select in CASES for solver in solvers]
    print(f"convergence: {len(jobs)} conversions at {os.environ.get('SIGNOFF_CORNER', 'no corner')}", flush=True)
    results = bench.convert_many(jobs)
    readings = {(job[5].rsplit("_", 1)[0], job[6]): result["x"] for job, result in zip(jobs, results)}
    fast = shifts(readings, trim.SOLVER)
    print(f"{trim.SOLVER}_shift_lsb = {fast:.4f}")
    print(f"{trim.SOLVER} solver {'within' if fast <= BOUND else 'beyond'} 1/8 LSB of the reference", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
