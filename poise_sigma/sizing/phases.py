"""Dead time, order and stage delays of the converter's switches, held against the XSPICE model of the generator."""

import dataclasses
import math
import sys

import numpy as np

STAGES = 4
SWITCHES = ("input", "top_out", "bottom_out", "ground")
PLATES = {"top": ("input", "top_out"), "bottom": ("bottom_out", "ground")}
# a stage is in a phase while both of its switches are on
PHASES = {1: ("input", "bottom_out"), 2: ("top_out", "ground")}

# Where each switch's on-state is read: {switch: (net, whether the switch is on while the net is above VIN/2)}.
# At the switches' own gates the input switch is a PMOS and the other three are NMOS. The model's record holds the
# generator's outputs, which the switch cells invert on the way to their gates.
GATES = {"input": ("input", False), "top_out": ("top_out", True), "bottom_out": ("bottom_out", True),
         "ground": ("ground", True)}
CONTROLS = {"input": ("phase1", True), "top_out": ("phase2_b", False), "bottom_out": ("phase1_b", False),
            "ground": ("phase2_b", False)}

# The XSPICE model's phase entries in one period as (stage, phase), from stage 0 entering phase 1. A test runs the
# model and finds this sequence in each of its periods.
MODEL_SEQUENCE = ((0, 1), (1, 2), (2, 1), (3, 2), (0, 2), (1, 1), (2, 2), (3, 1))

# Stage 0's entries into phase 1 must lie this close to an even grid, as a fraction of the period.
GRID_TOLERANCE = 0.02

# The gate columns of a bench record: signoff writes the schematic's probe in the extracted netlist's flat names.
SPELLINGS = {"schematic": "v(xdut.xstage_{stage}.x{switch}.drive)",
             "extracted": "v(xdut.xstage_{stage}_x{switch}_drive)"}


class PhaseError(ValueError):
    pass


def net_names(nets=GATES):
    """The record's nets for a mapping: input_0, top_out_0, bottom_out_0, ground_0, input_1, ... at the gates."""
    names = []
    for stage in range(STAGES):
        for switch in SWITCHES:
            name = f"{nets[switch][0]}_{stage}"
            if name not in names:
                names.append(name)
    return names


def gate_columns(spelling):
    """{net: column name} of the sixteen gates in one spelling of SPELLINGS."""
    return {f"{switch}_{stage}": SPELLINGS[spelling].format(stage=stage, switch=switch)
            for stage in range(STAGES) for switch in SWITCHES}


@dataclasses.dataclass
class Switch:
    """One switch's turns through the record: times, +1 turning on and -1 turning off, and its state at the start."""
    name: str
    times: np.ndarray
    turns: np.ndarray
    initially_on: bool

    def moments(self, turn):
        return self.times[self.turns == turn]

    def on_at(self, moment):
        """Whether the switch is on just before the moment."""
        before = np.flatnonzero(self.times < moment)
        return self.initially_on if before.size == 0 else bool(self.turns[before[-1]] > 0)


@dataclasses.dataclass
class Judgement:
    period_ns: float
    periods: list        # start of each whole period, in ns
    sequences: list      # each period's phase entries as (stage, phase), in time order
    gaps: list           # (dead time in ns, period start in ns, stage, plate, the switch that turns on)
    delays: list         # (delay in ns, period start in ns, stage, phase that stage - 1 enters)

    def figures(self):
        return {"dead_time_ns": float(min(gap[0] for gap in self.gaps)),
                "order_mismatches": int(sum(sequence != MODEL_SEQUENCE for sequence in self.sequences)),
                "stage_delay_least_ns": float(min(delay[0] for delay in self.delays)),
                "stage_delay_most_ns": float(max(delay[0] for delay in self.delays))}


def figures(time, vin, waves, start, stop, nets=GATES):
    """Dead time, order mismatches and the least and most stage delay over the whole periods in [start, stop].

    Times are in seconds; waves maps each of net_names(nets) to its voltage on the time scale. The gates are
    judged with GATES, the model's record of the generator's outputs with CONTROLS."""
    return judge(time, vin, waves, start, stop, nets).figures()


