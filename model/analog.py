# Analog side of the loop

import bisect
import copy
import math

import numpy as np

from .dco import Dco
from .detector import Detector
from .divider import Divider
from .tdc import LAP_COUNTER, TAPS, Tdc

CODE_NAMES = ("coarse", "fine1", "fine2", "kick_weight")
CONTROL_NAMES = ("go", "acq", "track", "tdc_go", "tdc_clear", "bias_pd", "m")
KICK_WEIGHTS = 32
BLOCK = 4096


class AnalogError(Exception):
    pass


class NormalStream:
    """Unit normal draws by index, so a look-ahead and the run after it draw the same values."""

    def __init__(self, seed):
        self.generator = np.random.default_rng(seed)
        self.blocks = []

    def __getitem__(self, index):
        block, offset = divmod(index, BLOCK)
        while len(self.blocks) <= block:
            self.blocks.append(self.generator.standard_normal(BLOCK).tolist())
        return self.blocks[block][offset]


class Ring:
    """State of the ring, the divider and the last div edges."""

    __slots__ = ("running", "clock_high", "next_edge", "count", "stopping", "draw", "div_edges")

    def __init__(self):
        self.running = False
        self.clock_high = True
        self.next_edge = math.inf
        self.count = 0
        self.stopping = False
        self.draw = 0
        self.div_edges = [(-math.inf, True)]

    def copy(self):
        other = copy.copy(self)
        other.div_edges = list(self.div_edges)
        return other

    def div_level(self, time):
        """div's level at time, from the edges seen so far."""
        level = True
        for edge, value in reversed(self.div_edges):
            if edge <= time:
                level = value
                break
        return level


class Timeline:
    """Values that hold from a time until the next entry."""

    def __init__(self, value):
        self.times = [-math.inf]
        self.values = [value]

    def add(self, time, value):
        if time < self.times[-1]:
            raise AnalogError("a value was given for a time already passed")
        self.times.append(time)
        self.values.append(value)

    def at(self, time):
        """Value in force just after time."""
        return self.values[bisect.bisect_right(self.times, time) - 1]

    def prune(self, time):
        """Drop entries that ended before time."""
        keep = bisect.bisect_right(self.times, time) - 1
        if keep > 8:
            del self.times[:keep]
            del self.values[:keep]


