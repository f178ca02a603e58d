import os
import stat
from pathlib import Path

import pytest

from cirfloat.cells import fia_core
from cirfloat.sizes import load

CORE_SIZES = Path(__file__).parent / "cases" / "sizes" / "ihp_core.yaml"


def _need_ihp():
    if not os.path.isdir(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")):
        pytest.fail("ihp-sg13g2 is not installed under PDK_ROOT; the layout tests can't run")


@pytest.fixture(scope="session")
def core_sizes():
    return load(CORE_SIZES)


@pytest.fixture
def core(core_sizes):
    return fia_core("ihp-sg13g2", core_sizes)


@pytest.fixture(scope="session")
def core_layout(core_sizes):
    _need_ihp()
    from cirfloat.layout.stacked import draw
    return draw(fia_core("ihp-sg13g2", core_sizes))


# The row-and-channel core, which the layout check still reads
@pytest.fixture(scope="session")
def floorplan_core_layout(core_sizes):
    _need_ihp()
    from cirfloat.layout.floorplan import draw
    return draw(fia_core("ihp-sg13g2", core_sizes))


@pytest.fixture
def fake_ngspice():
    """Writes a shell script named ngspice into a folder, for runs that must fail."""
    def make(folder, body):
        folder.mkdir()
        script = folder / "ngspice"
        script.write_text("#!/bin/sh\n" + body + "\n")
        script.chmod(script.stat().st_mode | stat.S_IXUSR)
        return folder
    return make
