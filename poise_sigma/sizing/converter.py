"""Hand figures of the 2:1 converter, which its bench is held against: output resistance, ripple, a numpy model of
the four stages and a sum of the losses, with the digest of a bench run that they are compared with."""

import dataclasses
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from poise_sigma import ngspice
from poise_sigma.blocks import converter as block
from poise_sigma.sizing import phases

ROOT = Path(__file__).resolve().parents[2]
PASSIVES = Path(__file__).with_name("passives.toml")
# the schematic's netlists, written by make all
NETLIST = ROOT / "build" / "spice" / "converter.spice"
STAGE_NETLIST = ROOT / "build" / "spice" / "converter_stage.spice"

VIN = 1.8
FREQUENCY = 20e6
PERIOD = 1 / FREQUENCY
LOAD = 100e-6
STAGES = block.STAGES
FLYING_UNITS = block.FLYING["rows"] * block.FLYING["columns"]
OUTPUT_UNITS = block.OUTPUT["rows"] * block.OUTPUT["columns"]
ROLES = ("input", "bottom_out", "top_out", "ground")
# Every plate in the numpy model gets 0.1 fF to ground, so that its capacitance matrix can be inverted while a
# stage floats in its dead time. It moves the ripple by about 0.2 % and the mean VOUT by less.
NODE = 1e-16


class HandError(ValueError):
    pass


# capacitors

def capacitances(corner="tt_27", path=PASSIVES):
    """(flying capacitance of one stage, output capacitance) in F, from the MiM unit that ngspice gives at the
    corner in the passives table."""
    table = tomllib.loads(Path(path).read_text())
    try:
        unit = table["corner"][corner]["mim_ff"] * 1e-15
    except KeyError:
        raise HandError(f"{path} has no MiM unit at corner {corner!r}") from None
    geometry = table.get("geometry", {}).get("mim", {})
    if (geometry.get("w_um"), geometry.get("l_um")) != (block.UNIT_UM, block.UNIT_UM):
        raise HandError(f"{path} measured a MiM unit of {geometry.get('w_um')} x {geometry.get('l_um')} um, not the "
                        f"converter's {block.UNIT_UM:g} um")
    return FLYING_UNITS * unit, OUTPUT_UNITS * unit


# output resistance and ripple

def slow_switching_resistance(flying_total, frequency=FREQUENCY):
    """1 / (4 C f), with C the flying capacitors of all stages together."""
    return 1 / (4 * flying_total * frequency)


def output_resistance(r_phase1, r_phase2, flying, t_phase1, t_phase2, stages=STAGES, frequency=FREQUENCY):
    """Output resistance of stages in parallel, each a flying capacitor that sees r_phase1 (two switches in series)
    for t_phase1 and r_phase2 for t_phase2 of every period, against a stiff VIN and VOUT.

    In phase 1 the capacitor's voltage settles towards A = VIN - VOUT, in phase 2 towards B = VOUT, so in steady
    state it swings by D between v_low and v_high with v_high = A - (A - v_low) e1 and v_low = B + (v_high - B) e2,
    where e_i = exp(-t_i / (R_i C)). Eliminating v_low and v_high gives D (1 / (1 - e1) + 1 / (1 - e2) - 1) = A - B
    = 2 (VIN / 2 - VOUT). Each phase moves C D into VOUT, so the stage delivers I = 2 C D f, and
    R_out = (VIN / 2 - VOUT) / I = (1 / (1 - e1) + 1 / (1 - e2) - 1) / (4 C f); stages in parallel divide it by
    their number, which makes C the flying capacitors together. For equal phases of length t and equal R the
    bracket is (1 + e) / (1 - e) = coth(t / (2 R C)). It goes to 1, the slow-switching limit, as R goes to 0, and
    as R grows with t = T / 2 it goes to 4 R C f, which gives each stage R, the fast-switching limit."""
    for name, value in (("r_phase1", r_phase1), ("r_phase2", r_phase2), ("flying", flying),
                        ("t_phase1", t_phase1), ("t_phase2", t_phase2), ("frequency", frequency)):
        if not (math.isfinite(value) and value > 0):
            raise HandError(f"{name} must be a positive number, not {value!r}")
    if t_phase1 + t_phase2 > 1 / frequency:
        raise HandError(f"the phases of {1e9 * t_phase1:g} and {1e9 * t_phase2:g} ns overlap in a period of "
                        f"{1e9 / frequency:g} ns")
    bracket = sum(1 / -math.expm1(-t / (r * flying)) for r, t in ((r_phase1, t_phase1), (r_phase2, t_phase2))) - 1
    return bracket * slow_switching_resistance(stages * flying, frequency)


