"""The resistor pair's bench, held against hand values from the kit's xhigh_po model and a Monte Carlo of our own."""

import ast
import math
import os
import re
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from poise_sigma import grid, ngspice
from poise_sigma.primitives import resistor

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "resistor_pair.sp"
PAIR = dict(w=5.73, l=286.5, segments=2, order="ABBA")
GRID_CELL = "grid_res_xhigh_po_pair_w5p73_l286p5_s2_abba"
DEVICE = "sky130_fd_pr__res_xhigh_po"

CONTINUOUS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/continuous"
PARAMETER_FILES = ("models_global.spice", "parameters_res_nom.spice", "parameters_fet_tt.spice")

# The bench and the hand value evaluate the same expressions, so they agree to a few ppm. 0.1 % is
# a fifth of the 0.49 % that the body's temperature coefficient alone gives between 25 and 27 C.
RESISTANCE_TOLERANCE = 0.001

# 300 copies give a sample sigma a scatter of 1 / sqrt(2 * 299) = 4.1 %, so 20 % is 4.9 times that,
# and both a factor of 2 and a missing sqrt(2) (41 %) fail.
COPIES = 300
SIGMA_TOLERANCE = 0.20
SEED = 7


# the kit's expressions

FUNCTIONS = {"sqrt": math.sqrt, "abs": abs, "min": min, "max": max, "tanh": math.tanh, "log": math.log,
             "exp": math.exp}
ALLOWED = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Constant, ast.Name, ast.Load, ast.Call, ast.Add, ast.Sub,
           ast.Mult, ast.Div, ast.Pow, ast.USub, ast.UAdd)


def evaluate(expression, names, draw=0.0, voltages=None):
    """A kit expression with its parameters resolved from names; AGAUSS and GAUSS give `draw`, v(a,b) a voltage."""
    text = expression.strip().strip("'").replace("{", "(").replace("}", ")")
    tree = ast.parse(text, mode="eval")

    def value(node):
        if not isinstance(node, ALLOWED):
            raise ValueError(f"cannot evaluate {expression!r}")
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            key = node.id.lower()
            if key not in names:
                raise ValueError(f"{node.id} in {expression!r} is not defined")
            found = names[key]
            return evaluate(found, names, draw, voltages) if isinstance(found, str) else found
        if isinstance(node, ast.UnaryOp):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp):
            left, right = value(node.left), value(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            if isinstance(node.op, ast.Div):
                return left / right
            return left ** right
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name):
            function = node.func.id.lower()
            if function in ("agauss", "gauss"):
                return draw
            if function == "v" and all(isinstance(argument, ast.Name) for argument in node.args):
                key = tuple(argument.id.lower() for argument in node.args)
                if voltages is None or key not in voltages:
                    raise ValueError(f"no voltage v{key} for {expression!r}")
                return voltages[key]
            if function in FUNCTIONS:
                return FUNCTIONS[function](*(value(argument) for argument in node.args))
        raise ValueError(f"cannot evaluate {expression!r}")

    return value(tree)


def joined(text):
    """A kit file without comments, with continuation lines joined."""
    text = re.sub(r"^\s*\*.*$", "", text, flags=re.M)
    text = re.sub(r";.*$", "", text, flags=re.M)
    return re.sub(r"\n\s*\+", " ", text)


def assignments(text):
    """{name: expression} of every 'name = expression' in a piece of a kit file, each up to the next name."""
    marks = list(re.finditer(r"(\w+)\s*=(?!=)", text))
    found = {}
    for mark, following in zip(marks, marks[1:] + [None]):
        name = mark.group(1).lower()
        if name in found:
            raise ValueError(f"{name} is assigned twice")
        found[name] = text[mark.end():following.start() if following else len(text)].strip()
    return found


def kit_globals():
    """The global parameters of the tt corner with nominal resistors, with the corner and switches set."""
    names = {"corner_factor": 1.0, "process_mc_factor": 1.0, "mismatch_factor": 1.0, "mc_pr_switch": 0.0,
             "mc_mm_switch": 0.0}
    for file in PARAMETER_FILES:
        for line in joined((CONTINUOUS / file).read_text()).split("\n"):
            if line.lower().startswith(".param"):
                for name, expression in assignments(line[6:]).items():
                    names.setdefault(name, expression)
    return names


