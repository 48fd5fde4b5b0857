"""Stand-in netlists with their placeholders filled, and the benches' scripts as modules, for the bench tests."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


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