def ripple_bound(load, capacitance, frequency=FREQUENCY):
    """I T / (8 C): the load alone discharges C for the eighth of a period between two phase changes, and each
    change restores VOUT at once. C is the output capacitor with every flying capacitor."""
    return load / (8 * capacitance * frequency)


# numpy model of the four stages

# The switches that connect each plate: two on one plate must never be on together.
PLATE_SWITCHES = {"top": ("input", "top_out"), "bottom": ("bottom_out", "ground")}
PHASE_SWITCHES = {1: ("input", "bottom_out"), 2: ("top_out", "ground")}


@dataclasses.dataclass(frozen=True)
class Stages:
    """Four stages of ideal switches and capacitors, with each plate's capacitance to quiet nets.

    resistance holds each switch's on-resistance by role. The switches follow each stage's clock: stage 0's clock
    is 50 % high from time 0, and each later stage's clock rises delays[k - 1] after the one before it and falls
    fall_delays[k - 1] after it (the same delays when not given). The generator's delay stages invert, so the
    default is half a period and an eighth more, which puts one phase change every eighth of a period. Phase 1
    (input and bottom_out on) runs from dead_time after the stage's clock rises to its fall, phase 2 (top_out and
    ground on) from dead_time after the fall to the next rise.

    switches, when given, replaces the clocks with {(stage, role): (on, off)}, the times within the period at which
    each switch turns on and off, as switch_times() reads them from a record. bottom_plate and top_plate are the
    capacitance of each stage's plates to quiet nets."""
    resistance: dict
    flying: float
    output: float
    load: float = LOAD
    bottom_plate: float = 0.0
    top_plate: float = 0.0
    dead_time: float = 0.0
    delays: tuple = (PERIOD / 2 + PERIOD / 8,) * (STAGES - 1)
    fall_delays: tuple = None
    switches: dict = None
    vin: float = VIN
    frequency: float = FREQUENCY

    def check(self):
        if set(self.resistance) != set(ROLES):
            raise HandError(f"resistance must name {', '.join(ROLES)}, not {', '.join(self.resistance)}")
        positive = {f"resistance of {role}": value for role, value in self.resistance.items()}
        positive |= {"flying": self.flying, "output": self.output, "frequency": self.frequency}
        for name, value in positive.items():
            if not (math.isfinite(value) and value > 0):
                raise HandError(f"{name} must be a positive number, not {value!r}")
        for name, value in (("load", self.load), ("bottom_plate", self.bottom_plate),
                            ("top_plate", self.top_plate), ("dead_time", self.dead_time)):
            if not (math.isfinite(value) and value >= 0):
                raise HandError(f"{name} must be a number of at least 0, not {value!r}")
        if self.switches is None:
            self.check_clocks()
        else:
            self.check_switches()

    def check_clocks(self):
        for name, values in (("delays", self.delays), ("fall_delays", self.falls())):
            if len(values) != STAGES - 1 or not all(math.isfinite(value) and value >= 0 for value in values):
                raise HandError(f"{name} must be {STAGES - 1} numbers of at least 0, not {values!r}")
        for rise, fall in self.edges():
            if not self.dead_time < fall - rise < 1 / self.frequency - self.dead_time:
                raise HandError(f"a clock high from {1e9 * rise:g} to {1e9 * fall:g} ns leaves no phase after a dead "
                                f"time of {1e9 * self.dead_time:g} ns")

    def check_switches(self):
        wanted = {(stage, role) for stage in range(STAGES) for role in ROLES}
        if set(self.switches) != wanted:
            missing, unknown = sorted(wanted - set(self.switches)), sorted(set(self.switches) - wanted)
            raise HandError(f"switches misses {missing} and holds unknown {unknown}")
        period = 1 / self.frequency
        for key, times in self.switches.items():
            if len(times) != 2 or not all(math.isfinite(value) for value in times):
                raise HandError(f"switch {key} must turn on and off at two finite times, not {times!r}")
            if math.isclose((times[1] - times[0]) % period, 0, abs_tol=1e-15 * period):
                raise HandError(f"switch {key} turns on and off at the same moment")
        windows = self.windows()
        for stage in range(STAGES):
            for plate, (first, second) in PLATE_SWITCHES.items():
                shared = overlap(windows[(stage, first)], windows[(stage, second)], period)
                # rounding of times that meet exactly
                if shared > 1e-12 * period:
                    raise HandError(f"{first} and {second} of stage {stage} are on together for "
                                    f"{1e9 * shared:.3f} ns, which shorts its {plate} plate's nets")

    def falls(self):
        return tuple(self.delays if self.fall_delays is None else self.fall_delays)

    def edges(self):
        """(rise, fall) of each stage's clock."""
        rises = np.concatenate(([0.0], np.cumsum(self.delays)))
        falls = 1 / (2 * self.frequency) + np.concatenate(([0.0], np.cumsum(self.falls())))
        return list(zip(rises, falls))

    def windows(self):
        """{(stage, role): (on, off)} of every switch, as times within the period."""
        period = 1 / self.frequency
        if self.switches is not None:
            return {key: (on % period, off % period) for key, (on, off) in self.switches.items()}
        found = {}
        for stage, (rise, fall) in enumerate(self.edges()):
            for role in PHASE_SWITCHES[1]:
                found[(stage, role)] = ((rise + self.dead_time) % period, fall % period)
            for role in PHASE_SWITCHES[2]:
                found[(stage, role)] = ((fall + self.dead_time) % period, rise % period)
        return found

    def states(self, moment):
        """The set of switches that are on in each stage at a time within the period."""
        period = 1 / self.frequency
        windows = self.windows()
        return [frozenset(role for role in ROLES if (moment - windows[(stage, role)][0]) % period
                          < (windows[(stage, role)][1] - windows[(stage, role)][0]) % period)
                for stage in range(STAGES)]

    def events(self):
        """Times within the period at which some switch opens or closes, from 0 to the period."""
        period = 1 / self.frequency
        found = {0.0, period}
        for on, off in self.windows().values():
            found |= {on, off}
        return np.array(sorted(found))


