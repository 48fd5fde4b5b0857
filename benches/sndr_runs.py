"""Runs of the sndr bench outside signoff: the long form at nine corners, the other extraction, finer settings.

    python3 benches/sndr_runs.py FOLDER [--form short|long] [--corners NAME ...] [--netlist PATH]
                                 [--model-netlist PATH] [--finer] [--keep-warmup] [--jobs N] [--reuse] [--out DIR]

Each corner's deck is benches/sndr.sp under the corner's header on the netlist, in FOLDER/CORNER, and its
post script's figures are printed as a table. The long form is the sizing study's: 8 warm-up words and 256
words with the tone at bin 7. --finer runs the deck at a step limit and a reltol ten times finer than its own.
"""

import argparse
import concurrent.futures
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from poise_sigma import ngspice  # noqa: E402
from poise_sigma.sizing import sinc3  # noqa: E402

import loop_comparison  # noqa: E402
import settings_check  # noqa: E402
import sndr_post  # noqa: E402

DECK = ROOT / "benches" / "sndr.sp"
NETLIST = ROOT / "build" / "extracted" / "modulator.spice"
# the bench's own settings, which --finer divides by ten
STEP_LIMIT_NS = 50
RELTOL = 1e-3
# CLK's first rising edge, in the decimator's reset, and the time kept after the last bit's edge
FIRST_EDGE_NS = 35
TAIL_NS = 10
PERIOD_NS = 50
TIMEOUT_S = 12 * 3600


class RunError(RuntimeError):
    pass


def stop_us(shape):
    """End of the transient: TAIL_NS after the rising edge of the record's last bit."""
    return (FIRST_EDGE_NS + shape.count * sinc3.RATIO * PERIOD_NS + TAIL_NS) / 1000


def replace_once(pattern, new, text, what):
    text, count = re.subn(pattern, new, text, flags=re.M)
    if count != 1:
        raise RunError(f"{DECK} must hold {what} once, not {count} times")
    return text


def deck(corner, netlist, form_name="short", finer=False, folder=None):
    """The sndr deck at a corner on a netlist, in the form, at the bench's settings or ten times finer."""
    shape = sndr_post.form(form_name)
    text = DECK.read_text()
    text = replace_once(r"^\.param tone_hz=.*$", f".param tone_hz={shape.tone_hz:.12g}", text, "the tone")
    stop = stop_us(shape)
    if form_name == "short":
        # The deck's own stop time must be the short form's, so that this run is signoff's.
        found = re.search(r"(?m)^set stop = ([0-9.]+)u$", text)
        if not found or abs(float(found.group(1)) - stop) > 1e-6:
            raise RunError(f"{DECK} stops at {found.group(1) if found else 'no time'} us, not the short form's "
                           f"{stop:.3f} us")
    text = replace_once(r"^set stop = .*$", f"set stop = {stop:.3f}u", text, "the stop time")
    if finer:
        text = replace_once(rf"^set step_limit = {STEP_LIMIT_NS}n$", f"set step_limit = {STEP_LIMIT_NS / 10:g}n",
                            text, "the step limit")
        text = replace_once(r"^\.control$", f".option reltol={RELTOL / 10:g}\n.control", text, "a .control block")
    source = Path(folder) / "sndr_source.sp"
    source.parent.mkdir(parents=True, exist_ok=True)
    source.write_text(text)
    try:
        return settings_check.deck(source, netlist, corner, "bench")
    except settings_check.CheckError as error:
        raise RunError(str(error)) from None


def run(corner, netlist, folder, form_name="short", finer=False, reuse=False, model_netlist=NETLIST):
    """One corner's run and its post script's figures: {name: value}. The numpy loop takes its R and C from
    model_netlist, whose wiring is capacitance only."""
    folder = Path(folder)
    text = deck(corner, netlist, form_name, finer, folder)
    log = None
    if reuse:
        try:
            log = settings_check.finished(text, folder)
        except settings_check.CheckError as error:
            raise RunError(str(error)) from None
    if log is None:
        log = ngspice.simulate(text, folder, timeout=TIMEOUT_S)
    lines, words, runs = sndr_post.analysis(folder, form_name, corner, model_netlist)
    found = {name: values[0] for name, values in ngspice.figures("\n".join(lines)).items()}
    found["elapsed_s"], found["analysis_s"] = ngspice.usage(log)
    found["words"], found["runs"] = words, runs
    return found


def kept_warmup(folder, form_name="short"):
    """SNDR and THD of the record's first words, warm-up words kept: the case that shows why they are dropped."""
    shape = sndr_post.form(form_name)
    _, words, _ = sndr_post.checked_words(folder, shape.count)
    return sndr_post.spectrum.analyse(words[:shape.words], shape.tone_bin, shape.band_bins)


COLUMNS = ("sndr_db", "thd_dbc", "tone_dbfs", "settle_words", "word_mismatches", "model_sndr_least_db",
           "model_sndr_median_db", "model_sndr_most_db", "model_thd_median_dbc", "model_gap_db", "noise_gap_db",
           "elapsed_s")


def table(results):
    rows = [["corner", *COLUMNS]]
    for corner, found in results.items():
        rows.append([corner, *(f"{found[name]:.4g}" if name in found else "-" for name in COLUMNS)])
    return loop_comparison.plain(rows)


