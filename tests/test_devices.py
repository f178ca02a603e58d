import math
import re
import shutil
from functools import cache
from pathlib import Path

import numpy as np
import pytest

from cirfloat import devices
from cirfloat.devices import Table, TableError
from cirfloat.kits import KitError
from cirfloat.kits import kit as lookup_kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "devices"
IHP = "ihp-sg13g2"
SKY130 = "sky130A"
ON_GRID = 0.01      # table against its own simulator at a swept point
OFF_GRID = 0.03     # between grid points, linear in VGS and VDS
GMIN = 1e-12        # ngspice default


@cache
def _table(kit_name, corner_name):
    return Table.load(devices.table_path(kit_name, corner_name))


def _corner(kit_name, name):
    return next(corner for corner in devices.corners(kit_name) if corner.name == name)


def _operating_point(folder, kit_name, corner_name, kind, width, length, vgs, vds, vsb=0.0, options=()):
    """Drain current and op-var gm of one device, in a deck of its own."""
    kit = lookup_kit(kit_name)
    corner = _corner(kit_name, corner_name)
    model = kit.nmos if kind == "nmos" else kit.pmos
    sign = 1 if kind == "nmos" else -1
    probe = devices._op(kit, kind, 0)
    name = f"{kind[0]}0"
    lines = [f"* operating point {kit_name} {corner_name} {kind}", *devices.model_lines(kit, corner),
             f".temp {corner.temp}", *options,
             f"VG g 0 {sign * vgs}", f"VD d 0 {sign * vds}", f"VB b 0 {-sign * vsb}", f"VM d d{name} 0",
             f"X{name} d{name} g 0 b {model} w={devices._um(kit, width)} l={devices._um(kit, length)}",
             ".control", f"save i(vm) {probe}[gm]", "op", f"wrdata point.txt i(vm) {probe}[gm]", ".endc", ".end"]
    devices.run_ngspice("\n".join(lines) + "\n", folder, kit, timeout=120)
    current, gm = devices._columns(Path(folder) / "point.txt", 2)[0]
    return abs(current), abs(gm)


def _compare(folder, kit_name, kind, width, length, vgs, vds, tolerance):
    table = _table(kit_name, "tt")
    simulated = _operating_point(folder, kit_name, "tt", kind, width, length, vgs, vds)
    for quantity, value in zip(("id", "gm"), simulated):
        looked_up = table.value(kind, quantity, width, length, vgs, vds)
        error = looked_up / value - 1
        assert abs(error) <= tolerance, (
            f"{kit_name} {kind} W={width} L={length} VGS={vgs} VDS={vds}: {quantity} table {looked_up:.4g}, "
            f"ngspice {value:.4g} ({100 * error:+.1f}%)")


def _kit_text(kit_name, relative):
    path = lookup_kit(kit_name).root() / relative
    if not path.is_file():
        pytest.fail(f"{path} is missing from the kit")
    return path.read_text()


def _number(text, pattern, where):
    match = re.search(pattern, text, re.M | re.I)
    if not match:
        pytest.fail(f"{where}: no line matches {pattern!r}")
    return math.prod(float(factor) for factor in match[1].split("*"))


# TABLE AGAINST NGSPICE

@pytest.mark.slow
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_ihp_table_on_grid(tmp_path, kind):
    _compare(tmp_path, IHP, kind, 5.0, 0.4, 0.5, 0.6, ON_GRID)


@pytest.mark.slow
def test_ihp_table_between_bias_points(tmp_path):
    _compare(tmp_path, IHP, "nmos", 5.0, 0.4, 0.455, 0.5125, OFF_GRID)


@pytest.mark.slow
def test_ihp_table_at_the_widest_width(tmp_path):
    _compare(tmp_path, IHP, "nmos", 20.0, 0.4, 0.455, 0.5125, OFF_GRID)


@pytest.mark.slow
def test_ihp_table_between_widths(tmp_path):
    _compare(tmp_path, IHP, "nmos", 2.0, 0.4, 0.5, 0.6, OFF_GRID)


@pytest.mark.slow
def test_sky130_table_on_grid(tmp_path):
    _compare(tmp_path, SKY130, "nmos", 5.0, 0.5, 0.8, 0.9, ON_GRID)


