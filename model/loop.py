# Tracking loop of the model

import numpy as np

from .analog import Analog
from .law import Gear

# Registered outputs of the sequencer in its last three states
ALIGN = dict(go=1, acq=0, track=0, tdc_go=0, tdc_clear=0, bias_pd=0)
FIRST = dict(ALIGN)
TRACK = dict(ALIGN, track=1)


def cycle(analog, logic, controls):
    """One reference cycle: the rising edge with the logic's outputs, then its codes on the falling edge.

    logic is any object with negedge(inputs) returning the codes, which reads the decision on the
    falling edge as the RTL does. Returns what the analog side gave on the rising edge.
    """
    inputs = analog.posedge(controls)
    analog.negedge(logic.negedge(inputs))
    return inputs


class GearLogic:
    """The gear stand-in as the logic's tracking part, with coarse and fine-1 held."""

    def __init__(self, gear, coarse, fine1):
        self.gear = gear
        self.coarse = coarse
        self.fine1 = fine1
        self.tracking = False
        self.decisions = []
        self.levels = []

    def negedge(self, inputs):
        if self.tracking:
            self.gear.decide(inputs["early"])
            self.decisions.append(int(inputs["early"]))
            self.levels.append(self.gear.level)
        return self.gear.codes(self.coarse, self.fine1)


class Tracking:
    """An aligned start at the search's codes, then the gear stand-in in tracking.

    code_error moves the entry's fine-2 code from the nearest whole code, and error sets the
    first comparison's phase error from the lock point (both as the search may leave them).
    """

    def __init__(self, parameters, settings, ratio=8, lock_point=None, noise=None, seed=1, reference=None,
                 code_error=0, error=None):
        self.parameters = parameters
        self.ratio = ratio
        self.analog = Analog(parameters, ratio=ratio, lock_point=lock_point, noise=noise, seed=seed,
                             reference=reference, bias_on=True)
        coarse, fine1, exact = self.analog.dco.codes_for(parameters.reference_period / ratio)
        self.exact = exact
        fine2 = int(np.clip(round(exact) + code_error, 0, parameters.fine2_codes))
        self.gear = Gear(settings, loads=parameters.fine2_codes)
        self.logic = GearLogic(self.gear, coarse, fine1)
        m = ratio - 1

        # Start aligned at the search's codes, then place the first comparison's error where asked
        self.analog.negedge(dict(coarse=coarse, fine1=fine1, fine2=fine2, kick_weight=0))
        self.analog.posedge(dict(ALIGN, m=m))
        if error is not None:
            period = self.analog.dco.period(coarse, fine1, fine2)
            natural = ratio * period - parameters.reference_period
            self.analog.shift(error + self.analog.lock_point - natural)

        # Load the gear on the falling edge, as the sequencer's first cycle does
        self.gear.load(fine2)
        self.analog.negedge(self.gear.codes(coarse, fine1))
        self.controls = dict(FIRST, m=m)
        self.logic.tracking = True

    def step(self):
        """One tracking cycle. Returns the phase error of the cycle that ended (s)."""
        inputs = cycle(self.analog, self.logic, self.controls)
        self.controls = dict(TRACK, m=self.ratio - 1)
        return inputs["phase_error"]

    def run(self, cycles):
        errors = [self.step() for _ in range(cycles)]
        if any(error is None for error in errors):
            raise RuntimeError("the ring stopped in tracking")
        return np.array(errors)