def overlap(first, second, period):
    """How long two windows (on, off) within a period are both on."""
    def arcs(window):
        on, off = window
        length = (off - on) % period
        return [(on + shift, on + shift + length) for shift in (-period, 0.0, period)]

    start, end = first[0], first[0] + (first[1] - first[0]) % period
    return sum(max(0.0, min(end, stop) - max(start, begin)) for begin, stop in arcs(second))


def phase_lengths(switches, frequency=FREQUENCY):
    """(phase 1, phase 2): the mean time over the stages for which both switches of each phase are on."""
    period = 1 / frequency
    return tuple(float(np.mean([overlap(switches[(stage, first)], switches[(stage, second)], period)
                                for stage in range(STAGES)]))
                 for first, second in PHASE_SWITCHES.values())


def nodes(stage):
    """Indices of VOUT (0) and of stage's top and bottom plates."""
    return 1 + 2 * stage, 2 + 2 * stage


def matrices(model, states):
    """(C, G, s) of C dv/dt = -G v + s for the nodes VOUT, then each stage's top and bottom plate."""
    size = 1 + 2 * STAGES
    capacitance = np.zeros((size, size))
    conductance = np.zeros((size, size))
    source = np.zeros(size)
    capacitance[0, 0] += model.output
    source[0] -= model.load

    def between(matrix, first, second, value):
        matrix[first, first] += value
        if second is not None:
            matrix[second, second] += value
            matrix[first, second] -= value
            matrix[second, first] -= value

    for stage, on in enumerate(states):
        top, bottom = nodes(stage)
        between(capacitance, top, bottom, model.flying)
        between(capacitance, top, None, NODE + model.top_plate)
        between(capacitance, bottom, None, NODE + model.bottom_plate)
        if "input" in on:
            between(conductance, top, None, 1 / model.resistance["input"])
            source[top] += model.vin / model.resistance["input"]
        if "bottom_out" in on:
            between(conductance, bottom, 0, 1 / model.resistance["bottom_out"])
        if "top_out" in on:
            between(conductance, top, 0, 1 / model.resistance["top_out"])
        if "ground" in on:
            between(conductance, bottom, None, 1 / model.resistance["ground"])
    return capacitance, conductance, source


