"""Solver convergence of the trim bench's conversions."""

import os
import sys

from kunpipe import trim

# Test-mode conversions with an input in every flash segment: the two trim readings, the mid tap
# and T14/T2 (+0.6 V), and inputs from the converter's pins. With the bench's 20 mV injected the
# flash sees -0.62 V at the lowest, which takes the -0.5 V comparator 120 mV of overdrive.
CASES = [
    ("low", -0.64, 0),
    ("minus4", -0.40, 0),
    ("minus2", -0.20, 0),
    ("mid", 0.0, 1),
    ("plus2", 0.20, 0),
    ("plus4", 0.40, 0),
    ("gain", 0.0, 2),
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


def main(arguments):
    unknown = [name for name in arguments if name not in trim.SOLVERS]
    if unknown:
        print(f"unknown solver settings {unknown}", flush=True)
        return 2
    bench = trim.Bench(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                       float(os.environ["SIGNOFF_VDD"]))
    # The reference against the bench's own setting and any candidates named on the command line
    candidates = [trim.SOLVER] + [name for name in arguments if name != trim.SOLVER]
    solvers = ["reference"] + candidates
    # Start the slow references first, so that the bench's own conversions fill the gaps
    jobs = [(volts, OFFSET_CODE, REF_CODE, True, select, f"{case}_{solver}", solver)
            for solver in solvers for case, volts, select in CASES]
    print(f"convergence: {len(jobs)} conversions at {os.environ.get('SIGNOFF_CORNER', 'no corner')}", flush=True)
    results = bench.convert_many(jobs)
    readings = {(job[5].rsplit("_", 1)[0], job[6]): result["x"] for job, result in zip(jobs, results)}
    for solver in candidates:
        for case, volts, select in CASES:
            shift = readings[(case, solver)] - readings[(case, "reference")]
            print(f"{case}_{solver}_shift_lsb = {shift:.4f}")
        largest = shifts(readings, solver)
        print(f"{solver}_shift_lsb = {largest:.4f}")
        print(f"{solver} solver {'within' if largest <= BOUND else 'beyond'} 1/8 LSB of the reference", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