def device_model(text, device=DEVICE):
    """The subcircuit's parameters, its body and head elements, and its two resistor models."""
    match = re.search(rf"^\.subckt\s+{device}\s.*?^\.ends", joined(text), re.M | re.S | re.I)
    if not match:
        raise ValueError(f"no subcircuit {device}")
    body = match.group(0)
    parameters = re.search(r"^\.param\s+(.*)$", body, re.M)
    if not parameters:
        raise ValueError(f"{device} has no .param line")
    elements = {}
    for name in ("rbody", "rend1"):
        found = re.search(rf"^{name}\s+\S+\s+\S+\s+(\w+)\s+r\s*=\s*(\{{.*\}})\s*$", body, re.M | re.I)
        if not found:
            raise ValueError(f"{device} has no element {name}")
        elements[name] = found.groups()
    models = {}
    for name in (elements["rbody"][0], elements["rend1"][0]):
        found = re.search(rf"^\.model\s+{name}\s+r\s+(.*)$", body, re.M | re.I)
        if not found:
            raise ValueError(f"{device} has no model {name}")
        models[name] = assignments(found.group(1))
    return assignments(parameters.group(1)), elements, models


@pytest.fixture(scope="module")
def kit():
    return kit_globals(), *device_model((CONTINUOUS / "models_resistors.spice").read_text())


def segment(kit, w, l, celsius, across, body_to_r1, with_body_tc=True, draw=0.0, mismatch=0.0):
    """One segment's resistance in ohm: body with its voltage and substrate terms, two heads, each with its tc."""
    names, parameters, elements, models = kit
    local = dict(names, **parameters, w=w, l=l, mult=1.0, mc_mm_switch=mismatch)
    voltages = {("t1", "t2"): across, ("sub", "r1"): body_to_r1}
    body_model, body = elements["rbody"]
    head_model, head = elements["rend1"]

    def heating(model, applied=True):
        card = models[model]
        step = celsius - evaluate(card["tnom"], local)
        return 1 + applied * (evaluate(card["tc1"], local) * step + evaluate(card["tc2"], local) * step ** 2)

    body_ohm = evaluate(body, local, draw, voltages) * heating(body_model, with_body_tc)
    return body_ohm + 2 * evaluate(head, local, 0.0) * heating(head_model)


def hand_resistance(kit, w, l, segments, celsius, common=0.9, across=0.01, with_body_tc=True):
    """A resistor of the pair between common + across/2 and common - across/2, the substrate at 0 V.

    Each segment's r1 is its end towards port 2, as the schematic writes it."""
    total = 0.0
    for k in range(segments):
        low_end = common + across / 2 - across * (k + 1) / segments
        total += segment(kit, w, l, celsius, across / segments, -low_end, with_body_tc)
    return total


def hand_sigma_pct(kit, w, l, segments):
    """Sigma of R_A / R_B from the body's own draw per segment, the heads' draws neglected."""
    nominal = segment(kit, w, l, 27, 0.0, 0.0, with_body_tc=False, mismatch=1.0)
    drawn = segment(kit, w, l, 27, 0.0, 0.0, with_body_tc=False, draw=1.0, mismatch=1.0)
    per_segment = (drawn - nominal) / nominal
    per_resistor = per_segment / math.sqrt(segments)
    return 100 * per_segment, 100 * per_resistor, 100 * math.sqrt(2) * per_resistor


def within(measured, expected, tolerance):
    return abs(measured - expected) <= tolerance * abs(expected)


