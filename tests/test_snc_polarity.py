import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cirfloat.agreement import compare
from cirfloat.devices import corners, model_lines, run_ngspice
from cirfloat.kits import kit as lookup_kit

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "snc_polarity.patch"
BENCH = ROOT / "benches" / "ihp" / "snc.sp"
CASES = ROOT / "tests" / "cases" / "sizes"


def _sheet(folder):
    core = (CASES / "ihp_core.yaml").read_text()
    integrator = (CASES / "ihp_integrator.yaml").read_text()
    indent = lambda text: "".join(f"    {line}\n" for line in text.splitlines() if not line.startswith("#"))
    path = folder / "sheet.yaml"
    path.write_text("sizes:\n  core:\n" + indent(core) + "  integrator:\n" + indent(integrator))
    return path


def _product(source, folder):
    """snc.product at tt from the integrator that the package in source generates."""
    sheet = _sheet(folder)
    netlist = folder / "fia_integrator.spice"
    subprocess.run([sys.executable, "-m", "cirfloat", "netlist", "fia_integrator", str(netlist), "--sizes", str(sheet)],
                   cwd=source, check=True, capture_output=True, text=True,
                   env=dict(os.environ, PYTHONPATH=str(source)))
    transfer = re.search(r"^XMSNCXPN \S+ \S+ (\S+)", netlist.read_text(), re.M)
    assert transfer, "the netlist has no SNC transfer switch of the P half"
    kit = lookup_kit("ihp-sg13g2")
    corner = next(one for one in corners(kit.name) if one.name == "tt")
    bench = BENCH.read_text().replace(".param vdd={vdd}", f".param vdd={corner.vdd}", 1)
    deck = "\n".join([bench.splitlines()[0], *model_lines(kit, corner), f".temp {corner.temp}",
                      f".include {netlist}", *bench.splitlines()[1:]])
    log = run_ngspice(deck, folder / "run", kit=kit, timeout=300, name="snc")
    found = re.findall(r"^product\s*=\s*(\S+)", log, re.M)
    assert found, "the snc bench printed no product"
    return transfer[1], float(found[-1])


@pytest.fixture(scope="module")
def products(tmp_path_factory):
    clean = tmp_path_factory.mktemp("clean")
    swapped = tmp_path_factory.mktemp("swapped")
    shutil.copytree(ROOT / "cirfloat", swapped / "source" / "cirfloat")
    done = subprocess.run(["patch", "-p1", "--batch", "-i", str(PATCH)], cwd=swapped / "source",
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return _product(ROOT, clean), _product(swapped / "source", swapped)


def test_patch_says_it_is_a_deliberate_bug():
    assert "deliberate test bug" in PATCH.read_text().splitlines()[0].lower()


def test_swapped_polarity_flips_the_product(products):
    (clean_net, clean), (swapped_net, swapped) = products
    assert (clean_net, swapped_net) == ("XP", "XN")
    assert clean > 0
    assert swapped < 0


def test_swapped_polarity_fails_the_agreement(products):
    (_, clean), (_, swapped) = products
    predicted = 0.85
    assert compare(predicted, clean, "", factor=1.5)[0]
    ok, text = compare(predicted, swapped, "", factor=1.5)
    assert not ok
    assert "opposite sign" in text