# CAPACITOR DENSITY

@pytest.mark.parametrize("corner_name", ["tt", "ss_cold", "ff_hot"])
def test_ihp_cap_density_against_the_kit(corner_name):
    corner = _corner(IHP, corner_name)
    folder = "libs.tech/ngspice/models"
    corners_text = _kit_text(IHP, f"{folder}/cornerCAP.lib")
    section = re.search(rf"^\.LIB cap_{corner.cap}\s*$(.*?)^\.ENDL", corners_text, re.S | re.M | re.I)
    if not section:
        pytest.fail(f"cornerCAP.lib has no section cap_{corner.cap}")
    area = _number(section[1], r"^\.param\s+cap_carea\s*=\s*([0-9.eE+*-]+)\s*$", f"cap_{corner.cap}")
    model_text = _kit_text(IHP, f"{folder}/capacitors_mod.lib")
    edge = _number(model_text, r"^\.model\s+cmim_core\b.*\bCJSW=([0-9.eE+-]+)", "capacitors_mod.lib")

    # cap_cmim hands the model its sides divided by sf, so CJ and CJSW are per um2 and per um
    subckt = re.search(r"^\.subckt cap_cmim\b(.*?)^\.ends", model_text, re.S | re.M)
    if not subckt:
        pytest.fail("capacitors_mod.lib has no cap_cmim subcircuit")
    assert _number(subckt[1], r"^\.param\s+sf=([0-9.eE+-]+)", "cap_cmim") == 1e-6
    assert re.search(r"cmim_core l=l/sf w=w/sf scale=1", subckt[1])

    table = _table(IHP, corner_name)
    assert table.cap_area == pytest.approx(area * 1e15, rel=0.02)
    assert table.cap_edge == pytest.approx(edge * 1e15, rel=0.02)


def test_sky130_cap_density_against_the_kit():
    text = _kit_text(SKY130, "libs.tech/combined/continuous/parameters_cap_nom.spice")
    nominal = r"\s*=\s*\{([0-9.eE+-]+?)\+corner_factor\*0(?:\.0)?\}"
    area = _number(text, r"^\.param\s+sw_cap_mim_ca" + nominal, "parameters_cap_nom.spice")
    widening = _number(text, r"^\.param\s+sw_cap_mim_dw" + nominal, "parameters_cap_nom.spice")

    # cap_mim_m3_1 widens both sides by dw, which the fit shows as an edge of about ca*dw/2
    table = _table(SKY130, "tt")
    assert table.cap_area == pytest.approx(area * 1e15, rel=0.03)
    assert table.cap_edge == pytest.approx(area * 1e15 * widening * 1e6 / 2, rel=0.03)


@pytest.mark.parametrize("kit_name", [IHP, SKY130])
@pytest.mark.parametrize("corner_name", ["tt", "ss_cold", "ff_hot"])
def test_third_capacitor_fits(kit_name, corner_name):
    error = float(_table(kit_name, corner_name).arrays["cap_check_error"])
    assert abs(error) < 0.005


# MISMATCH

def test_ihp_a_vt_against_the_kit():
    text = _kit_text(IHP, "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib")
    measured = devices.load_mismatch(IHP)
    for kind in ("nmos", "pmos"):
        # The kit value is a per-device sigma in V times sqrt(W*L in um2); a pair difference has sqrt(2) of it
        device = _number(text, rf"^\.param\s+sg13g2_lv_{kind}_delvto_mm\s*=\s*([0-9.eE+-]+)", "mismatch lib")
        pair = math.sqrt(2) * device * 1e3
        # 100 pairs leave about 7% of sampling error on the measured sigma
        assert measured[kind] == pytest.approx(pair, rel=0.3), f"{kind}: {measured[kind]:.2f} against {pair:.2f} mV um"


# DERIVED FIGURES

def test_ihp_vt_rises_from_ff_hot_to_ss_cold():
    fast, slow = _table(IHP, "ff_hot"), _table(IHP, "ss_cold")
    assert fast.vt("nmos", 0.4) < _table(IHP, "tt").vt("nmos", 0.4) < slow.vt("nmos", 0.4)