def judge(time, vin, waves, start, stop, nets=GATES):
    time, level, waves = checked(time, vin, waves, start, stop, nets)
    switches = {}
    for stage in range(STAGES):
        for switch in SWITCHES:
            net, on_high = nets[switch]
            name = f"{switch}_{stage}"
            switches[(stage, switch)] = turns(name, time, level, waves[f"{net}_{stage}"], on_high)
    for switch in switches.values():
        if within(switch.times, start, stop).size == 0:
            raise PhaseError(f"{switch.name} never turns on or off between {start * 1e9:.3f} and "
                             f"{stop * 1e9:.3f} ns")
    entries = {(stage, phase): both_on(*(switches[(stage, switch)] for switch in pair))
               for stage in range(STAGES) for phase, pair in PHASES.items()}
    for (stage, phase), moments in entries.items():
        if within(moments, start, stop).size == 0:
            raise PhaseError(f"stage {stage} never enters phase {phase} between {start * 1e9:.3f} and "
                             f"{stop * 1e9:.3f} ns")

    period, begins = whole_periods(entries, start, stop)
    sequences, gaps, delays = [], [], []
    for begin in begins:
        end = begin + period
        for switch in switches.values():
            for turn, word in ((1, "turn-ons"), (-1, "turn-offs")):
                count = within(switch.moments(turn), begin, end).size
                if count != 1:
                    raise PhaseError(f"the period from {begin * 1e9:.3f} ns holds {count} {word} of {switch.name}, "
                                     "not one")
        found = []
        for (stage, phase), moments in entries.items():
            inside = within(moments, begin, end)
            if inside.size != 1:
                raise PhaseError(f"the period from {begin * 1e9:.3f} ns holds {inside.size} entries of stage {stage} "
                                 f"into phase {phase}, not one")
            found.append((inside[0], stage, phase))
        found.sort()
        sequences.append(tuple((stage, phase) for _, stage, phase in found))

        for stage in range(STAGES):
            for plate, pair in PLATES.items():
                for one, other in (pair, pair[::-1]):
                    moment = within(switches[(stage, one)].moments(1), begin, end)[0]
                    gap = moment - last_off(switches[(stage, other)], moment)
                    gaps.append((gap * 1e9, begin * 1e9, stage, plate, one))
        for moment, stage, phase in found:
            if stage == STAGES - 1:
                continue
            after = np.concatenate([entries[(stage + 1, later)] for later in PHASES])
            after = after[after > moment]
            if after.size == 0:
                raise PhaseError(f"stage {stage + 1} enters no phase after stage {stage} enters phase {phase} at "
                                 f"{moment * 1e9:.3f} ns")
            delays.append(((after.min() - moment) * 1e9, begin * 1e9, stage + 1, phase))
    return Judgement(period * 1e9, [begin * 1e9 for begin in begins], sequences, gaps, delays)


# inputs