class Segment:
    """Exact solution of C dv/dt = -G v + s with C symmetric positive definite and G symmetric: with C = L L^T,
    z = L^T v obeys dz/dt = -M z + L^-1 s with M = L^-1 G L^-T, which eigh diagonalises."""

    def __init__(self, capacitance, conductance, source):
        lower = np.linalg.cholesky(capacitance)
        self.inverse = np.linalg.inv(lower)
        rates, self.vectors = np.linalg.eigh(self.inverse @ conductance @ self.inverse.T)
        self.rates = np.clip(rates, 0, None)
        self.drive = self.vectors.T @ self.inverse @ source
        self.back = self.inverse.T @ self.vectors
        self.forward = self.vectors.T @ lower.T

    def integral(self, duration):
        """(1 - exp(-rate t)) / rate, and t where the rate is 0."""
        duration = np.asarray(duration, dtype=float)[..., None]
        scaled = self.rates * duration
        safe = np.where(self.rates > 0, self.rates, 1.0)
        return np.where(self.rates > 0, -np.expm1(-scaled) / safe, duration)

    def map(self, duration):
        """(P, q) with v(t) = P v(0) + q."""
        decay = np.exp(-self.rates * duration)
        return self.back @ (decay[:, None] * self.forward), self.back @ (self.drive * self.integral(duration))

    def area(self, start, duration):
        """The integral of v over the segment from v(0) = start."""
        integral = self.integral(duration)
        safe = np.where(self.rates > 0, self.rates, 1.0)
        twice = np.where(self.rates > 0, (duration - integral) / safe, duration ** 2 / 2)
        return self.back @ ((self.forward @ start) * integral + self.drive * twice)

    def voltages(self, start, times):
        """v at each time from v(0) = start: one row per time."""
        decay = np.exp(-self.rates * np.asarray(times, dtype=float)[:, None])
        return (decay * (self.forward @ start) + self.drive * self.integral(times)) @ self.back.T


def steady_state(model, points=200):
    """The model's periodic steady state: {vout_v (mean), ripple_v (peak to peak), drop_v (VIN/2 - mean VOUT),
    input_a (mean current from VIN), time, vout} over one period. The mean and the charge are exact. The waveform
    and its ripple come from samples of each segment between two switch events: points evenly spaced, and as many
    again crowded towards the segment's start."""
    model.check()
    events = model.events()
    segments = []
    for start, end in zip(events, events[1:]):
        if end - start <= 0:
            continue
        states = model.states((start + end) / 2)
        segments.append((start, end, states, Segment(*matrices(model, states))))

    # one period as a map of the plates' voltages
    size = 1 + 2 * STAGES
    total, offset = np.eye(size), np.zeros(size)
    for start, end, _, segment in segments:
        step, shift = segment.map(end - start)
        total, offset = step @ total, step @ offset + shift
    initial = np.linalg.solve(np.eye(size) - total, offset)

    # waveform, mean and the charge drawn from VIN, each segment's integrals taken exactly
    times, vout, area, charge = [], [], 0.0, 0.0
    present = initial
    for start, end, states, segment in segments:
        # The samples crowd towards the segment's start, where a switch that has just closed moves VOUT fastest.
        moments = np.union1d(np.linspace(0, end - start, points), (end - start) * np.logspace(-9, 0, points))
        times.append(start + moments)
        vout.append(segment.voltages(present, moments)[:, 0])
        integral = segment.area(present, end - start)
        area += integral[0]
        for stage, on in enumerate(states):
            if "input" in on:
                top, _ = nodes(stage)
                charge += (model.vin * (end - start) - integral[top]) / model.resistance["input"]
        present = segment.voltages(present, [end - start])[0]
    mean = area * model.frequency
    return {"vout_v": float(mean), "ripple_v": float(np.ptp(np.concatenate(vout))),
            "drop_v": float(model.vin / 2 - mean), "input_a": float(charge * model.frequency),
            "time": np.concatenate(times), "vout": np.concatenate(vout)}


# switch timing of a record

# A switch's turns in the window must each lie this close to their mean time within the period, as a fraction of it.
SPREAD = 0.02


def gate_turns(time, vin, waves, start, stop):
    """{(stage, role): (on times, off times)} of the sixteen switches over the whole periods in [start, stop].

    waves maps each gate net of the phase module (input_0, top_out_0, ...) to its voltage on the time scale. The
    phase module judges the gates first and refuses a record that does not turn each switch on and off exactly
    once in every whole period; its refusal is raised as a HandError."""
    try:
        judged = phases.judge(time, vin, waves, start, stop)
        time, level, waves = phases.checked(time, vin, waves, start, stop, phases.GATES)
    except phases.PhaseError as error:
        raise HandError(f"phases: {error}") from None
    begin = 1e-9 * judged.periods[0]
    end = 1e-9 * (judged.periods[-1] + judged.period_ns)
    found = {}
    for stage in range(STAGES):
        for role in ROLES:
            net, on_high = phases.GATES[role]
            switch = phases.turns(f"{role}_{stage}", time, level, waves[f"{net}_{stage}"], on_high)
            found[(stage, role)] = tuple(phases.within(switch.moments(turn), begin, end) for turn in (1, -1))
    return found