@pytest.mark.parametrize("kit_name", [IHP, SKY130])
@pytest.mark.parametrize("corner_name", ["tt", "ss_cold", "ff_hot"])
def test_slope_factor_range(kit_name, corner_name):
    table = _table(kit_name, corner_name)
    rows = np.array(table.lengths) >= 0.25
    for kind in ("nmos", "pmos"):
        slope = table.arrays[f"{kind}_n"][rows]
        assert np.all((slope > 1.0) & (slope < 2.5)), f"{kind}: n from {slope.min():.3f} to {slope.max():.3f}"


@pytest.mark.parametrize("kit_name", [IHP, SKY130])
def test_off_current_grows_with_the_fast_corner(kit_name):
    for kind in ("nmos", "pmos"):
        fast = _table(kit_name, "ff_hot").arrays[f"{kind}_ioff_per_um"]
        slow = _table(kit_name, "ss_cold").arrays[f"{kind}_ioff_per_um"]
        assert np.all(slow > 0)
        assert np.all(fast > slow)


@pytest.mark.slow
def test_sky130_off_current_is_above_gmin(tmp_path):
    table = _table(SKY130, "ss_cold")
    top = float(table.arrays["vds"][-1])
    stored = table.arrays["nmos_ioff_per_um"][table.length_index(1.0), 0]
    # The off-current is kept for the widest swept device
    width = float(table.arrays["widths"][0])
    current, _ = _operating_point(tmp_path, SKY130, "ss_cold", "nmos", width, 1.0, 0.0, top,
                                  options=(".option gmin=1e-15",))
    leakage = current / width
    assert abs(stored / leakage - 1) < 0.2, (
        f"table {stored:.3g} A/um, device {leakage:.3g} A/um, gmin floor {GMIN * top / width:.3g} A/um")


# REFUSALS

def test_missing_table(tmp_path):
    with pytest.raises(TableError, match="make tables"):
        Table.load(tmp_path / "tt.npz")


def test_garbled_table(tmp_path):
    path = tmp_path / "x.npz"
    path.write_bytes(b"\x00\x13not a table\xff" * 20)
    with pytest.raises(TableError, match="x.npz"):
        Table.load(path)


def test_table_without_its_arrays(tmp_path):
    path = tmp_path / "partial.npz"
    np.savez(path, kit=np.array(IHP))
    with pytest.raises(TableError, match="partial.npz"):
        Table.load(path)


def test_length_outside_the_table():
    table = _table(IHP, "tt")
    assert table.length_index(0.4) == 2
    with pytest.raises(TableError, match="0.5"):
        table.length_index(0.5)
    with pytest.raises(TableError):
        table.value("nmos", "id", 5.0, 0.41, 0.5, 0.6)


def test_corners_of_an_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        devices.corners("nokit")


def test_columns_read():
    data = devices._columns(CASES / "good.txt", 2)
    assert data.tolist() == [[1.0e-06, 2.0e-05], [1.1e-06, 2.1e-05]]


@pytest.mark.parametrize("case, count", [("good.txt", 3), ("short_row.txt", 2), ("nan.txt", 2),
                                         ("ragged.txt", 2), ("words.txt", 1), ("absent.txt", 2)])
def test_columns_refused(case, count):
    with pytest.raises(TableError, match=case):
        devices._columns(CASES / case, count)


def test_mismatch_file_refused(tmp_path):
    with pytest.raises(TableError, match="make tables"):
        devices.load_mismatch(IHP, tmp_path)
    folder = tmp_path / IHP
    folder.mkdir()
    (folder / "mismatch.yaml").write_text("mismatch:\n  nmos_a_vt_mv_um: 4.7\n")
    with pytest.raises(TableError, match="pmos_a_vt_mv_um"):
        devices.load_mismatch(IHP, tmp_path)
    (folder / "mismatch.yaml").write_text("mismatch: [4.7\n")
    with pytest.raises(TableError, match="mismatch.yaml"):
        devices.load_mismatch(IHP, tmp_path)


