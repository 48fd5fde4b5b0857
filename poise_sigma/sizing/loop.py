"""Behavioural model of the passive second-order loop, exact between clock events."""

import math
from dataclasses import dataclass, field, replace

import numpy as np


@dataclass(frozen=True)
class Loop:
    """Values of one loop. Resistances in Ohm, capacitances in F, times in periods of the clock.

    Each resistor's body capacitance is lumped as the kit's model does it: half of each segment's
    share at either end of the segment. The feedback edge follows the deciding clock edge by `delay`
    periods (0.5 for the retiming flip-flop on the falling edge). With `divider` set, VCM is a state
    of its own, made by two resistors of that value from VDD and VSS with `decoupling` to VSS."""

    rin: float
    rfb: float
    c1: float
    r2: float
    c2: float
    vdd: float = 1.8
    clock: float = 20e6
    delay: float = 0.5
    offset: float = 0.0
    ron_high: float = 0.0
    ron_low: float = 0.0
    rin_body: float = 0.0
    rfb_body: float = 0.0
    r2_body: float = 0.0
    rin_segments: int = 2
    rfb_segments: int = 2
    divider: float = 0.0
    decoupling: float = 0.0

    def __post_init__(self):
        for name in ("rin", "rfb", "c1", "r2", "c2", "vdd", "clock"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be a positive number, not {value!r}")
        for name in ("ron_high", "ron_low", "rin_body", "rfb_body", "r2_body", "divider", "decoupling"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise ValueError(f"{name} must be zero or a positive number, not {value!r}")
        if not (isinstance(self.delay, (int, float)) and 0 <= self.delay < 1):
            raise ValueError(f"delay must be at least 0 and under one period, not {self.delay!r}")
        if not (isinstance(self.offset, (int, float)) and math.isfinite(self.offset)):
            raise ValueError(f"offset must be a voltage, not {self.offset!r}")
        for name in ("rin_segments", "rfb_segments"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise ValueError(f"{name} must be a whole number of segments, not {value!r}")
        if (self.divider > 0) != (self.decoupling > 0):
            raise ValueError("divider and decoupling must be given together")

    @property
    def period(self):
        return 1.0 / self.clock

    def scaled(self, resistance=1.0, capacitance=1.0, card=1.0):
        """The loop at a corner: every kit resistor times `resistance` and `card`, every capacitor,
        body capacitances included, times `capacitance`. The drivers are left alone."""
        r = resistance * card
        return replace(self, rin=self.rin * r, rfb=self.rfb * r, r2=self.r2 * r, divider=self.divider * r,
                       c1=self.c1 * capacitance, c2=self.c2 * capacitance,
                       decoupling=self.decoupling * capacitance, rin_body=self.rin_body * capacitance,
                       rfb_body=self.rfb_body * capacitance, r2_body=self.r2_body * capacitance)


# sources that drive the network; VSS is the reference
VIN, FEEDBACK, SUPPLY, GROUND = range(4)


@dataclass
class Network:
    """Nodes with capacitance to VSS and resistors between nodes or from a node to a source."""

    capacitance: dict = field(default_factory=dict)
    resistors: list = field(default_factory=list)

    def node(self, name, capacitance=0.0):
        self.capacitance[name] = self.capacitance.get(name, 0.0) + capacitance
        return name

    def resistor(self, a, b, value):
        self.resistors.append((a, b, value))

    def ladder(self, start, end, resistance, body, segments, name):
        """A resistor of equal segments, each with half its share of the body at either end.

        A source holds its end of the ladder, so the share there moves nothing and is left out."""
        share = body / segments
        nodes = [start] + [self.node(f"{name}{k}") for k in range(1, segments)] + [end]
        for a, b in zip(nodes, nodes[1:]):
            for node in (a, b):
                if node in self.capacitance:
                    self.capacitance[node] += share / 2
            self.resistor(a, b, resistance / segments)

    def matrices(self):
        """(names, C, G, B) of the nodes with capacitance, after the nodes without have been removed."""
        names = list(self.capacitance)
        index = {name: k for k, name in enumerate(names)}
        n = len(names)
        conductance = np.zeros((n, n))
        drive = np.zeros((n, 4))
        for a, b, value in self.resistors:
            g = 1.0 / value
            for this, other in ((a, b), (b, a)):
                if this in index:
                    i = index[this]
                    conductance[i, i] += g
                    if other in index:
                        conductance[i, index[other]] -= g
                    else:
                        drive[i, other] += g
        held = np.array([self.capacitance[name] > 0 for name in names])
        if held.all():
            return names, np.array([self.capacitance[name] for name in names]), conductance, drive[:, :3]

        # Kron reduction of the nodes without capacitance
        kept, dropped = np.flatnonzero(held), np.flatnonzero(~held)
        inverse = np.linalg.inv(conductance[np.ix_(dropped, dropped)])
        across = conductance[np.ix_(kept, dropped)]
        reduced = conductance[np.ix_(kept, kept)] - across @ inverse @ conductance[np.ix_(dropped, kept)]
        driven = drive[kept] - across @ inverse @ drive[dropped]
        return ([names[k] for k in kept], np.array([self.capacitance[names[k]] for k in kept]),
                reduced, driven[:, :3])


def network(loop, feedback_high):
    """The loop's network with the driver in one state. The driver's source is FEEDBACK."""
    net = Network()
    net.node("x", loop.c1)
    net.node("y", loop.c2)
    ron = loop.ron_high if feedback_high else loop.ron_low
    start = FEEDBACK
    if ron > 0:
        start = net.node("driver")
        net.resistor("driver", FEEDBACK, ron)
    net.ladder(VIN, "x", loop.rin, loop.rin_body, loop.rin_segments, "rin")
    net.ladder(start, "x", loop.rfb, loop.rfb_body, loop.rfb_segments, "rfb")
    net.ladder("x", "y", loop.r2, loop.r2_body, 1, "r2")
    if loop.divider > 0:
        net.node("vcm", loop.decoupling)
        net.resistor("vcm", SUPPLY, loop.divider)
        net.resistor("vcm", GROUND, loop.divider)
    return net


def discrete(loop, feedback_high, span):
    """Exact step of `span` seconds with constant sources: v' = Phi v + Gamma u, and the integral
    over the step, Psi v + Lambda u. Returns (names, Phi, Gamma, Psi, Lambda)."""
    net = network(loop, feedback_high)
    names, capacitance, conductance, drive = net.matrices()

    # A = -C^-1 G is similar to a symmetric matrix, so the exponential comes from one eigen-decomposition.
    root = np.sqrt(capacitance)
    symmetric = conductance / np.outer(root, root)
    symmetric = (symmetric + symmetric.T) / 2
    rates, vectors = np.linalg.eigh(symmetric)
    if rates.min() <= 0:
        raise ValueError("a node of the loop has no resistive path to a source")
    left = vectors / root[:, None]
    right = vectors.T * root[None, :]
    decay = np.exp(-rates * span)
    phi = left @ np.diag(decay) @ right
    inverse_a = -(left @ np.diag(1 / rates) @ right)
    b = drive / capacitance[:, None]
    identity = np.eye(len(names))
    gamma = inverse_a @ (phi - identity) @ b
    psi = inverse_a @ (phi - identity)
    lam = inverse_a @ (psi - span * identity) @ b
    return names, phi, gamma, psi, lam


@dataclass
class Record:
    bits: np.ndarray          # decisions, 1 where Y was above the trip point (DOUT), (batch, periods)
    means: dict               # time average of each node over the record, (batch,)
    names: list
    trace: np.ndarray = None  # Y at each decision, (batch, periods), where asked for


def simulate(loops, periods, vin, start="mid", averages_from=0, trace=False):
    """Run a batch of loops for `periods` clock periods.

    vin is a number, a sequence with one number per loop, or a function of time (seconds, an array of
    shape (periods, 2) holding the middle of each part of a period) returning an array that broadcasts
    to (batch, periods, 2). start is "mid" (every node at VDD/2, feedback low) or "zero" (power-on).
    The time averages of the nodes are taken from period `averages_from` on. With trace, the record
    keeps Y at every decision."""
    if isinstance(loops, Loop):
        loops = [loops]
    if not loops or not all(isinstance(loop, Loop) for loop in loops):
        raise ValueError("loops must be a Loop or a non-empty list of them")
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise ValueError(f"periods must be a positive whole number, not {periods!r}")
    if start not in ("mid", "zero"):
        raise ValueError(f"start must be 'mid' or 'zero', not {start!r}")
    if isinstance(averages_from, bool) or not isinstance(averages_from, int) or not 0 <= averages_from < periods:
        raise ValueError("averages_from must be a whole number of periods inside the record")
    periods_s = {loop.period for loop in loops}
    if len(periods_s) != 1 or len({loop.delay for loop in loops}) != 1:
        raise ValueError("every loop of a batch must share its clock and delay")
    period = loops[0].period
    delay = loops[0].delay
    batch = len(loops)

    # inputs at the middle of each part of a period
    first = delay * period
    spans = [first, period - first]
    times = np.arange(periods)[:, None] * period + np.array([first / 2, first + spans[1] / 2])
    if callable(vin):
        inputs = np.broadcast_to(np.asarray(vin(times), dtype=float), (batch, periods, 2))
    else:
        values = np.asarray(vin, dtype=float).reshape(-1)
        if values.size not in (1, batch):
            raise ValueError("vin must give one value or one per loop")
        inputs = np.broadcast_to(values.reshape(-1, 1, 1) if values.size == batch else values.reshape(1, 1, 1),
                                 (batch, periods, 2))
    if not np.isfinite(inputs).all():
        raise ValueError("vin holds a value that is not finite")

    # step matrices per loop, part and driver state
    names = None
    steps = []
    for part, span in enumerate(spans):
        per_state = []
        for high in (False, True):
            found = [discrete(loop, high, span) if span > 0 else None for loop in loops]
            if span > 0:
                # The comparator reads Y and VCM by their place in the first loop's node list.
                if any(f[0] != found[0][0] for f in found):
                    raise ValueError("every loop of a batch must reduce to the same nodes")
                if names is None:
                    names = found[0][0]
                per_state.append([np.stack([f[k] for f in found]) for k in range(1, 5)])
            else:
                per_state.append(None)
        steps.append(per_state)
    if names is None:
        raise ValueError("the record has no time in it")
    n = len(names)
    x, y = names.index("x"), names.index("y")
    vcm_node = names.index("vcm") if "vcm" in names else None
    vdd = np.array([loop.vdd for loop in loops])
    trip = np.array([loop.offset for loop in loops]) + (0 if vcm_node is not None else vdd / 2)

    state = np.zeros((batch, n)) if start == "zero" else np.repeat((vdd / 2)[:, None], n, axis=1)
    high = np.zeros(batch, dtype=bool)
    bits = np.zeros((batch, periods), dtype=np.uint8)
    kept = np.zeros((batch, periods)) if trace else None
    integral = np.zeros((batch, n))
    sources = np.zeros((batch, 3))
    sources[:, SUPPLY] = vdd

    for k in range(periods):
        reference = state[:, vcm_node] + trip if vcm_node is not None else trip
        decision = state[:, y] > reference
        bits[:, k] = decision
        if trace:
            kept[:, k] = state[:, y]
        for part in (0, 1):
            if spans[part] <= 0:
                continue
            if part == 1:
                high = ~decision
            sources[:, VIN] = inputs[:, k, part]
            sources[:, FEEDBACK] = np.where(high, vdd, 0.0)
            phi, gamma, psi, lam = (np.where(high[:, None, None], steps[part][1][m], steps[part][0][m])
                                    for m in range(4))
            if k >= averages_from:
                integral += np.einsum("bij,bj->bi", psi, state) + np.einsum("bij,bj->bi", lam, sources)
            state = np.einsum("bij,bj->bi", phi, state) + np.einsum("bij,bj->bi", gamma, sources)

    duration = (periods - averages_from) * period
    means = {name: integral[:, i] / duration for i, name in enumerate(names)}
    return Record(bits=bits, means=means, names=names, trace=kept)


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series, for small matrices."""
    matrix = np.asarray(matrix, dtype=float)
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25))) if norm > 0.25 else 0)
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for k in range(1, 20):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def lowpass(levels, step, corner, quality, initial=0.0):
    """A second-order low-pass with unity DC gain, driven by `levels` each held for `step` seconds.

    Returns its output at the end of every step. The filter starts at rest at `initial`."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0 or not np.isfinite(levels).all():
        raise ValueError("levels must be a non-empty record of finite values")
    if not (corner > 0 and quality > 0 and step > 0):
        raise ValueError("corner, quality and step must be positive")
    w0 = 2 * math.pi * corner
    a = np.array([[0.0, 1.0], [-w0 * w0, -w0 / quality]])
    augmented = np.zeros((3, 3))
    augmented[:2, :2] = a
    augmented[1, 2] = w0 * w0
    exact = expm(augmented * step)
    (p11, p12), (p21, p22) = exact[:2, :2]
    g1, g2 = exact[:2, 2]
    value, slope = float(initial), 0.0
    out = np.empty(levels.size)
    for k, level in enumerate(levels.tolist()):
        value, slope = p11 * value + p12 * slope + g1 * level, p21 * value + p22 * slope + g2 * level
        out[k] = value
    return out