def switch_times(turns, frequency=FREQUENCY):
    """{(stage, role): (on, off)} for Stages: each switch's mean turn-on and turn-off time within the period, from
    gate_turns(). Every turn must lie within SPREAD of a period from its mean."""
    period = 1 / frequency
    wanted = {(stage, role) for stage in range(STAGES) for role in ROLES}
    if set(turns) != wanted:
        raise HandError(f"the turns miss {sorted(wanted - set(turns))} and hold unknown {sorted(set(turns) - wanted)}")
    found = {}
    for key, (ons, offs) in turns.items():
        times = []
        for word, moments in (("on", ons), ("off", offs)):
            moments = np.asarray(moments, dtype=float)
            if moments.ndim != 1 or moments.size == 0 or not np.all(np.isfinite(moments)):
                raise HandError(f"switch {key} has no finite times at which it turns {word}")
            # the circular mean, so that turns on either side of a period's start average to one time
            angles = np.exp(2j * np.pi * moments / period)
            mean = (np.angle(np.mean(angles)) % (2 * np.pi)) * period / (2 * np.pi)
            astray = np.abs((moments - mean + period / 2) % period - period / 2)
            if np.max(astray) > SPREAD * period:
                worst = moments[np.argmax(astray)]
                raise HandError(f"switch {key} turns {word} at {1e9 * worst:.3f} ns, {1e9 * np.max(astray):.3f} ns "
                                f"away from its mean time in the period")
            times.append(float(mean))
        if len(ons) != len(offs):
            raise HandError(f"switch {key} turns on {len(ons)} times and off {len(offs)} times")
        found[key] = tuple(times)
    return found


# switches at their operating points

def subcircuit(text, name):
    """(ports, instance lines) of a subcircuit in a netlist."""
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if found is None:
        raise HandError(f"the netlist has no subcircuit {name}")
    lines = [line for line in found.group(2).split("\n") if line.strip() and not line.startswith("*")]
    return found.group(1).split(), lines


def stage_switches(text):
    """{role: (cell, {cell port: stage net})} of the switches of one converter stage in the netlist."""
    _, lines = subcircuit(text, block.STAGE)
    found = {}
    for line in lines:
        words = line.split()
        role = words[0][1:]
        if role in ROLES:
            ports, _ = subcircuit(text, words[-1])
            found[role] = (words[-1], dict(zip(ports, words[1:-1])))
    missing = set(ROLES) - set(found)
    if missing:
        raise HandError(f"the stage of the netlist has no switch {', '.join(sorted(missing))}")
    return found


def operating_points(vin, vout):
    """The level at each switch's terminals while it is on: the input switch at VIN, the two at VOUT at VOUT and
    the ground switch at VSS."""
    return {"input": vin, "bottom_out": vout, "top_out": vout, "ground": 0.0}


# The op run puts 10 mV across each switch, about its level but never above VIN or below VSS.
SPLIT = 0.01


def terminals(vin, vout):
    """{role: (A, B)} voltages of each switch in the op run."""
    found = {}
    for role, level in operating_points(vin, vout).items():
        high = min(level + SPLIT / 2, vin)
        low = max(high - SPLIT, 0.0)
        found[role] = (low + SPLIT, low)
    return found


def resistance_deck(text, header, vin, vout):
    """An op deck of each switch cell held on, with 10 mV across it about its operating point."""
    lines = ["* switch on-resistance at the converter's operating points", header.rstrip("\n"), text.rstrip("\n"),
             f"VIN vin 0 {vin:g}", "VSS vss 0 0"]
    printed = []
    for role, (cell, nets) in stage_switches(text).items():
        high, low = terminals(vin, vout)[role]
        lines += [f"V{role}_a {role}_a 0 {high:g}", f"V{role}_b {role}_b 0 {low:g}"]
        wiring = {"A": f"{role}_a", "B": f"{role}_b", "ON": "vin", "OFF": "vss", "VDD": "vin", "VSS": "vss"}
        ports, _ = subcircuit(text, cell)
        unknown = set(ports) - set(wiring)
        if unknown:
            raise HandError(f"switch cell {cell} has ports {', '.join(sorted(unknown))} that the deck cannot wire")
        lines.append(f"X{role} {' '.join(wiring[port] for port in ports)} {cell}")
        printed.append(f"let {role}_ohm = {SPLIT:g} / i(v{role}_b)")
        printed.append(f"print {role}_ohm")
    return "\n".join(lines + [".control", "op", *printed, ".endc", ".end"]) + "\n"


