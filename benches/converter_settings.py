"""Settings check of the converter bench: its own settings against a step limit and a reltol ten times finer.

    python3 benches/converter_settings.py FOLDER [--netlist PATH] [--corner NAME]

Both runs of benches/converter.sp take the corner's header as signoff writes it and run in FOLDER/bench and
FOLDER/fine, side by side. Efficiency and ripple must agree within 1 % of the finer run's; the other figures are
printed beside them."""

import argparse
import concurrent.futures
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from poise_sigma import ngspice  # noqa: E402

import converter_post  # noqa: E402

DECK = ROOT / "benches" / "converter.sp"
CONFIGURATION = ROOT / "signoff" / "converter.toml"
NETLIST = ROOT / "build" / "spice" / "converter.spice"
LIMITS = ROOT / "signoff" / "converter.limits.toml"
CORNERS = {corner.name: corner for corner in ngspice.corners(LIMITS)}
# ngspice's own reltol, where neither the configuration nor the deck sets one
DEFAULT_RELTOL = 1e-3
FINER = 10
LOAD_UA = 100
JUDGED = ("efficiency_pct", "ripple_mv")
AGREEMENT = 0.01
SHOWN = ("efficiency_pct", "ripple_mv", "vout_v", "startup_ns", "input_uw", "phase_dead_time_ns",
         "stage_delay_least_ns", "stage_delay_most_ns")
TIMEOUT_S = 3600
RELTOL = re.compile(r"\breltol\s*=\s*(\S+)", re.I)


class RunError(RuntimeError):
    pass


def replace_once(pattern, new, text, what):
    text, count = re.subn(pattern, lambda _: new, text, flags=re.M)
    if count != 1:
        raise RunError(f"{DECK} must hold {what} once, not {count} times")
    return text


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{what} is {text!r}, not a number") from None
    if not value > 0:
        raise RunError(f"{what} is {value:g}")
    return value


def settings(text, configuration=None):
    """(step limit in ns, reltol, the configuration's other ngspice options) of the bench as signoff runs it.

    The reltol is that of the configuration's [spice] options, else the deck's own .option, else ngspice's."""
    found = re.findall(r"(?m)^set step_limit = ([0-9.]+)n$", text)
    if len(found) != 1:
        raise RunError(f"{DECK} must set its step limit in ns once, not {len(found)} times")
    step = number(found[0], "the deck's step limit")
    configuration = configuration or CONFIGURATION
    with open(configuration, "rb") as file:
        options = tomllib.load(file).get("spice", {}).get("options", "")
    if not isinstance(options, str):
        raise RunError(f"{configuration}: [spice] options is {options!r}, not a line of options")
    configured = RELTOL.findall(options)
    own = [value for line in re.findall(r"(?mi)^\.options?\s.*$", text) for value in RELTOL.findall(line)]
    if len(configured) > 1 or len(own) > 1:
        raise RunError(f"reltol is set {len(configured)} times in {configuration} and {len(own)} times in {DECK}")
    if configured:
        reltol = number(configured[0], f"reltol in {configuration}")
    elif own:
        reltol = number(own[0], f"reltol in {DECK}")
    else:
        reltol = DEFAULT_RELTOL
    return step, reltol, RELTOL.sub("", options).split()


