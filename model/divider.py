# Feedback divider


class Divider:
    """TSPC counter that wraps on the M-th rising clk edge.

    div rises clk_to_div after the wrapping edge and falls clk_to_div after the edge M // 2 counts
    later. tc is high from edge M - 1 to edge M. A stopped ring leaves the wrap state, with div high.
    """

    def __init__(self, parameters):
        self.clk_to_div = parameters.clk_to_div

    @staticmethod
    def high_counts(ratio):
        return ratio // 2

    @staticmethod
    def terminal(count, ratio):
        return count == ratio - 1

    def rising(self, count, ratio, time):
        """Count one rising clk edge. Returns the new count and div's edge as (time, level) or None."""
        count += 1
        if count >= ratio:
            return 0, (time + self.clk_to_div, True)
        if count == self.high_counts(ratio):
            return count, (time + self.clk_to_div, False)
        return count, None
