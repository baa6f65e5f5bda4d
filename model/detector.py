# Phase detector


class Detector:
    """Sense flop clocked through a twin of the start path, its two window samplers, retiming flop and kick gate.

    The twin's clock follows the reference edge by the start path less the twin's error. The flop
    calls div early when div rose before the lock point, the instant at which its decisions balance:
    the twin's clock plus the aperture and the flop's own offset. The lock point is given whole, as
    the detector's total lock point, so the offset is whatever remains after the aperture and the
    twin. The window samplers look at div the window before and after the lock point.
    """

    def __init__(self, parameters, lock_point=None):
        self.parameters = parameters
        self.path = parameters.start + parameters.clk_to_div
        natural = parameters.aperture - parameters.twin_error
        self.lock_point = natural if lock_point is None else lock_point

    @property
    def offset(self):
        """The flop's offset that makes up the lock point."""
        p = self.parameters
        return self.lock_point - p.aperture + p.twin_error

    def clock(self, reference_edge):
        p = self.parameters
        return reference_edge + self.path - p.twin_error

    def sample(self, reference_edge, noise):
        """Time at which div's level makes the decision."""
        return reference_edge + self.path + self.lock_point + noise

    def window(self, reference_edge, side, noise):
        """Time at which a window sampler reads div, side -1 for the early one and +1 for the late one."""
        return reference_edge + self.path + self.lock_point + side * self.parameters.window + noise

    def retime(self, reference_edge):
        return self.clock(reference_edge) + self.parameters.retime_delay

    def kick_start(self, reference_edge):
        return reference_edge + self.parameters.kick_delay
