# Phase detector


class Detector:
    """Sense flop clocked through a twin of the start path, with its retiming flop and kick gate.

    The twin's clock follows the reference edge by the start path less the twin's error, so div
    from an aligned start of exact periods reaches the flop twin_error after its clock. The flop
    calls div early when div rose before its clock plus the aperture, the offset and the noise.
    """

    def __init__(self, parameters, offset=0.0):
        self.parameters = parameters
        self.offset = offset
        self.path = parameters.start + parameters.clk_to_div

    def clock(self, reference_edge):
        p = self.parameters
        return reference_edge + self.path - p.twin_error

    def sample(self, reference_edge, noise):
        """Time at which div's level makes the decision."""
        return self.clock(reference_edge) + self.parameters.aperture + self.offset + noise

    def retime(self, reference_edge):
        return self.clock(reference_edge) + self.parameters.retime_delay

    def kick_start(self, reference_edge):
        return reference_edge + self.parameters.kick_delay

    @property
    def lock_point(self):
        """Phase error at which the decisions balance, less the noise."""
        return self.parameters.aperture + self.offset - self.parameters.twin_error