def test_ngspice_missing(tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(TableError, match="not on PATH"):
        devices.run_ngspice("* nothing\n.end\n", tmp_path / "run", lookup_kit(IHP))


def test_ngspice_crash(tmp_path, monkeypatch, fake_ngspice):
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path / "bin", "exit 3")))
    with pytest.raises(TableError, match="exited with 3"):
        devices.run_ngspice("* nothing\n.end\n", tmp_path / "run", lookup_kit(IHP))


def test_ngspice_time_out(tmp_path, monkeypatch, fake_ngspice):
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path / "bin", f"exec {shutil.which('sleep')} 5")))
    with pytest.raises(TableError, match="did not finish"):
        devices.run_ngspice("* nothing\n.end\n", tmp_path / "run", lookup_kit(IHP), timeout=0.5)


@pytest.mark.slow
def test_ngspice_deck_error(tmp_path):
    deck = "* unknown model\nVD d 0 1\nVG g 0 1\nX1 d g 0 0 nomodel w=1u l=1u\n.control\nop\n.endc\n.end\n"
    with pytest.raises(TableError, match="nomodel"):
        devices.run_ngspice(deck, tmp_path, lookup_kit(IHP), timeout=60)
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1\n")


def test_crossing():
    vgs = np.array([0.0, 0.1, 0.2, 0.3])
    assert devices._crossing(vgs, np.array([1e-9, 1e-8, 1e-7, 1e-6]), 1e-7) == pytest.approx(0.2)
    assert devices._crossing(vgs, np.array([1e-9, 1e-8, 1e-7, 1e-6]), math.sqrt(1e-8 * 1e-7)) == pytest.approx(0.15)
    with pytest.raises(TableError, match="never crosses"):
        devices._crossing(vgs, np.array([1e-9, 1e-8, 1e-7, 1e-6]), 2e-6)
    with pytest.raises(TableError, match="never crosses"):
        devices._crossing(vgs, np.array([1e-6, 2e-6, 3e-6, 4e-6]), 1e-7)


def test_cap_fit_returns_hand_coefficients():
    # 1.5 fF/um2 and 0.04 fF/um on 10 x 10 and 20 x 20 um
    assert devices.CAP_SIDES[:2] == ((10.0, 10.0), (20.0, 20.0))
    area, edge = devices._cap_fit([151.6e-15, 603.2e-15])
    assert area == pytest.approx(1.5, rel=1e-9)
    assert edge == pytest.approx(0.04, rel=1e-9)


# WIDTH INTERPOLATION

def _flat_table(wide, narrow):
    """A table whose nmos id is wide and narrow per um at the two swept widths."""
    axis = np.array([0.0, 1.0])
    grid = np.empty((2, 1, 2, 2, 2))
    grid[0], grid[1] = wide, narrow
    return Table({"kit": np.array(IHP), "corner": np.array("tt"), "vdd": np.array(1.2), "temp": np.array(27.0),
                  "widths": np.array([5.0, 0.5]), "lengths": np.array([0.4]), "vsb": axis, "vds": axis,
                  "vgs": axis, "nmos_id": grid, "nmos_vth": grid})


@pytest.mark.parametrize("wide, narrow", [(2.0, 3.0), (3.0, 2.0)])
def test_width_interpolation_on_a_flat_table(wide, narrow):
    table = _flat_table(wide, narrow)
    assert table.value("nmos", "id", 5.0, 0.4, 0.5, 0.5) == pytest.approx(5.0 * wide)
    assert table.value("nmos", "id", 0.5, 0.4, 0.5, 0.5) == pytest.approx(0.5 * narrow)
    assert table.value("nmos", "id", 20.0, 0.4, 0.5, 0.5) == pytest.approx(20.0 * wide)
    assert table.value("nmos", "id", 0.3, 0.4, 0.5, 0.5) == pytest.approx(0.3 * narrow)
    share = math.log(5.0 / 1.0) / math.log(5.0 / 0.5)
    assert table.value("nmos", "vth", 1.0, 0.4, 0.5, 0.5) == pytest.approx(wide + (narrow - wide) * share)
    for width in (4.5, 0.6):
        value = table.value("nmos", "id", width, 0.4, 0.5, 0.5)
        low, high = sorted((width * wide, width * narrow))
        assert low < value < high
        nearer = wide if width > 1 else narrow
        assert abs(value - width * nearer) < abs(value - width * (wide + narrow - nearer))