def checked(time, vin, waves, start, stop, nets):
    """Time, half of VIN and the waves as float arrays of one length. Anything that can't be judged raises."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise PhaseError(f"the time scale must be one column of at least two samples, not of shape {time.shape}")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise PhaseError("the time scale holds a value that is not finite or goes back")
    try:
        vin = np.broadcast_to(np.asarray(vin, dtype=float), time.shape)
    except ValueError:
        raise PhaseError(f"VIN has shape {np.shape(vin)}, not one value or one per sample of {time.size}") from None

    names = net_names(nets)
    missing = [name for name in names if name not in waves]
    unknown = sorted(set(waves) - set(names))
    problems = []
    if missing:
        problems.append(f"misses {', '.join(missing)}")
    if unknown:
        problems.append(f"holds unknown nets {', '.join(unknown)}")
    if problems:
        raise PhaseError("the record " + " and ".join(problems))
    found = {}
    for name in names:
        wave = np.asarray(waves[name], dtype=float)
        if wave.shape != time.shape:
            raise PhaseError(f"{name} has shape {wave.shape}, not the time scale's {time.shape}")
        if not np.all(np.isfinite(wave)):
            raise PhaseError(f"{name} holds a value that is not finite")
        found[name] = wave

    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise PhaseError(f"the window from {start} to {stop} s is empty or not finite")
    if start < time[0] or stop > time[-1]:
        raise PhaseError(f"the window from {start * 1e9:.3f} to {stop * 1e9:.3f} ns is not inside the record, "
                         f"which runs from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns")
    window = (time >= start) & (time <= stop)
    if not np.all(np.isfinite(vin[window])) or np.any(vin[window] <= 0):
        raise PhaseError("VIN is not above 0 V everywhere in the window")
    return time, vin / 2, found


def turns(name, time, level, wave, on_high):
    """The switch's turns: the wave's crossings of the level, interpolated between samples."""
    above = wave >= level
    index = np.flatnonzero(above[:-1] != above[1:])
    before, after = wave[index] - level[index], wave[index + 1] - level[index + 1]
    times = time[index] + before / (before - after) * (time[index + 1] - time[index])
    rising = above[index + 1]
    return Switch(name, times, np.where(rising == on_high, 1, -1), bool(above[0] == on_high))


def both_on(first, second):
    """Times at which the later of two switches turns on while the other is on."""
    changes = sorted([(moment, 0, turn) for moment, turn in zip(first.times, first.turns)]
                     + [(moment, 1, turn) for moment, turn in zip(second.times, second.turns)])
    state = [first.initially_on, second.initially_on]
    found = []
    for moment, which, turn in changes:
        before = all(state)
        state[which] = turn > 0
        if all(state) and not before:
            found.append(moment)
    return np.array(found)


def within(moments, begin, end):
    return moments[(moments >= begin) & (moments < end)]


def last_off(switch, moment):
    """When the switch last turned off before the moment, or, if it is still on then, when it next turns off."""
    offs = switch.moments(-1)
    if switch.on_at(moment):
        later = offs[offs >= moment]
        if later.size == 0:
            raise PhaseError(f"{switch.name} is on at {moment * 1e9:.3f} ns and never turns off after it")
        return later[0]
    earlier = offs[offs < moment]
    if earlier.size == 0:
        raise PhaseError(f"{switch.name} never turns off before {moment * 1e9:.3f} ns")
    return earlier[-1]


# periods

def whole_periods(entries, start, stop):
    """The period and the start of each whole period in the window.

    Periods follow stage 0's entries into phase 1 and start halfway between the model's last entry of the period
    before and the first of this one."""
    first, last = MODEL_SEQUENCE[0], MODEL_SEQUENCE[-1]
    anchors = within(entries[first], start, stop)
    if anchors.size < 2:
        raise PhaseError(f"stage {first[0]} enters phase {first[1]} {anchors.size} times in the window, too few to "
                         "find the period")
    period = (anchors[-1] - anchors[0]) / (anchors.size - 1)
    grid = anchors[0] + period * np.arange(anchors.size)
    astray = np.flatnonzero(np.abs(anchors - grid) > GRID_TOLERANCE * period)
    if astray.size:
        raise PhaseError(f"stage {first[0]}'s entries into phase {first[1]} are not evenly spaced (one is missing, "
                         f"extra or out of step near {anchors[astray[0]] * 1e9:.3f} ns)")

    def offsets(moments):
        return (within(moments, start, stop) - anchors[0] + period / 2) % period - period / 2

    early = offsets(entries[first]).min()
    late = offsets(entries[last]).max()
    # When the last entry runs into the first, no gap is left between them and the periods start just before the
    # first; every period then differs from the model's sequence.
    offset = (early + late) / 2 if late < early else early - period / 100
    begin = anchors[0] + offset
    begins = begin + period * np.arange(math.ceil((start - begin) / period), math.floor((stop - begin) / period))
    if begins.size == 0:
        raise PhaseError(f"the window from {start * 1e9:.3f} to {stop * 1e9:.3f} ns holds no whole period")
    return period, list(begins)


# a record by hand

def record_waves(names, columns):
    """{net: column} of the sixteen gates, all in one spelling of SPELLINGS, from a record's {column name: column}."""
    for spelling in SPELLINGS:
        wanted = gate_columns(spelling)
        if all(column in names for column in wanted.values()):
            return {net: columns[column] for net, column in wanted.items()}
    found = {spelling: sum(column in names for column in gate_columns(spelling).values()) for spelling in SPELLINGS}
    raise PhaseError("the record holds " + " and ".join(f"{count} of the 16 gates spelled as {spelling} nets "
                                                        f"({SPELLINGS[spelling].format(stage=0, switch='input')})"
                                                        for spelling, count in found.items()))


def main(arguments):
    """python -m poise_sigma.sizing.phases RECORD START_NS STOP_NS

    RECORD is written by wrdata with one time scale and the vector names, and holds v(vin) and the sixteen switch
    gates as v(xdut.xstage_0.xinput.drive) and so on, or as v(xdut.xstage_0_xinput_drive) and so on after
    extraction, in any order among other columns."""
    from ..ngspice import SimulationError, read_vectors

    if len(arguments) != 3:
        print(main.__doc__, file=sys.stderr)
        return 2
    record, start, stop = arguments[0], float(arguments[1]) * 1e-9, float(arguments[2]) * 1e-9
    try:
        with open(record) as file:
            names = file.readline().split()[1:]
        time, *vectors = read_vectors(record, names)
        columns = dict(zip(names, vectors))
        if "v(vin)" not in columns:
            raise PhaseError(f"{record} has no column v(vin)")
        result = judge(time, columns["v(vin)"], record_waves(names, columns), start, stop)
    except (OSError, SimulationError, PhaseError) as error:
        print(f"phases: {error}", file=sys.stderr)
        return 1
    for name, value in result.figures().items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