def test_mismatch_coefficient_and_how_it_enters(kit):
    """The body draws 4.64 % / sqrt(w l) of its own value, with w and l of the segment in um."""
    names, parameters, _, _ = kit
    assert float(names["sw_mm_sky130_fd_pr__res_xhigh_po"]) == 0.0464
    term = parameters["rbody"].replace(" ", "")
    assert re.fullmatch(r"\{rbody0\*\(1\+sw_mm_sky130_fd_pr__res_xhigh_po\*mismatch_factor\*MC_MM_SWITCH"
                        r"\*AGAUSS\(0,1\.0,1\)/sqrt\(w\*l\*mult\)\)\}", term)


def test_hand_sigma_is_the_plan_formula(kit):
    """sqrt(2) x 4.64 % / sqrt(W L) with W L = 5.73 x 573 um2 is 0.1145 %; the heads take 0.05 % of it off."""
    per_segment, per_resistor, ratio = hand_sigma_pct(kit, PAIR["w"], PAIR["l"], PAIR["segments"])
    plan = math.sqrt(2) * 4.64 / math.sqrt(PAIR["w"] * PAIR["l"] * PAIR["segments"])
    assert per_segment == pytest.approx(4.64 / math.sqrt(PAIR["w"] * PAIR["l"]), rel=1e-3)
    assert ratio == pytest.approx(plan, rel=1e-3)
    assert 3 * ratio == pytest.approx(0.3434, abs=1e-4)


def test_hand_resistance_at_tt_27(kit):
    """2000 Ohm/sq over (286.5 - 0.0592) / (5.73 - 0.056) squares and two 26.6 Ohm heads, per segment."""
    names, parameters, _, _ = kit
    local = dict(names, **parameters, w=PAIR["w"], l=PAIR["l"], mult=1.0)
    assert evaluate("sw_sky130_fd_pr__res_xhigh_po_rs", local) == 2000.0
    assert evaluate("rbody0", local) == pytest.approx(2000 * 286.4408 / 5.674, rel=1e-9)
    assert evaluate("rhead0", local) == pytest.approx(188.2 / (5.674 + 1.41), rel=1e-9)
    card = hand_resistance(kit, **{k: PAIR[k] for k in ("w", "l", "segments")}, celsius=27)
    flat = hand_resistance(kit, **{k: PAIR[k] for k in ("w", "l", "segments")}, celsius=27, with_body_tc=False)
    assert card == pytest.approx(201.05e3, rel=1e-3)
    assert flat == pytest.approx(201.94e3, rel=1e-3)


def test_body_and_voltage_terms_are_small_at_the_bench_bias(kit):
    """The substrate term lowers the body by 0.048 % at mid-rail against 0 V, and the voltage term moves a
    286.5 um segment by under 1 ppm even at 0.45 V across it."""
    w, l, segments = PAIR["w"], PAIR["l"], PAIR["segments"]
    grounded = hand_resistance(kit, w, l, segments, 27, common=0.005, with_body_tc=False)
    middle = hand_resistance(kit, w, l, segments, 27, with_body_tc=False)
    assert middle / grounded - 1 == pytest.approx(-4.75e-4, abs=0.2e-4)
    small = segment(kit, w, l, 27, 0.005, -0.9, with_body_tc=False)
    large = segment(kit, w, l, 27, 0.45, -0.9, with_body_tc=False)
    low = segment(kit, w, l, 27, 0.005, -0.45, with_body_tc=False)
    assert 0 < small / large - 1 < 1e-6
    assert low / small - 1 == pytest.approx(2.38e-4, abs=0.1e-4)


def grid_netlist(folder):
    block = grid.wrap(db.Layout(), "resistor_pair", PAIR)
    assert block.name == GRID_CELL
    _, spice = block.write(folder)
    return spice


@pytest.mark.parametrize("celsius", [27, -40, 125])
def test_bench_agrees_with_the_hand_value_as_ngspice_applies_it(kit, celsius, tmp_path):
    found = ngspice.run(DECK, grid_netlist(tmp_path), tmp_path / "run", "tt", celsius)
    hand = hand_resistance(kit, PAIR["w"], PAIR["l"], PAIR["segments"], celsius, with_body_tc=False)
    assert len(found["resistance_kohm"]) == 2 and found["ratio_error_pct"] == [0.0]
    assert all(within(value * 1e3, hand, RESISTANCE_TOLERANCE) for value in found["resistance_kohm"]), (found, hand)


