"""Trim searches by successive approximation."""

BITS = 6
OFFSET_TARGET = 512.0
SPAN_TARGET = 384.0


class Search:
    """MSB-first search of a code whose reading crosses a target, keeping the nearer final code.

    measure_many(codes) returns one reading for each code. rising is True when the reading
    grows with the code. Every reading is one conversion, taken once and kept, because the
    trim has no averaging. With a lookahead of n, the readings that the next n decisions may
    need are taken together, so they can be converted in parallel; the decisions, and so the
    code found, are those of the plain search.
    """

    def __init__(self, measure_many, target, rising, bits=BITS, lookahead=1):
        self.measure_many = measure_many
        self.target = target
        self.rising = rising
        self.bits = bits
        self.lookahead = lookahead
        self.readings = {}

    def keep(self, code, value):
        if value is None or value != value:
            raise ValueError(f"no reading at code {code}")
        self.readings[code] = float(value)

    def read(self, codes):
        wanted = sorted(set(codes) - set(self.readings))
        if wanted:
            values = list(self.measure_many(wanted))
            if len(values) != len(wanted):
                raise ValueError(f"{len(values)} readings for {len(wanted)} codes")
            for code, value in zip(wanted, values):
                self.keep(code, value)
        return [self.readings[code] for code in codes]

    def reading(self, code):
        return self.read([code])[0]

    def trials(self, code, bit, depth):
        """Every code that the decisions on bits bit down to bit - depth + 1 may try."""
        if depth == 0 or bit < 0:
            return set()
        trial = code | (1 << bit)
        return {trial} | self.trials(code, bit - 1, depth - 1) | self.trials(trial, bit - 1, depth - 1)

    def run(self):
        code = 0
        bit = self.bits - 1
        while bit >= 0:
            depth = min(self.lookahead, bit + 1)
            wanted = self.trials(code, bit, depth)

            # Take the final pair's readings in the last round too
            if bit - depth < 0:
                wanted |= set(range(code, min(code + 2 ** depth, 2 ** self.bits - 1) + 1))
            self.read(sorted(wanted))

            for step in range(depth):
                trial = code | (1 << (bit - step))
                short = self.reading(trial) < self.target
                if short == self.rising:
                    code = trial
            bit -= depth

        # Keep whichever of the two codes around the crossing is nearer
        candidates = [code] + ([code + 1] if code + 1 < 2 ** self.bits else [])
        return min(candidates, key=lambda candidate: abs(self.reading(candidate) - self.target))


def offset_search(convert_mid, lookahead=1):
    """Offset DAC code for x(T8/T8) nearest 512; convert_mid(codes) returns x for each. A higher code raises x."""
    search = Search(convert_mid, OFFSET_TARGET, rising=True, lookahead=lookahead)
    code = search.run()
    return code, search.readings


def gain_search(convert_gain, x_mid, lookahead=1):
    """Ref2 trim code for x(T14/T2) - x(T8) nearest 384. A higher code raises VR2 and lowers the span."""
    search = Search(lambda codes: [x - x_mid for x in convert_gain(codes)], SPAN_TARGET, rising=False,
                    lookahead=lookahead)
    code = search.run()
    return code, search.readings
