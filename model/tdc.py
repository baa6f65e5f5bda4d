# Time-to-digital converter

import math

LAP_COUNTER = 64
TAPS = 8


class Tdc:
    """Ring of eight coarse cells closed by a NAND, with a lap counter and frozen taps.

    A lap takes 2 (8 cell + gate). Within a lap the falling wave leaves the gate after one gate
    delay and clears tap i + 1 after i + 1 more cells. The rising wave leaves the gate a gate delay
    after the last tap falls and sets the taps in the same order, and the last tap's rise counts
    the lap.
    """

    def __init__(self, parameters):
        self.cell = parameters.tdc_cell
        self.gate = parameters.tdc_gate
        self.lap = 2 * (TAPS * self.cell + self.gate)

    @property
    def gate_cells(self):
        """G in N = laps (16 + G) + pos."""
        return 2 * self.gate / self.cell

    def reading(self, duration):
        """Laps and the tap word after the ring ran for duration. taps bit i is ring tap i + 1."""
        if duration < 0:
            raise ValueError("the TDC cannot run for a negative time")
        laps = int(math.floor(duration / self.lap))
        phase = duration - laps * self.lap
        half = self.gate + TAPS * self.cell

        # Count the taps that the falling wave cleared, then those the rising wave set again
        if phase < half:
            low = min(TAPS, max(0, int((phase - self.gate) / self.cell)))
            return laps, ((1 << TAPS) - 1) & ~((1 << low) - 1)
        high = min(TAPS - 1, max(0, int((phase - half - self.gate) / self.cell)))
        return laps, (1 << high) - 1

    @staticmethod
    def position(taps):
        """pos of the logic's decode: zeros from tap 1, none for all ones, else 8 plus the ones."""
        bits = [(taps >> i) & 1 for i in range(TAPS)]
        if all(bits):
            return 0
        if bits[0] == 0:
            return bits.count(0)
        return TAPS + bits.count(1)

    def count(self, laps, taps):
        """N in coarse cells, as the logic decodes it."""
        return laps * (2 * TAPS + self.gate_cells) + self.position(taps)