# outputs for the notes

def written_by(arguments):
    return (f"Written by python3 benches/sndr_runs.py {' '.join(arguments)} at commit "
            f"{sndr_post.study.commit()}.")


def rst_table(results, arguments):
    """The corners' SNDR and THD beside the numpy loop's, as a list-table."""
    header = ["Corner", "SNDR (dB)", "numpy SNDR, least to most (median)", "THD (dBc)", "numpy THD, median (dBc)",
              "model_gap_db", "noise_gap_db", "settle_words", "tone (dBFS)", "ngspice elapsed (s)"]
    rows = [header]
    for corner, found in results.items():
        rows.append([corner, f"{found['sndr_db']:.1f}",
                     f"{found['model_sndr_least_db']:.1f} to {found['model_sndr_most_db']:.1f} "
                     f"({found['model_sndr_median_db']:.1f})",
                     f"{found['thd_dbc']:.1f}", f"{found['model_thd_median_dbc']:.1f}",
                     f"{found['model_gap_db']:.2f}", f"{found['noise_gap_db']:+.2f}", f"{found['settle_words']:g}",
                     f"{found['tone_dbfs']:.2f}", f"{found['elapsed_s']:.0f}"])
    return f".. {written_by(arguments)}\n\n" + loop_comparison.list_table(rows, "The sndr bench and the numpy loop") + "\n"


def spectrum_plot(path, corner, found, shape, arguments):
    """dBFS of each bin of the words after the warm-up, the extracted loop's beside the numpy run of median SNDR."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    def decibels(words):
        record = np.asarray(words[shape.warmup_words:], dtype=float) / sinc3.FULL_SCALE
        magnitude = np.abs(np.fft.rfft(record - record.mean())) / (len(record) / 2) / 0.5
        return 20 * np.log10(np.maximum(magnitude[1:], 1e-9))

    runs = sorted(found["runs"], key=lambda run: run["sndr_db"])
    middle = runs[len(runs) // 2]
    kilohertz = np.arange(1, shape.words // 2 + 1) * sndr_post.WORD_RATE_HZ / shape.words / 1e3
    figure, axis = plt.subplots(figsize=(6.4, 4))
    axis.plot(kilohertz, decibels(middle["words"]), "s-", ms=2, lw=0.5, color="grey",
              label=f"numpy loop, median run ({middle['sndr_db']:.1f} dB)")
    axis.plot(kilohertz, decibels(found["words"]), "o-", ms=2, lw=0.6,
              label=f"extracted modulator ({found['sndr_db']:.1f} dB)")
    axis.axvline(sndr_post.BAND_HZ / 1e3, color="black", lw=0.8)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel(f"dBFS ({shape.words} sinc3 words)")
    axis.set_title(f"sndr bench, long form, {corner}", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": written_by(arguments)})
    plt.close(figure)


def write_outputs(folder, results, form_name, arguments):
    """The table and the spectra at tt_27 and at the corner of least SNDR."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"sndr_{form_name}.rst").write_text(rst_table(results, arguments))
    worst = min(results, key=lambda name: results[name]["sndr_db"])
    shown = list(dict.fromkeys(name for name in ("tt_27", worst) if name in results))
    shape = sndr_post.form(form_name)
    for name in shown:
        spectrum_plot(folder / f"sndr_{form_name}_{name}.png", name, results[name], shape, arguments)
    return shown


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folder", type=Path, help="a folder of its own; each corner runs in FOLDER/CORNER")
    parser.add_argument("--form", choices=sndr_post.FORMS, default="long")
    parser.add_argument("--corners", nargs="+", default=sorted(settings_check.CORNERS))
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--model-netlist", type=Path, default=NETLIST,
                        help="where the numpy loop's R and C are measured; capacitance-only wiring")
    parser.add_argument("--finer", action="store_true", help="step limit and reltol ten times finer")
    parser.add_argument("--keep-warmup", action="store_true", help="also the FFT of the first words, kept")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time")
    parser.add_argument("--reuse", action="store_true", help="read finished runs of the same decks again")
    parser.add_argument("--out", type=Path, help="write the table and the spectra at tt_27 and the worst corner here")
    options = parser.parse_args(arguments)
    unknown = [name for name in options.corners if name not in settings_check.CORNERS]
    if unknown:
        print(f"sndr_runs: no corner {', '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
            futures = {name: pool.submit(run, name, options.netlist, options.folder / name, options.form,
                                         options.finer, options.reuse, options.model_netlist)
                       for name in options.corners}
            results = {name: future.result() for name, future in futures.items()}
        if options.keep_warmup:
            for name in options.corners:
                kept = kept_warmup(options.folder / name, options.form)
                results[name]["kept_sndr_db"] = kept["sndr_db"]
                print(f"{name}: warm-up words kept, sndr_db = {kept['sndr_db']:.4f} thd_dbc = {kept['thd_dbc']:.4f}")
    except (RunError, sndr_post.PostError, ngspice.SimulationError, ValueError) as error:
        print(f"sndr_runs: {error}", file=sys.stderr)
        return 1
    print(table(results))
    if options.out:
        shown = write_outputs(options.out, results, options.form, arguments)
        print(f"wrote {options.out}/sndr_{options.form}.rst and the spectra at {', '.join(shown)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
