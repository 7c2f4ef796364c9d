import pytest

from artsize.operating import forget_fingers

# Module fixtures that run ngspice, xschem or a whole sizing. The tests that take one share a
# pytest worker, so that it runs once.
SHARED = ("nominal_run", "simulated", "found", "netlist", "operating_points", "built", "measured", "point", "result",
          "sweeps", "printed_point")


@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(items):
    for item in items:
        shared = [name for name in SHARED if name in item.fixturenames]
        if shared and not item.get_closest_marker("xdist_group"):
            item.add_marker(pytest.mark.xdist_group(f"{item.module.__name__}.{shared[0]}"))
    # The workers take tests in this order, so the long tests and the groups go first and no
    # worker starts one of them while the others run out of work.
    items.sort(key=lambda item: not (item.get_closest_marker("long") or item.get_closest_marker("xdist_group")))


@pytest.fixture(autouse=True, scope="module")
def release_tables():
    """A worker runs many modules, so each gives back the tables it read when it ends."""
    yield
    forget_fingers()
