import os

import pytest

from cirfloat.cells import fia_core


@pytest.fixture
def core():
    return fia_core("ihp-sg13g2")


@pytest.fixture(scope="session")
def core_layout():
    if not os.path.isdir(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")):
        pytest.fail("ihp-sg13g2 is not installed under PDK_ROOT; the layout tests can't run")
    from cirfloat.layout.floorplan import draw
    return draw(fia_core("ihp-sg13g2"))
