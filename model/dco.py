# Ring oscillator


class Dco:
    """Half period of the ring as a sum of its stage delays.

    H = fixed + top + coarse c + fine-1(f1) + fine2 f2 + kick_unit k
    The fine-1 codes up to the middle take the step fitted below it, and codes above take the
    upper step, because the thermometer turns off the larger tri-states first.
    """

    def __init__(self, parameters):
        self.parameters = parameters
        self.middle = parameters.fine1_codes // 2

    def fine1_delay(self, fine1):
        p = self.parameters
        return min(fine1, self.middle) * p.fine1_low + max(fine1 - self.middle, 0) * p.fine1_high

    def half_period(self, coarse, fine1, fine2, kick=0):
        """Half period for the codes, with kick units of load on the fine-2 node."""
        p = self.parameters
        return (p.fixed + p.top + coarse * p.coarse + self.fine1_delay(fine1)
                + fine2 * p.fine2 + kick * p.kick_unit)

    def period(self, coarse, fine1, fine2, kick=0):
        return 2 * self.half_period(coarse, fine1, fine2, kick)

    def codes_for(self, period, fine1=None):
        """Coarse and fine-1 codes that put the period's fine-2 code nearest the middle of its range.

        Returns coarse, fine1 and the fractional fine-2 code of that period. fine1 may be fixed.
        """
        p = self.parameters
        middle = p.fine2_codes / 2
        best = None
        choices = range(p.fine1_codes + 1) if fine1 is None else [fine1]
        for coarse in range(p.coarse_codes):
            for code in choices:
                fine2 = (period / 2 - self.half_period(coarse, code, 0)) / p.fine2
                score = (abs(fine2 - middle), abs(code - self.middle))
                if best is None or score < best[0]:
                    best = (score, coarse, code, fine2)
        _, coarse, code, fine2 = best
        if not 0 <= fine2 <= p.fine2_codes:
            raise ValueError(f"no code gives a period of {period * 1e12:.1f} ps")
        return coarse, code, fine2
