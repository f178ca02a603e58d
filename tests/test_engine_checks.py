import math

import pytest

from cirfloat.sizing.checks import judge


def test_lower_limit_just_past_and_at():
    assert judge(41.0, 41.0, "min")
    assert not judge(math.nextafter(41.0, 0.0), 41.0, "min")


def test_upper_limit_just_past_and_at():
    assert judge(15.0, 15.0, "max")
    assert not judge(math.nextafter(15.0, 100.0), 15.0, "max")


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_value_that_is_not_finite_fails(value):
    assert not judge(value, 0.0, "min")
    assert not judge(value, 0.0, "max")


def test_unknown_sense_is_refused():
    with pytest.raises(ValueError, match="sense"):
        judge(1.0, 0.0, "least")


def _fake_result(corners):
    from types import SimpleNamespace

    import numpy as np

    traces = {}
    for index, corner in enumerate(corners):
        for phase in ("PH_SNC", "PH_A1", "PH_A2"):
            time = np.linspace(0, 80e-9, 5)
            traces[corner, phase] = SimpleNamespace(time=time, reservoir=1.2 - 0.1 * index - time * 1e6,
                                                    output=-np.linspace(0, 10 + index, 5))
    return SimpleNamespace(corners={corner: {} for corner in corners}, traces=traces)


def test_plot_has_a_path_per_corner_and_panel(tmp_path):
    import xml.etree.ElementTree as tree

    from cirfloat.sizing.plot import write_svg

    path = write_svg(_fake_result(["tt", "ss_cold", "ff_hot"]), tmp_path / "predicted.svg")
    root = tree.parse(path).getroot()
    paths = root.findall("{http://www.w3.org/2000/svg}path")
    assert len(paths) == 3 * 6
    assert not list(tmp_path.glob("*.part"))


def test_plot_without_traces_fails(tmp_path):
    from types import SimpleNamespace

    from cirfloat.sizing.plot import write_svg

    with pytest.raises(KeyError):
        write_svg(SimpleNamespace(corners={"tt": {}}, traces={}), tmp_path / "predicted.svg")
    assert not list(tmp_path.iterdir())
