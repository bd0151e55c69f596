"""Expected codes of the controller's trim searches."""

import importlib.util
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = Path(__file__).parent / "cases" / "controller_search.py"

spec = importlib.util.spec_from_file_location("controller_search", GENERATOR)
controller_search = importlib.util.module_from_spec(spec)
spec.loader.exec_module(controller_search)


def test_cases_file_is_current():
    print("regenerating the search cases")
    written = controller_search.OUTPUT.read_text()
    assert written == controller_search.text(controller_search.cases()), \
        "rerun PYTHONPATH=. python3 tests/cases/controller_search.py"


def test_model_known_readings():
    # 20 mV at the mid tap reads 512 + 512 * 0.02 / 0.8 = 524.8 LSB, 4198 eighths, and -20 mV 499.2
    assert controller_search.Model(20000, 0, 0).convert(0.0, 32, 32) == 4198
    assert controller_search.Model(-20000, 0, 0).convert(0.0, 32, 32) == 3993
    # T14/T2 reads 896 LSB less an eighth, because a residue of exactly 0 gives a final bit of 0,
    # and 3% more VR2 leaves a span of 384 / 1.03 LSB
    assert controller_search.Model(0, 0, 0).convert(0.6, 32, 32) == 7167
    assert controller_search.Model(0, 30000, 0).convert(0.6, 32, 32) == 4096 + math.floor(8 * 384 / 1.03)


def test_known_codes():
    print("searching the model with the trim bench's injection both ways")
    case = controller_search.expect(20000, 30000, 0)
    assert (case["offset_code"], case["ref_code"]) == (12, 12)
    case = controller_search.expect(-20000, -30000, 0)
    assert (case["offset_code"], case["ref_code"]) == (52, 52)


def test_cases_cover_the_final_pair():
    cases = controller_search.read(controller_search.OUTPUT)
    kept = {"offset": set(), "gain": set()}
    for case in cases:
        mid = case["mid"]
        for phase, code in (("offset", case["offset_code"]), ("gain", case["ref_code"])):
            readings = dict(case[phase])
            assert code in readings
            if code + 1 > 63:
                kept[phase].add("top")
                continue
            if code + 1 not in readings:
                # The search ended on the upper code of its pair
                assert code - 1 in readings
                kept[phase].add("upper")
                continue
            if phase == "offset":
                low, high = 2 * readings[code] + 1 - 8192, 2 * readings[code + 1] + 1 - 8192
            else:
                low, high = readings[code] - mid - 3072, readings[code + 1] - mid - 3072
            kept[phase].add("tie" if abs(low) == abs(high) else "lower")
    print(f"final codes kept: {kept}")
    for phase in kept:
        assert {"lower", "upper", "tie", "top"} <= kept[phase]


@pytest.mark.parametrize("damage", ["truncated", "word", "missing"])
def test_garbled_cases_fail(tmp_path, damage):
    path = tmp_path / "cases.txt"
    text = controller_search.OUTPUT.read_text()
    if damage == "truncated":
        path.write_text(text[: len(text) // 2])
    elif damage == "word":
        path.write_text(text.replace("gain", "gian", 1))
    with pytest.raises((ValueError, FileNotFoundError)):
        controller_search.read(path)


@pytest.mark.parametrize("damage", ["truncated", "missing"])
def test_bench_fails_without_its_cases(tmp_path, damage):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog is not installed"
    path = tmp_path / "cases.txt"
    if damage == "truncated":
        text = controller_search.OUTPUT.read_text()
        path.write_text(text[: len(text) // 2])
    bench = tmp_path / "controller_tb.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(bench), "benches/controller_tb.sv", "rtl/controller.sv"], cwd=ROOT,
                   check=True)
    print(f"running the logic bench on a {damage} case file")
    run = subprocess.run([vvp, "-n", str(bench), f"+cases={path}"], cwd=ROOT, capture_output=True, text=True,
                         timeout=300)
    found = re.search(r"^failures = (\d+)$", run.stdout, re.MULTILINE)
    assert found, run.stdout[-2000:]
    assert int(found.group(1)) > 0
    assert "FAIL search cases" in run.stdout
