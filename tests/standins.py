"""Stand-in netlists with their placeholders filled, and the benches' scripts as modules, for the bench tests."""

import importlib.util
from pathlib import Path

from poise_sigma import ngspice

ROOT = Path(__file__).resolve().parent.parent
DC_STANDIN = ROOT / "tests" / "cases" / "dc_standin.spice"
DC_KNOWN = {"GAIN": "1", "OFFSET": "0", "BOW": "0"}


def filled(template, folder, values):
    """The stand-in with every placeholder replaced by its value, written as standin.spice in the folder."""
    text = Path(template).read_text()
    for key, value in values.items():
        text = text.replace(key, value)
    path = Path(folder) / "standin.spice"
    path.write_text(text)
    return path


def script(name):
    """benches/NAME.py as a module."""
    specification = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def bench(kind, folder, **changes):
    """The run's folder of benches/KIND.sp on the ideal loop of tests/cases/dc_standin.spice, which holds no device
    of the kit, so the kit's models are left out."""
    netlist = filled(DC_STANDIN, folder, DC_KNOWN | changes)
    run = Path(folder) / "run"
    ngspice.simulate(ngspice.prepare(ROOT / "benches" / f"{kind}.sp", netlist, models=False), run)
    return run