@pytest.mark.xfail(strict=True, reason="tool: ngspice applies no tc1 or tc2 to a resistor whose r is an expression "
                                       "(google/skywater-pdk issue 169), so the body is flat over temperature")
def test_bench_follows_the_body_temperature_coefficient_at_125_c(kit, tmp_path):
    found = ngspice.run(DECK, grid_netlist(tmp_path), tmp_path / "run", "tt", 125)
    hand = hand_resistance(kit, PAIR["w"], PAIR["l"], PAIR["segments"], 125)
    assert within(found["resistance_kohm"][0] * 1e3, hand, 0.01), (found, hand)


def test_tolerance_limits():
    assert within(1.0009, 1.0, RESISTANCE_TOLERANCE) and within(0.9991, 1.0, RESISTANCE_TOLERANCE)
    assert not within(1.0011, 1.0, RESISTANCE_TOLERANCE) and not within(0.9989, 1.0, RESISTANCE_TOLERANCE)
    assert within(1.19, 1.0, SIGMA_TOLERANCE) and within(0.81, 1.0, SIGMA_TOLERANCE)
    assert not within(1.21, 1.0, SIGMA_TOLERANCE) and not within(0.79, 1.0, SIGMA_TOLERANCE)


def test_missing_coefficient_fails(kit):
    names, parameters, elements, models = kit
    short = {key: value for key, value in names.items() if key != "sw_mm_sky130_fd_pr__res_xhigh_po"}
    with pytest.raises(ValueError, match="sw_mm_sky130_fd_pr__res_xhigh_po"):
        hand_sigma_pct((short, parameters, elements, models), 5.73, 286.5, 2)


def test_garbled_expression_fails(kit):
    names, parameters, elements, models = kit
    garbled = dict(parameters, rbody0="{sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))")
    with pytest.raises((ValueError, SyntaxError)):
        segment((names, garbled, elements, models), 5.73, 286.5, 27, 0.005, -0.9)
    with pytest.raises(ValueError, match="cannot evaluate"):
        evaluate("{__import__('os')}", names)


def test_missing_device_or_model_fails():
    text = (CONTINUOUS / "models_resistors.spice").read_text()
    with pytest.raises(ValueError, match="no subcircuit"):
        device_model(text.replace(".subckt  sky130_fd_pr__res_xhigh_po ", ".subckt  nokit_res_xhigh_po "))
    with pytest.raises(ValueError, match="no model resbody"):
        device_model(text.replace(".model resbody r", ".model resbodx r"))


# Monte Carlo of many pairs in one deck

def monte_carlo_deck(pair, copies):
    """Copies of the pair at the bench's bias, each with its own sources; A's middle node printed too."""
    lines = ["* Monte Carlo of independent resistor pairs at the bench's bias", ".include pair.spice"]
    control = [".control", "op"]
    for k in range(1, copies + 1):
        lines += [f"VA1_{k} a1_{k} 0 0.905", f"VA2_{k} a2_{k} 0 0.895", f"VB1_{k} b1_{k} 0 0.905",
                  f"VB2_{k} b2_{k} 0 0.895", f"XCOPY{k} a1_{k} a2_{k} b1_{k} b2_{k} 0 {pair.name}"]
        control += [f"let resistance_a_{k} = 0.01 / i(va2_{k})", f"let resistance_b_{k} = 0.01 / i(vb2_{k})",
                    f"let middle_{k} = v(xcopy{k}.a_1)",
                    f"print resistance_a_{k} resistance_b_{k} middle_{k}"]
    return "\n".join(lines + control + [".endc", ".end", ""])


