"""Trim searches by successive approximation."""

BITS = 6
OFFSET_TARGET = 512.0
SPAN_TARGET = 384.0


class Search:
    """MSB-first search of a code whose reading crosses a target, keeping the nearer final code.

    rising is True when the reading grows with the code. Every reading is one conversion,
    taken once and kept, because the trim has no averaging.
    """

    def __init__(self, measure, target, rising, bits=BITS):
        self.measure = measure
        self.target = target
        self.rising = rising
        self.bits = bits
        self.readings = {}

    def reading(self, code):
        if code not in self.readings:
            value = self.measure(code)
            if value is None or value != value:
                raise ValueError(f"no reading at code {code}")
            self.readings[code] = float(value)
        return self.readings[code]

    def run(self):
        code = 0
        for bit in reversed(range(self.bits)):
            trial = code | (1 << bit)
            short = self.reading(trial) < self.target
            if short == self.rising:
                code = trial

        # Keep whichever of the two codes around the crossing is nearer
        candidates = [code] + ([code + 1] if code + 1 < 2 ** self.bits else [])
        return min(candidates, key=lambda candidate: abs(self.reading(candidate) - self.target))


def offset_search(convert_mid):
    """Offset DAC code for x(T8/T8) nearest 512; convert_mid(code) returns x. A higher code raises x."""
    search = Search(convert_mid, OFFSET_TARGET, rising=True)
    code = search.run()
    return code, search.readings


def gain_search(convert_gain, x_mid):
    """Ref2 trim code for x(T14/T2) - x(T8) nearest 384. A higher code raises VR2 and lowers the span."""
    search = Search(lambda code: convert_gain(code) - x_mid, SPAN_TARGET, rising=False)
    code = search.run()
    return code, search.readings
