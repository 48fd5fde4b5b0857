"""Work units for pytest-xdist's loadgroup mode, the longest first."""

import pytest


def pytest_configure(config):
    # registered here too, for runs without pytest-xdist
    config.addinivalue_line("markers", "xdist_group(name): tests that one worker runs together")
    config.addinivalue_line("markers", "long_run: a test of minutes, handed out before the rest")


@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(items):
    # A test that uses a module-scoped fixture joins its module's group, so that one worker computes the
    # fixture once. Every other test is a work unit of its own.
    for item in items:
        definitions = item._fixtureinfo.name2fixturedefs.values()
        if any(definition[-1].scope == "module" for definition in definitions):
            item.add_marker(pytest.mark.xdist_group(item.nodeid.split("::")[0]))

    # A run of minutes that starts last sets the suite's wall time, so those go first.
    items.sort(key=lambda item: item.get_closest_marker("long_run") is None)
