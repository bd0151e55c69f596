"""Expected trim search codes for the controller testbench's converter model."""

import random
import sys
from pathlib import Path

from kunpipe import correction, search

OUTPUT = Path(__file__).with_suffix(".txt")

# Model constants, written as the testbench writes them so both round alike
VR2 = 0.8
GAIN_TAPS = 0.6
OFFSET_STEP = 0.001
REF_STEP = 0.0015
TEST_DIGITS = 10

# Errors (offset in uV at the input_mux outputs, VR2 and front gain in ppm): the trim bench's
# injection both ways, none, both codes driven to 0 and to 63, a front gain error, an offset
# that leaves code 1, where every trial above bit 0 is refused, and a tie of the final pair in
# the offset search and then in the gain search, where the lower code is kept
FIXED = [
    (20000, 30000, 0),
    (-20000, -30000, 0),
    (0, 0, 0),
    (35000, 45000, 0),
    (-40000, -50000, 0),
    (10000, 20000, -3000),
    (30600, 0, 0),
    (-14589, 6689, 0),
    (-15000, 896, 0),
]
SEED = 7
RANDOM_CASES = 5


class Model:
    """The testbench's behavioural converter: flash, front residue and RSD digits in test mode."""

    def __init__(self, offset_uv, vr2_ppm, gain_ppm):
        self.offset = offset_uv * 1e-6
        self.vr2_error = vr2_ppm * 1e-6
        self.gain_error = gain_ppm * 1e-6
        self.conversions = 0

    def vr2(self, ref_code):
        return VR2 * (1.0 + self.vr2_error + REF_STEP * (ref_code - 32))

    def convert(self, volts, offset_code, ref_code):
        """Test-mode code in eighths of an LSB, {CODE, FINE}."""
        self.conversions += 1
        vr2 = self.vr2(ref_code)
        sensed = volts + self.offset
        flash_digit = sum(1 for level in range(6) if sensed > -0.5 + 0.2 * level) - 3
        residue = 4 * (1.0 + self.gain_error) * (sensed + OFFSET_STEP * (offset_code - 32)) - flash_digit * vr2
        digits = []
        for _ in range(TEST_DIGITS):
            digit = (residue > 0.2) - (residue < -0.2)
            digits.append(digit)
            residue = 2 * residue - digit * vr2
        return correction.code(flash_digit, digits, int(residue > 0))


class UsedSearch(search.Search):
    """A search that notes every code whose reading a decision or the final choice uses."""

    def __init__(self, *arguments, **keywords):
        super().__init__(*arguments, **keywords)
        self.used = set()

    def reading(self, code):
        self.used.add(code)
        return super().reading(code)


def x(eighths):
    return correction.x_from_pins(eighths // 8, eighths % 8)


def expect(offset_uv, vr2_ppm, gain_ppm):
    """Both searches on the model, as kunpipe.trim runs them, with the readings that each decision uses."""
    model = Model(offset_uv, vr2_ppm, gain_ppm)
    eighths = {}

    def convert_mid(codes):
        for code in codes:
            eighths[("offset", code)] = model.convert(0.0, code, 32)
        return [x(eighths[("offset", code)]) for code in codes]

    offset_code, readings = search.offset_search(convert_mid)
    x_mid = readings[offset_code]

    def convert_gain(codes):
        for code in codes:
            eighths[("gain", code)] = model.convert(GAIN_TAPS, offset_code, code)
        return [x(eighths[("gain", code)]) for code in codes]

    ref_code, _ = search.gain_search(convert_gain, x_mid)

    # Repeat both searches to note the readings that they use
    offset_used = UsedSearch(convert_mid, search.OFFSET_TARGET, rising=True)
    gain_used = UsedSearch(lambda codes: [value - x_mid for value in convert_gain(codes)], search.SPAN_TARGET,
                           rising=False)
    if offset_used.run() != offset_code or gain_used.run() != ref_code:
        raise RuntimeError("the repeated search found other codes")
    return {
        "errors": (offset_uv, vr2_ppm, gain_ppm),
        "offset_code": offset_code,
        "ref_code": ref_code,
        "mid": eighths[("offset", offset_code)],
        "offset": [(code, eighths[("offset", code)]) for code in sorted(offset_used.used)],
        "gain": [(code, eighths[("gain", code)]) for code in sorted(gain_used.used)],
        "python_conversions": len(readings) + len(gain_used.readings),
    }


def cases():
    generator = random.Random(SEED)
    errors = list(FIXED)
    for _ in range(RANDOM_CASES):
        errors.append((generator.randint(-25000, 25000), generator.randint(-40000, 40000),
                       generator.randint(-5000, 5000)))
    return [expect(*case) for case in errors]


def text(results):
    lines = [f"cases {len(results)}"]
    for case in results:
        lines.append("case {} {} {} {} {} {} {}".format(*case["errors"], case["offset_code"], case["ref_code"],
                                                      case["mid"], case["python_conversions"]))
        for phase in ("offset", "gain"):
            lines.append(f"{phase} {len(case[phase])}")
            lines.extend(f"{code} {reading}" for code, reading in case[phase])
    return "\n".join(lines) + "\n"


def read(path):
    """The cases of a file that text() wrote, as dictionaries like those of expect()."""
    words = Path(path).read_text().split()
    position = 0

    def take(keyword=None):
        nonlocal position
        if position >= len(words):
            raise ValueError(f"{path}: ends early")
        word = words[position]
        position += 1
        if keyword is not None:
            if word != keyword:
                raise ValueError(f"{path}: {word!r} where {keyword!r} was expected")
            return word
        try:
            return int(word)
        except ValueError:
            raise ValueError(f"{path}: {word!r} is not a whole number") from None

    take("cases")
    results = []
    for _ in range(take()):
        take("case")
        errors = (take(), take(), take())
        case = {"errors": errors, "offset_code": take(), "ref_code": take(), "mid": take(),
                "python_conversions": take()}
        for phase in ("offset", "gain"):
            take(phase)
            case[phase] = [(take(), take()) for _ in range(take())]
        results.append(case)
    if position != len(words):
        raise ValueError(f"{path}: {len(words) - position} words after the last case")
    return results


def main():
    results = cases()
    for case in results:
        print("errors {} uV, {} ppm, {} ppm: offset code {}, ref code {}, {} + {} readings used".format(
            *case["errors"], case["offset_code"], case["ref_code"], len(case["offset"]), len(case["gain"])))
    OUTPUT.write_text(text(results))
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
