# Tracking law

from dataclasses import dataclass

FRACTION_BITS = 5
ONE = 1 << FRACTION_BITS
RUN_TO_RAISE = 8


@dataclass(frozen=True)
class Settings:
    """Registers of the gear: floor and ceiling (shifts) and the kick weight at the ceiling.

    kick_per_code is the number of kick units that one fine-2 load equals. Where it is not zero the
    word follows each change of the kick weight by half that change, in codes, the other way, so
    the one-sided kick's mean never steps the frequency. Zero leaves the mean to the integral.
    kick_least is the least kick weight at any level, which the RTL fixes at one unit.
    """

    floor: int = 1
    ceiling: int = 4
    kick_ceiling: int = 31
    kick_per_code: int = 4
    kick_least: int = 1

    def check(self):
        if not 0 <= self.floor <= self.ceiling <= FRACTION_BITS:
            raise ValueError(f"the gear needs 0 <= floor <= ceiling <= {FRACTION_BITS}")
        if not 0 <= self.kick_ceiling <= 31:
            raise ValueError("the kick weight at the ceiling lies in 0 to 31")
        if self.kick_per_code < 0:
            raise ValueError("the kick units in a fine-2 code cannot be negative")
        if not 0 <= self.kick_least <= 31:
            raise ValueError("the least kick weight lies in 0 to 31")

    def mean_kick(self, weight):
        """Half a kick weight in 1/32 fine-2 code, or zero without the compensation."""
        if not self.kick_per_code:
            return 0
        return round(weight * ONE / (2 * self.kick_per_code))


class Gear:
    """Integral word W in 1/32 fine-2 code, gear level g, proportional kick and sigma-delta.

    Each decision lowers g by one on a reversal and raises it after eight decisions one way, then
    moves W by 2^g / 32 code, up when early. The fine-2 count is floor(W) plus the carry of a
    5-bit accumulator of frac(W), and the kick weight is max(kick_least, kick_ceiling >> (ceiling - g)).
    """

    def __init__(self, settings, loads=48):
        settings.check()
        self.settings = settings
        self.top = loads * ONE
        self.loads = loads
        self.load(0)

    def load(self, fine2):
        """Enter tracking with the search's fine-2 code and the gear at its ceiling."""
        if not 0 <= fine2 <= self.loads:
            raise ValueError(f"fine-2 code {fine2} lies outside 0 to {self.loads}")
        self.level = self.settings.ceiling
        self.word = max(0, int(fine2) * ONE - self.settings.mean_kick(self.kick_weight()))
        self.run = 0
        self.last = None
        self.accumulator = 0
        self.carry = 0

    def kick_weight(self):
        s = self.settings
        if s.kick_ceiling == 0:
            return 0
        return min(31, max(s.kick_least, s.kick_ceiling >> (s.ceiling - self.level)))

    def decide(self, early):
        """Take one retimed decision on the falling reference edge."""
        s = self.settings
        early = bool(early)
        weight = self.kick_weight()

        # Lower the gear on a reversal, raise it after eight decisions one way
        if self.last is not None and early != self.last:
            self.level = max(s.floor, self.level - 1)
            self.run = 1
        else:
            self.run += 1
            if self.run >= RUN_TO_RAISE:
                self.level = min(s.ceiling, self.level + 1)
                self.run = 0
        self.last = early

        # Move the word, towards a longer period when early
        step = 1 << self.level
        step_up = step if early else -step
        change = s.mean_kick(weight) - s.mean_kick(self.kick_weight())
        self.word = min(self.top, max(0, self.word + step_up + change))

        self.modulate()

    def modulate(self):
        """Add the fraction into the accumulator, whose carry adds one load for this cycle."""
        total = self.accumulator + (self.word & (ONE - 1))
        self.carry = total >> FRACTION_BITS
        self.accumulator = total & (ONE - 1)

    def fine2(self):
        return min(self.loads, (self.word >> FRACTION_BITS) + self.carry)

    def codes(self, coarse, fine1):
        return dict(coarse=coarse, fine1=fine1, fine2=self.fine2(), kick_weight=self.kick_weight())