def monte_carlo(folder, copies=COPIES, seed=SEED):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pair = resistor.resistor_pair(db.Layout(), **PAIR)
    (folder / "pair.spice").write_text(pair.netlist)
    (folder / "deck.sp").write_text(monte_carlo_deck(pair, copies))
    found = ngspice.run(folder / "deck.sp", folder / "pair.spice", folder / "run",
                        extra=f".param MC_MM_SWITCH=1\n.option seed={seed}")
    table = {key: np.array([found[f"{key}_{k}"][0] for k in range(1, copies + 1)])
             for key in ("resistance_a", "resistance_b", "middle")}
    table["ratio_error_pct"] = 100 * (table["resistance_a"] / table["resistance_b"] - 1)
    return table


@pytest.fixture(scope="module")
def sampled(tmp_path_factory):
    return monte_carlo(tmp_path_factory.mktemp("monte_carlo"))


def test_ratio_sigma_matches_hand_value(sampled, kit):
    _, _, ratio = hand_sigma_pct(kit, PAIR["w"], PAIR["l"], PAIR["segments"])
    assert within(sampled["ratio_error_pct"].std(ddof=1), ratio, SIGMA_TOLERANCE)


def test_ratio_mean_is_near_zero(sampled, kit):
    """The mean of 300 copies scatters by sigma / sqrt(300)."""
    _, _, ratio = hand_sigma_pct(kit, PAIR["w"], PAIR["l"], PAIR["segments"])
    assert abs(sampled["ratio_error_pct"].mean()) < 3.5 * ratio / math.sqrt(COPIES)


def test_each_resistor_draws_its_own(sampled, kit):
    """One resistor spreads by 4.64 % / sqrt(W L); draws shared between A and B would leave the ratio at zero."""
    _, per_resistor, _ = hand_sigma_pct(kit, PAIR["w"], PAIR["l"], PAIR["segments"])
    spread = 100 * sampled["resistance_a"].std(ddof=1) / sampled["resistance_a"].mean()
    assert within(spread, per_resistor, SIGMA_TOLERANCE)
    assert abs(np.corrcoef(sampled["resistance_a"], sampled["resistance_b"])[0, 1]) < 0.2


def test_each_segment_draws_its_own(sampled, kit):
    """A's middle node divides 10 mV by R1 / (R1 + R2); with independent segments it spreads by
    10 mV x sqrt(2) x sigma_segment / 4, and with one draw per resistor it would not move at all."""
    per_segment, _, _ = hand_sigma_pct(kit, PAIR["w"], PAIR["l"], PAIR["segments"])
    expected = 0.01 * math.sqrt(2) * per_segment / 100 / 4
    assert within(sampled["middle"].std(ddof=1), expected, SIGMA_TOLERANCE)


# the bench on known resistors

STANDIN = f"""* stand-in with ideal resistors
.subckt {GRID_CELL} A1 A2 B1 B2 VSS
RA A1 A2 RESISTANCE_A
RB B1 B2 RESISTANCE_B
.ends
"""


def run_without_kit(cells, folder):
    """The bench on ideal resistors. Neither the deck nor the stand-in holds a device of the kit, so the kit's
    library is left out."""
    return ngspice.figures(ngspice.simulate(ngspice.prepare(DECK, cells, models=False), folder))


@pytest.mark.parametrize("resistance_a, resistance_b", [(200e3, 199.5e3), (199.5e3, 200e3), (130e3, 131e3)])
def test_bench_reads_known_resistors(resistance_a, resistance_b, tmp_path):
    cells = tmp_path / "standin.spice"
    cells.write_text(STANDIN.replace("RESISTANCE_A", str(resistance_a)).replace("RESISTANCE_B", str(resistance_b)))
    found = run_without_kit(cells, tmp_path / "run")
    assert found["resistance_kohm"] == [pytest.approx(resistance_a / 1e3, rel=1e-6),
                                        pytest.approx(resistance_b / 1e3, rel=1e-6)]
    assert found["ratio_error_pct"] == [pytest.approx(100 * (resistance_a / resistance_b - 1), abs=1e-6)]


def test_bench_without_its_cell_fails(tmp_path):
    cells = tmp_path / "empty.spice"
    cells.write_text("* no cells\n")
    with pytest.raises(ngspice.SimulationError):
        run_without_kit(cells, tmp_path / "run")