def switch_resistances(header, folder, netlist=STAGE_NETLIST, vin=VIN, vout=VIN / 2, timeout=120):
    """{role: on-resistance in Ohm} of the stage's switch cells held on at their operating points, by an ngspice op
    run under the corner's header. They are the schematic's: the extracted converter is flat and has no switch cell
    to hold on, and its wiring resistance is not extracted."""
    text = Path(netlist).read_text()
    found = ngspice.figures(ngspice.simulate(resistance_deck(text, header, vin, vout), folder, timeout))
    resistance = {}
    for role in ROLES:
        values = found.get(f"{role}_ohm", [])
        if len(values) != 1 or not (math.isfinite(values[0]) and values[0] > 0):
            raise HandError(f"the op run in {folder} gives {role}_ohm = {values}")
        resistance[role] = values[0]
    return resistance


# gate drive and generator

# The generator's clock runs for this many periods, then stops low; the switching current is the mean over the
# last MEASURED of them and the bias the mean over the quiet end.
RUNNING = 8
MEASURED = 4
QUIET = 100e-9


def drive_deck(text, header, vin, vout):
    """A transient of the phase generator and the sixteen switch cells without the capacitors. The generator runs
    from VGEN and every switch cell's gate inverter from VDRIVE; each switch's terminals are held at its on-state
    level throughout."""
    _, converter_lines = subcircuit(text, block.NAME)
    lines = ["* gate drive and generator current of the converter, without its capacitors", header.rstrip("\n"),
             text.rstrip("\n"), f"VGEN vgen 0 {vin:g}", f"VDRIVE vdrive 0 {vin:g}", "VSS vss 0 0",
             f"VOUT vout 0 {vout:g}",
             f"VCLK clk 0 PULSE(0 {vin:g} {PERIOD / 2:g} 0.2n 0.2n {PERIOD / 2 - 0.2e-9:g} {PERIOD:g} {RUNNING})"]
    renamed = {"CLK": "clk", "VIN": "vgen", "VSS": "vss", "VOUT": "vout"}
    slices = [line.split() for line in converter_lines if line.split()[0].lower().startswith("xphases_")]
    stages = [line.split() for line in converter_lines if line.split()[-1] == block.STAGE]
    if len(slices) != STAGES or len(stages) != STAGES:
        raise HandError(f"the converter holds {len(slices)} generator slices and {len(stages)} stages, not {STAGES}")
    for words in slices:
        lines.append(" ".join([words[0]] + [renamed.get(net, net) for net in words[1:-1]] + [words[-1]]))
    stage_ports, _ = subcircuit(text, block.STAGE)
    levels = {"input": "vgen", "bottom_out": "vout", "top_out": "vout", "ground": "vss"}
    for words in stages:
        outer = dict(zip(stage_ports, words[1:-1]))
        for role, (cell, nets) in stage_switches(text).items():
            ports, _ = subcircuit(text, cell)
            wiring = []
            for port in ports:
                if port in ("A", "B"):
                    wiring.append(levels[role])
                elif port == "VDD":
                    wiring.append("vdrive")
                else:
                    net = outer.get(nets[port], nets[port])
                    wiring.append(renamed.get(net, net))
            lines.append(f"X{role}_{words[0][1:]} {' '.join(wiring)} {cell}")
    stop = (RUNNING + 1) * PERIOD + QUIET
    running = (RUNNING + 0.5 - MEASURED) * PERIOD, (RUNNING + 0.5) * PERIOD
    controls = [".option trtol=1", ".control", f"tran 0.05n {stop:g} 0 1n",
                f"meas tran generator_i avg i(vgen) from={running[0]:g} to={running[1]:g}",
                f"meas tran drive_i avg i(vdrive) from={running[0]:g} to={running[1]:g}",
                f"meas tran bias_i avg i(vgen) from={stop - QUIET:g} to={stop:g}",
                "let generator_a = -generator_i", "let drive_a = -drive_i", "let bias_a = -bias_i",
                "print generator_a drive_a bias_a", ".endc", ".end"]
    return "\n".join(lines + controls) + "\n"


def drive_currents(header, folder, netlist=NETLIST, vin=VIN, vout=VIN / 2, timeout=300):
    """{generator_a, drive_a, bias_a}: the mean current from VIN of the phase generator and of the sixteen gate
    inverters with their switches while the clock runs, and the generator's with the clock stopped. They are the
    schematic's, without wiring; wiring_capacitance() gives what the extraction adds."""
    text = Path(netlist).read_text()
    printed = ngspice.figures(ngspice.simulate(drive_deck(text, header, vin, vout), folder, timeout))
    found = {}
    for name in ("generator_a", "drive_a", "bias_a"):
        values = printed.get(name, [])
        if len(values) != 1 or not (math.isfinite(values[0]) and values[0] > 0):
            raise HandError(f"the drive run in {folder} gives {name} = {values}")
        found[name] = values[0]
    return found