class Analog:
    """The DCO, divider, TDC, detector and bias, advanced edge by edge between reference edges.

    posedge(controls) takes the logic's registered outputs as they stood before a rising
    reference edge, runs the ring to that edge and looks ahead to the falling edge after it for
    the detector's decision. negedge(codes) takes the codes that hold from the falling edge on.
    """

    def __init__(self, parameters, ratio=8, lock_point=None, noise=None, seed=1, reference=None, *, bias_on=False):
        self.parameters = parameters
        self.dco = Dco(parameters)
        self.divider = Divider(parameters)
        self.tdc = Tdc(parameters)
        self.detector = Detector(parameters, lock_point)
        self.reference = reference
        self.period = parameters.reference_period
        if not 4 <= ratio <= 8:
            raise AnalogError(f"ratio {ratio} lies outside 4 to 8")

        # Take the noise from the parameter set unless given
        noise = {} if noise is None else noise
        if not isinstance(noise, dict) or set(noise) - {"detector", "ring"}:
            raise AnalogError("noise is a dict of detector and ring rms values in seconds")
        self.detector_noise = noise.get("detector", parameters.detector_noise)
        self.ring_jitter = noise.get("ring", parameters.jitter)
        self.ring_noise = NormalStream([seed, 1])
        self.decision_noise = NormalStream([seed, 2])
        self.window_noise = (NormalStream([seed, 3]), NormalStream([seed, 4]))

        self.edge = -1
        self.ring = Ring()
        self.codes = Timeline(dict(coarse=0, fine1=0, fine2=0, kick_weight=0))
        start_controls = dict(go=0, acq=1, track=0, tdc_go=0, tdc_clear=0, bias_pd=0 if bias_on else 1, m=ratio - 1)
        self.controls = Timeline(start_controls)
        self.decisions = Timeline(False)
        self.bias_since = -math.inf if bias_on else None
        self.tdc_start = None
        self.laps = 0
        self.taps = (1 << TAPS) - 1

    # Reference edges

    def reference_edge(self, index):
        offset = self.reference(index) if self.reference is not None and index >= 0 else 0.0
        return index * self.period + offset

    @property
    def lock_point(self):
        """Phase error at which the detector's decisions balance."""
        return self.detector.lock_point

    # Logic interface

    def negedge(self, codes):
        """Codes from the logic, in force from the falling edge after the last rising edge."""
        clean = {}
        limits = dict(coarse=self.parameters.coarse_codes - 1, fine1=self.parameters.fine1_codes,
                      fine2=self.parameters.fine2_codes, kick_weight=KICK_WEIGHTS - 1)
        for name in CODE_NAMES:
            if name not in codes:
                raise AnalogError(f"the codes have no {name}")
            value = codes[name]
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
                raise AnalogError(f"{name} code {value!r} is not an integer")
            if not 0 <= value <= limits[name]:
                raise AnalogError(f"{name} code {value} lies outside 0 to {limits[name]}")
            clean[name] = int(value)
        self.codes.add(self.reference_edge(self.edge) + self.period / 2, clean)

    def posedge(self, controls):
        """Advance to the next rising reference edge and return what the logic sees after it."""
        controls = self.check_controls(controls)
        previous = self.reference_edge(self.edge)
        self.edge += 1
        now = self.reference_edge(self.edge)
        if now <= previous:
            raise AnalogError("the reference edges are out of order")
        self.track_bias(previous, controls)
        self.controls.add(previous, controls)

        # Run the ring up to this edge, then start it or the TDC on the edge
        self.advance(self.ring, now)
        self.edge_actions(now, controls)

        # Look ahead on a copy for the decision, the window, div at the retiming clock and the phase error
        ahead = self.ring.copy()
        noise = self.detector_noise * self.decision_noise[self.edge]
        sample = self.detector.sample(now, noise)
        early_side = self.detector.window(now, -1, self.detector_noise * self.window_noise[0][self.edge])
        late_side = self.detector.window(now, 1, self.detector_noise * self.window_noise[1][self.edge])
        self.advance(ahead, max(sample, early_side, late_side))
        early = ahead.div_level(sample)
        self.decisions.add(self.detector.kick_start(now), early)
        horizon = now + self.period / 2
        self.advance(ahead, horizon)
        div_late = ahead.div_level(self.detector.retime(now))
        self.prune(previous)

        # Read the window samplers as the sense flop reads div, and the run latch as the falling edge finds it
        # The early sampler finds div already high when div leads the lock point by more than the
        # window, and the late one finds it still low when div lags by more than the window.
        window_early = ahead.div_level(early_side)
        window_late = not ahead.div_level(late_side)
        return dict(early=int(early), div_late=int(div_late), laps=self.laps, taps=self.taps,
                    window_early=int(window_early), window_late=int(window_late),
                    ring_stopped=int(not ahead.running), phase_error=self.phase_error(ahead, now))

    def check_controls(self, controls):
        clean = {}
        for name in CONTROL_NAMES:
            if name not in controls:
                raise AnalogError(f"the controls have no {name}")
            value = controls[name]
            if isinstance(value, bool):
                value = int(value)
            if not isinstance(value, (int, np.integer)):
                raise AnalogError(f"control {name} = {value!r} is not an integer")
            top = 7 if name == "m" else 1
            if not 0 <= value <= top:
                raise AnalogError(f"control {name} = {value} lies outside 0 to {top}")
            clean[name] = int(value)
        if clean["m"] + 1 < 4:
            raise AnalogError(f"m = {clean['m']} gives a ratio below 4")
        return clean

    def shift(self, seconds):
        """Delay the running ring's next edge, a phase step for the step response."""
        if self.ring.running:
            self.ring.next_edge += seconds

    # Bias

    def track_bias(self, previous, controls):
        """Note when bias_pd last fell, which holds from the edge before this one."""
        if controls["bias_pd"]:
            self.bias_since = None
        elif self.bias_since is None:
            self.bias_since = previous

    def bias_ready(self, time):
        return self.bias_since is not None and time - self.bias_since >= self.parameters.bias_settle

    # Actions on a rising reference edge

    def edge_actions(self, now, controls):
        ring = self.ring
        ready = self.bias_ready(now)

        # Start the ring from rest when go armed the start latch
        if controls["go"] and ready and not ring.running:
            ring.running = True
            ring.clock_high = True
            ring.stopping = False
            half = self.half_period(ring, now)
            ring.next_edge = now + self.parameters.start + half

        # Clear the lap counter while tdc_clear is high, then run or stop the TDC ring on this edge
        if controls["tdc_clear"]:
            self.laps = 0
        if self.tdc_start is not None and not controls["tdc_go"]:
            laps, self.taps = self.tdc.reading(now - self.tdc_start)
            self.laps = (self.laps + laps) % LAP_COUNTER
            self.tdc_start = None
        elif self.tdc_start is None and controls["tdc_go"] and ready:
            self.tdc_start = now

    # Ring

    def half_period(self, ring, time):
        """Half period starting at time, from the codes and the kick in force then, with its jitter."""
        codes = self.codes.at(time)
        kick = codes["kick_weight"] if self.controls.at(time)["track"] and self.decisions.at(time) else 0
        half = self.dco.half_period(codes["coarse"], codes["fine1"], codes["fine2"], kick)
        # Scale the jitter from its 2.5 ns period as white frequency noise
        if self.ring_jitter:
            draw = self.ring_noise[ring.draw]
            ring.draw += 1
            half += self.ring_jitter * math.sqrt(half / 2.5e-9) * draw
        return half

    def advance(self, ring, until):
        """Process every clk edge of the ring up to until."""
        while ring.running and ring.next_edge <= until:
            time = ring.next_edge
            controls = self.controls.at(time)
            ratio = controls["m"] + 1

            # Stop without bias, leaving the divider in its wrap state
            if controls["bias_pd"]:
                ring.running = False
                ring.clock_high = True
                ring.next_edge = math.inf
                if ring.count:
                    ring.count = 0
                    ring.div_edges.append((time + self.parameters.clk_to_div, True))
                break

            if ring.clock_high:
                # Clear the run latch on the falling edge after the terminal count when acq is high
                ring.clock_high = False
                if controls["acq"] and self.divider.terminal(ring.count, ratio):
                    ring.stopping = True
            else:
                ring.clock_high = True
                ring.count, div_edge = self.divider.rising(ring.count, ratio, time)
                if div_edge is not None:
                    ring.div_edges.append(div_edge)
                if ring.stopping and ring.count == 0:
                    ring.running = False
                    ring.stopping = False
                    ring.next_edge = math.inf
                    break
            ring.next_edge = time + self.half_period(ring, time)

    # Phase error

    def phase_error(self, ring, now):
        """div's rising edge less the reference edge and the start path, for this edge's cycle."""
        expected = now + self.detector.path
        rises = [time for time, level in ring.div_edges
                 if level and abs(time - expected) < self.period / 2]
        if not rises:
            return None
        return min(rises, key=lambda time: abs(time - expected)) - expected

    def prune(self, time):
        self.codes.prune(time)
        self.controls.prune(time)
        self.decisions.prune(time)
        if len(self.ring.div_edges) > 16:
            del self.ring.div_edges[:-8]