# ID is larger per um on the wide device, C_gd on the narrow one
@pytest.mark.parametrize("quantity, vgs", [("id", 0.5), ("cgd", 0.8)])
@pytest.mark.parametrize("width, neighbours", [(4.5, (5.0, 2.0)), (0.6, (2.0, 0.5))])
def test_width_interpolation_on_the_ihp_table(quantity, vgs, width, neighbours):
    table = _table(IHP, "tt")
    point = (0.4, vgs, 0.6)
    per_width = [table.value("nmos", quantity, swept, *point) / swept for swept in neighbours]
    value = table.value("nmos", quantity, width, *point)
    if abs(per_width[0] / per_width[1] - 1) <= 0.02:
        assert value == pytest.approx(width * per_width[0], rel=0.02)
        return
    low, high = sorted(width * item for item in per_width)
    assert low < value < high

# DERIVED FIGURES AGAINST A SECOND SIMULATION

@pytest.mark.slow
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_threshold_gives_its_defining_current(tmp_path, kind):
    table = _table(IHP, "tt")
    length = 0.4
    width = float(table.arrays["widths"][0])
    threshold = table.vt(kind, length)
    middle = round(table.vdd / 2 / devices.VDS_STEP) * devices.VDS_STEP
    current, _ = _operating_point(tmp_path, IHP, "tt", kind, width, length, threshold, middle)
    expected = devices.VT_CURRENT * width / length
    assert current == pytest.approx(expected, rel=0.03)


@pytest.mark.slow
def test_slope_factor_from_two_subthreshold_points(tmp_path):
    table = _table(IHP, "tt")
    length = 0.4
    width = float(table.arrays["widths"][0])
    low = table.vt("nmos", length) - 0.2
    currents = [_operating_point(tmp_path / f"p{index}", IHP, "tt", "nmos", width, length, vgs, 0.6)[0]
                for index, vgs in enumerate((low, low + 0.05))]
    slope = 0.05 / (table.thermal * math.log(currents[1] / currents[0]))
    # The table keeps the steepest slope of its window, so the two-point figure lies at or above it
    assert slope == pytest.approx(table.slope("nmos", length), rel=0.08)


# SWITCH TERMINALS

def _switch_terminal(folder, kit_name, width):
    """Capacitance on one terminal of an off NMOS and PMOS pair of the given width, in a deck of its own."""
    kit = lookup_kit(kit_name)
    corner = _corner(kit_name, "tt")
    length = devices._um(kit, devices.LENGTHS[kit_name][0])
    deck = ["* switch terminal", *devices.model_lines(kit, corner), f".temp {corner.temp}",
            f"VJ j 0 {corner.vdd / 2} ac 1", f"VJS js 0 {corner.vdd / 2}", f"VJP jp 0 {corner.vdd}",
            f"XJN j 0 js 0 {kit.nmos} w={devices._um(kit, width)} l={length}",
            f"XJP j jp js jp {kit.pmos} w={devices._um(kit, width)} l={length}",
            ".control", "ac lin 1 1meg 1meg", "let terminal = -imag(i(VJ))/(2*3.14159265e6)", "print terminal",
            ".endc", ".end"]
    log = devices.run_ngspice("\n".join(deck) + "\n", folder, kit, name="terminal")
    return float(re.search(r"^terminal\s*=\s*(\S+)", log, re.M)[1]) * 1e15


@pytest.mark.parametrize("kit_name", [IHP, SKY130])
def test_switch_terminal_against_a_wider_pair(tmp_path, kit_name):
    per_um = _switch_terminal(tmp_path, kit_name, 4.0) / 4.0
    assert _table(kit_name, "tt").switch_node == pytest.approx(per_um, rel=0.1)


def test_switch_terminal_of_a_table_without_it(tmp_path):
    arrays = dict(np.load(devices.table_path(IHP, "tt")))
    arrays.pop("switch_node_ff_um")
    path = tmp_path / "tt.npz"
    np.savez(path, **arrays)
    with pytest.raises(TableError, match="switch terminal"):
        Table.load(path).switch_node