def deck(corner, netlist, finer=False, load_ua=None):
    """The bench's deck under the corner's header on the netlist, at its settings as signoff runs them or at a
    step limit and reltol ten times finer, and at its own load or another one."""
    if corner not in CORNERS:
        raise RunError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    text = DECK.read_text()
    step, reltol, options = settings(text)
    text = replace_once(r"^\.include\s.*$", f".include {Path(netlist).resolve()}", text, "the cells' include")
    text = replace_once(r"^\.lib\s.*$", CORNERS[corner].header().rstrip("\n"), text, "the kit's library")
    text = flat_probes(text, netlist)

    # settings: the deck's own reltol line takes the reltol, or one is added when the deck has none
    if finer:
        step, reltol = step / FINER, reltol / FINER
        text = replace_once(r"^set step_limit = .*$", f"set step_limit = {step:g}n", text, "the step limit")
    lines = [f".option {option}" for option in options]
    own = re.compile(r"(?mi)^\.options?\s.*\breltol\s*=.*$")
    if own.search(text):
        text = own.sub(lambda line: RELTOL.sub(f"reltol={reltol:g}", line[0]), text)
    else:
        lines.insert(0, f".option reltol={reltol:g}")
    text = replace_once(r"^\.control$", "\n".join(lines + [".control"]), text, "a .control block")

    if load_ua is not None:
        if not load_ua > 0:
            raise RunError(f"a load of {load_ua} uA is not a current drawn from VOUT")
        text = replace_once(rf"^(ILOAD vout vss PWL\(0 0 10n 0 11n ){LOAD_UA}u\)$",
                            f"ILOAD vout vss PWL(0 0 10n 0 11n {load_ua:g}u)", text, f"the {LOAD_UA} uA load")
    return ngspice.rooted(text)


def flat_probes(text, netlist):
    """The deck with its probes of the stages' inner nets written as signoff writes them for a flat netlist
    (v(xdut.xstage_0.xinput.drive) becomes v(xdut.xstage_0_xinput_drive)), when the netlist holds no stage."""
    if re.search(r"(?mi)^\.subckt\s+converter_stage\b", Path(netlist).read_text()):
        return text
    return re.sub(r"v\(xdut\.(xstage_\d+)\.(x\w+)\.(\w+)\)", r"v(xdut.\1_\2_\3)", text)


def run(corner, netlist, folder, finer=False, load_ua=None):
    """{figure: value} of one run of the deck and its post script."""
    folder = Path(folder)
    ngspice.simulate(deck(corner, netlist, finer, load_ua), folder, timeout=TIMEOUT_S)
    lines = converter_post.measure(folder)
    return {name: values[0] for name, values in ngspice.figures("\n".join(lines)).items()}


def compare(bench, fine):
    """[(figure, bench, fine, difference in % of fine, agrees)] of the judged figures."""
    rows = []
    for name in JUDGED:
        if name not in bench or name not in fine:
            raise RunError(f"a run gives no {name}")
        difference = (bench[name] - fine[name]) / abs(fine[name])
        rows.append((name, bench[name], fine[name], 100 * difference, abs(difference) <= AGREEMENT))
    return rows


def table(bench, fine, rows):
    lines = [f"{'figure':<24}{'bench':>12}{'fine':>12}{'difference %':>14}  verdict"]
    judged = {row[0]: row for row in rows}
    for name in SHOWN:
        if name in judged:
            _, first, second, difference, agrees = judged[name]
            lines.append(f"{name:<24}{first:>12.5g}{second:>12.5g}{difference:>14.3f}  "
                         f"{'agrees' if agrees else 'DIFFERS'}")
        else:
            lines.append(f"{name:<24}{bench.get(name, float('nan')):>12.5g}{fine.get(name, float('nan')):>12.5g}")
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folder", type=Path, help="a folder of its own for the two runs")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="the converter's netlist")
    parser.add_argument("--corner", default="tt_27", choices=sorted(CORNERS))
    options = parser.parse_args(arguments)
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            futures = [pool.submit(run, options.corner, options.netlist, options.folder / setting, setting == "fine")
                       for setting in ("bench", "fine")]
            bench, fine = (future.result() for future in futures)
        rows = compare(bench, fine)
    except (RunError, converter_post.PostError, ngspice.SimulationError, ValueError, OSError) as error:
        print(f"converter_settings: {error}", file=sys.stderr)
        return 1
    step, reltol, _ = settings(DECK.read_text())
    print(f"{options.netlist} at {options.corner}: the bench's settings (step limit {step:g} ns, reltol {reltol:g}) "
          f"against {step / FINER:g} ns and {reltol / FINER:g}")
    print(table(bench, fine, rows))
    differing = [row[0] for row in rows if not row[4]]
    if differing:
        print(f"converter_settings: {', '.join(differing)} differ by more than {100 * AGREEMENT:g} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