# wiring of the extracted converter

# Nets that hold still while the converter runs. CLK is driven by the bench, not from VIN, and the bias nets are DC.
QUIET_NETS = ("VIN", "VSS", "VOUT", "CLK", block.slice_nets(0)["BIAS_N"], block.slice_nets(0)["BIAS_P"])
PLATE = re.compile(r"xstage_(\d+)_flying_(top|bottom)", re.I)
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def capacitors(text):
    """[(net, net, F)] of the capacitors in the converter's subcircuit of an extracted netlist."""
    _, lines = subcircuit(text, block.NAME)
    found = []
    for line in lines:
        words = line.split()
        if words[0][0] not in "Cc":
            continue
        value = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnumFPNUM]?)", words[-1])
        if len(words) != 4 or value is None or not float(value.group(1)) > 0:
            raise HandError(f"the capacitor line {line.strip()!r} is not 'name net net value' with a value above 0")
        found.append((words[1], words[2], float(value.group(1)) * SCALES[value.group(2).lower()]))
    if not found:
        raise HandError(f"the subcircuit {block.NAME} holds no capacitor, so its wiring was not extracted")
    return found


def wiring_capacitance(text):
    """{bottom_plate, top_plate, logic} in F, from the capacitors of an extracted converter.

    bottom_plate and top_plate are each stage's mean capacitance from a flying plate to any net but its own other
    plate, which moves with it. Every other net that is not quiet switches from rail to rail and is charged from
    VIN, and logic counts each capacitor once for each end on such a net. A capacitor between two of them thus
    counts twice, which is what it costs when the two nets switch at different times; it costs nothing when they
    switch together and twice as much when they switch against each other. A capacitor between quiet nets costs
    nothing."""
    quiet = {net.lower() for net in QUIET_NETS}
    found = {"bottom_plate": 0.0, "top_plate": 0.0, "logic": 0.0}
    plates = set()
    for first, second, value in capacitors(text):
        ends = [(net, PLATE.fullmatch(net)) for net in (first, second)]
        if ends[0][1] and ends[1][1] and ends[0][1].group(1) == ends[1][1].group(1):
            continue
        for net, plate in ends:
            if plate:
                plates.add((int(plate.group(1)), plate.group(2).lower()))
                found[f"{plate.group(2).lower()}_plate"] += value
            elif net.lower() not in quiet:
                found["logic"] += value
    missing = {(stage, plate) for stage in range(STAGES) for plate in ("top", "bottom")} - plates
    if missing:
        raise HandError("the netlist has no capacitor on the flying plates " + ", ".join(
            f"xstage_{stage}_flying_{plate}" for stage, plate in sorted(missing)))
    found["bottom_plate"] /= STAGES
    found["top_plate"] /= STAGES
    return found


# losses

def losses(vout, load=LOAD, vin=VIN, bottom_plate=0.0, top_plate=0.0, logic=0.0, drive_a=0.0, switching_a=0.0,
           bias_a=0.0, stages=STAGES, frequency=FREQUENCY):
    """[(loss, W)]: conduction in the switches, the plates, the wiring of the logic nets, the gate drive and the
    generator.

    Every coulomb that the stages take from VOUT costs VIN / 2 at the input. Once a period each bottom plate's
    capacitance is charged from VOUT and emptied into VSS, and each top plate's is charged from VOUT to VIN and
    handed back to VOUT, so the plates cost stages (C_bottom VOUT + C_top (VIN - VOUT)) f VIN / 2. The logic nets'
    wiring (C VIN f), the drive and the generator draw from VIN."""
    for name, value in (("load", load), ("bottom_plate", bottom_plate), ("top_plate", top_plate), ("logic", logic),
                        ("drive_a", drive_a), ("switching_a", switching_a), ("bias_a", bias_a)):
        if not (math.isfinite(value) and value >= 0):
            raise HandError(f"{name} must be a number of at least 0, not {value!r}")
    if not 0 < vout <= vin / 2:
        raise HandError(f"VOUT of {vout!r} V does not lie above 0 V and at most VIN / 2 = {vin / 2:g} V")
    return [("conduction", load * (vin / 2 - vout)),
            ("bottom plates", stages * bottom_plate * vout * frequency * vin / 2),
            ("top plates", stages * top_plate * (vin - vout) * frequency * vin / 2),
            ("logic wiring", logic * vin * frequency * vin),
            ("gate drive", vin * drive_a),
            ("generator switching", vin * switching_a),
            ("generator bias", vin * bias_a)]


