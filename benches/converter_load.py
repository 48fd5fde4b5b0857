"""Efficiency and VOUT of the converter against its load current, outside signoff.

    python3 benches/converter_load.py OUT [--netlist PATH] [--corner NAME] [--loads UA ...] [--finer] [--jobs N]

Each load runs benches/converter.sp under the corner's header in OUT/runs/LOAD_ua, with the load source set to that
current; its post script reads the load from the record. --finer runs the deck at a step limit and a reltol ten
times finer than signoff's. OUT gets converter_load.txt, a table of the figures, and converter_load.png, efficiency
and VOUT against the load."""

import argparse
import concurrent.futures
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from poise_sigma import ngspice  # noqa: E402
from poise_sigma.sizing import study  # noqa: E402

import converter_post  # noqa: E402
import converter_settings  # noqa: E402

LOADS_UA = (25, 50, 75, 100, 150, 200)
COLUMNS = ("load_ua", "vout_v", "efficiency_pct", "ripple_mv", "startup_ns", "input_uw", "output_uw")
# a load's record must hold the load it was run at, to this fraction
LOAD_AGREEMENT = 1e-3


def sweep(netlist, corner, folder, loads, jobs, finer=False):
    """{load in uA: figures} of one run at each load."""
    def one(load):
        found = converter_settings.run(corner, netlist, Path(folder) / f"{load:g}_ua", finer, load)
        if abs(found["load_ua"] - load) > LOAD_AGREEMENT * load:
            raise converter_settings.RunError(f"the run at {load:g} uA records a load of {found['load_ua']:g} uA")
        return found

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {load: pool.submit(one, load) for load in loads}
        return {load: future.result() for load, future in futures.items()}


def written_by(arguments):
    return f"Written by python3 benches/converter_load.py {' '.join(arguments)} at commit {study.commit()}."


def table(results, netlist, corner, finer, arguments):
    settings = "a step limit and reltol ten times finer than signoff's" if finer else "signoff's settings"
    lines = [f"# {written_by(arguments)}", f"# {netlist} at {corner}, {settings}",
             "".join(f"{name:>16}" for name in COLUMNS)]
    for load in sorted(results):
        lines.append("".join(f"{results[load][name]:>16.5g}" for name in COLUMNS))
    return "\n".join(lines) + "\n"


def plot(path, results, corner, arguments):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    loads = sorted(results)
    figure, efficiency = plt.subplots(figsize=(6.4, 4))
    efficiency.plot(loads, [results[load]["efficiency_pct"] for load in loads], "o-", color="tab:blue")
    efficiency.set_xlabel("load current (uA)")
    efficiency.set_ylabel("efficiency (%)", color="tab:blue")
    efficiency.axhline(70, color="tab:blue", lw=0.6, ls="--")
    vout = efficiency.twinx()
    vout.plot(loads, [results[load]["vout_v"] for load in loads], "s-", color="tab:red")
    vout.set_ylabel("mean VOUT (V)", color="tab:red")
    vout.axhline(0.8, color="tab:red", lw=0.6, ls="--")
    efficiency.set_title(f"converter bench at {corner}, efficiency and VOUT against load", fontsize=10)
    efficiency.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": written_by(arguments)})
    plt.close(figure)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("out", type=Path, help="where the table, the plot and the runs go")
    parser.add_argument("--netlist", type=Path, default=converter_settings.NETLIST, help="the converter's netlist")
    parser.add_argument("--corner", default="tt_27", choices=sorted(converter_settings.CORNERS))
    parser.add_argument("--loads", type=float, nargs="+", default=LOADS_UA, help="load currents in uA")
    parser.add_argument("--finer", action="store_true", help="step limit and reltol ten times finer")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    options = parser.parse_args(arguments)
    if options.jobs < 1 or len(set(options.loads)) != len(options.loads):
        print("converter_load: --jobs must be at least 1 and the loads must differ", file=sys.stderr)
        return 2
    try:
        results = sweep(options.netlist, options.corner, options.out / "runs", options.loads, options.jobs,
                        options.finer)
        text = table(results, options.netlist, options.corner, options.finer, arguments)
        (options.out / "converter_load.txt").write_text(text)
        plot(options.out / "converter_load.png", results, options.corner, arguments)
    except (converter_settings.RunError, converter_post.PostError, ngspice.SimulationError, ValueError,
            OSError) as error:
        print(f"converter_load: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    print(f"wrote {options.out}/converter_load.txt and {options.out}/converter_load.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