def efficiency(vout, rows, load=LOAD):
    """Output power over output power and every loss, in percent."""
    output = vout * load
    return 100 * output / (output + sum(watts for _, watts in rows))


def loss_table(vout, rows, load=LOAD):
    """The losses as a text table in uW and percent of the input power, with the efficiency."""
    output = vout * load
    total = output + sum(watts for _, watts in rows)
    lines = [f"{'part':<22}{'uW':>10}{'% of input':>12}"]
    for name, watts in [("output", output), *rows]:
        lines.append(f"{name:<22}{1e6 * watts:>10.2f}{100 * watts / total:>12.2f}")
    lines += [f"{'input':<22}{1e6 * total:>10.2f}{100.0:>12.2f}", f"efficiency {efficiency(vout, rows, load):.2f} %"]
    return "\n".join(lines)


# digest of a bench run

# The bench's post script takes its steady-state figures from the last 15 periods of the record.
WINDOW_PERIODS = 15


def digest(record, cells, figures, about):
    """A TOML text of what the hand figures need from one run of the converter's bench: the figures that its post
    script printed, the window, each switch's turns in it (gate_turns()) and the wiring of its extracted netlist
    (wiring_capacitance()). about is the first line, a comment that names the run."""
    with open(record) as file:
        names = file.readline().split()[1:]
    time, *vectors = ngspice.read_vectors(record, names)
    columns = dict(zip(names, vectors))
    if "v(vin)" not in columns:
        raise HandError(f"{record} has no column v(vin)")
    try:
        waves = phases.record_waves(names, columns)
    except phases.PhaseError as error:
        raise HandError(f"phases: {error}") from None
    stop = float(time[-1])
    start = stop - WINDOW_PERIODS * PERIOD
    turns = gate_turns(time, columns["v(vin)"], waves, start, stop)
    wiring = wiring_capacitance(Path(cells).read_text())
    printed = ngspice.figures(Path(figures).read_text())
    if not printed or any(len(values) != 1 for values in printed.values()):
        raise HandError(f"{figures} does not hold one 'name = value' line for each figure")

    lines = [f"# {about}", "", "[figures]"]
    lines += [f"{name} = {values[0]!r}" for name, values in printed.items()]
    lines += ["", "[window]", f"start_ns = {1e9 * start:.4f}", f"stop_ns = {1e9 * stop:.4f}", "", "[wiring]"]
    lines += [f"{name}_ff = {1e15 * value:.4f}" for name, value in wiring.items()]
    for (stage, role), (ons, offs) in turns.items():
        lines += ["", f"[turns.{role}_{stage}]"]
        for word, moments in (("on", ons), ("off", offs)):
            lines.append(f"{word}_ns = [{', '.join(f'{1e9 * moment:.4f}' for moment in moments)}]")
    return "\n".join(lines) + "\n"


def read_digest(path):
    """{figures, window, wiring, turns} of a digest, in seconds and farads, with turns keyed as gate_turns()."""
    try:
        table = tomllib.loads(Path(path).read_text())
        window = (1e-9 * table["window"]["start_ns"], 1e-9 * table["window"]["stop_ns"])
        wiring = {name: 1e-15 * table["wiring"][f"{name}_ff"] for name in ("bottom_plate", "top_plate", "logic")}
        turns = {(stage, role): tuple(1e-9 * np.array(table["turns"][f"{role}_{stage}"][f"{word}_ns"], dtype=float)
                                      for word in ("on", "off"))
                 for stage in range(STAGES) for role in ROLES}
        return {"figures": dict(table["figures"]), "window": window, "wiring": wiring, "turns": turns}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise HandError(f"{path} is not a whole digest: {type(error).__name__} {error}") from None


def main(arguments):
    """python -m poise_sigma.sizing.converter RECORD CELLS FIGURES ABOUT

    Prints the digest of one run of the converter's bench: RECORD is its converter_record.txt, CELLS the netlist
    it ran on, FIGURES the post script's printed figures and ABOUT a line that names the run."""
    if len(arguments) != 4:
        print(main.__doc__, file=sys.stderr)
        return 2
    try:
        print(digest(*arguments), end="")
    except (OSError, ngspice.SimulationError, HandError) as error:
        print(f"converter: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
