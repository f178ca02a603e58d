import json
import os
from pathlib import Path

import klayout.db as db
import pytest

from cirfloat.layout import bench
from cirfloat.layout.canvas import GRID, dbu
from cirfloat.layout.ihp import LAYERS
from cirfloat.layout.router import IHP_DECK, IHP_TABLE, RouteError, Router, RuleError, ihp_rules, rules, table_rules

KIT = "ihp-sg13g2"
DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / IHP_DECK


@pytest.fixture(scope="module")
def kit():
    return rules(KIT)


@pytest.fixture(scope="module")
def values():
    return json.loads(DECK.read_text())["drc_rules"]


# HELPERS

def _box(box):
    return db.Box(*(dbu(v) for v in box))


def _region(routing, layer, net):
    region = db.Region()
    for name, box, owner in routing.shapes:
        if name == layer and owner == net:
            region.insert(_box(box))
    return region.merged()


def _connected(router, routing, net):
    """Whether the net's metal, joined through cuts enclosed on both metals, is one piece under every pin."""
    metals = [metal.name for metal in router.rules.metals]
    pieces = [(layer, polygon) for layer in metals for polygon in _region(routing, layer, net).each()]
    group = list(range(len(pieces)))

    def root(n):
        while group[n] != n:
            n = group[n]
        return n

    for below, cut in enumerate(router.rules.cuts):
        joined = metals[below:below + 2]
        for shape in _region(routing, cut.name, net).each():
            landed = [n for n, (layer, polygon) in enumerate(pieces)
                      if layer in joined and (db.Region(shape) - db.Region(polygon)).is_empty()]
            if {pieces[n][0] for n in landed} != set(joined):
                return False
            for n in landed:
                group[root(n)] = root(landed[0])

    reached = set()
    for pin in router.pins[net]:
        point = db.Point(dbu(pin.x), dbu(pin.y))
        under = [n for n, (layer, polygon) in enumerate(pieces) if layer == pin.layer and polygon.inside(point)]
        if not under:
            return False
        reached.add(root(under[0]))
    return len(reached) == 1


def _too_near(routing, kit):
    """Pairs of different nets on one metal that overlap or come under the metal's space."""
    nets = sorted({net for _, _, net in routing.shapes})
    found = []
    for metal in kit.metals:
        regions = {net: _region(routing, metal.name, net) for net in nets}
        for n, first in enumerate(nets):
            for second in nets[n + 1:]:
                a, b = regions[first], regions[second]
                if not (a & b).is_empty() or not a.separation_check(b, dbu(metal.space)).is_empty():
                    found.append((metal.name, first, second))
    return found


def _gap(a, b):
    """Smallest distance between two regions, um."""
    return min(pair.distance() for pair in a.separation_check(b, dbu(2.0)).each()) * 1e-3


def _boxes(routing, net, flip=False):
    """The net's shapes in nm, mirrored about x = 0 when flip."""
    found = set()
    for layer, (left, bottom, right, top), owner in routing.shapes:
        if owner == net:
            if flip:
                left, right = -right, -left
            found.add((layer, dbu(left), dbu(bottom), dbu(right), dbu(top)))
    return found


# OBSTACLES

def test_route_round_a_wall_keeps_the_space(kit):
    router = Router(kit, (0, 0, 10, 6))
    router.add_pin("A", "metal2", 1, 3)
    router.add_pin("A", "metal2", 9, 3)
    wall = (4, 0, 6, 5)
    for metal in kit.metals:
        router.add_obstacle(metal.name, wall)
    routing = router.route()

    assert set(routing.nets) == {"A"}
    for metal in kit.metals:
        drawn = _region(routing, metal.name, "A")
        assert (drawn & db.Region(_box(wall))).is_empty()
        assert drawn.separation_check(db.Region(_box(wall)), dbu(metal.space)).is_empty(), metal.name
    assert _connected(router, routing, "A")


def test_boxed_in_pin_names_the_net_and_region(kit):
    router = Router(kit, (0, 0, 10, 10))
    router.add_pin("A", "metal2", 2, 5)
    router.add_pin("A", "metal2", 8, 5)
    ring = ((6, 3, 10, 3.5), (6, 6.5, 10, 7), (6, 3, 6.5, 7), (9.5, 3, 10, 7))    # round (8, 5)
    for metal in kit.metals:
        for box in ring:
            router.add_obstacle(metal.name, box)
    with pytest.raises(RouteError, match=r"net A can't be routed.*blocked region \(2\.00, 5\.00\) to \(8\.00, 5\.00\) um"):
        router.route()


# MIRRORED PAIRS

def _pair(kit, obstacles=()):
    """P on the left of x = 0 and N as its mirror image on the right."""
    router = Router(kit, (-6, 0, 6, 8), axis=0.0)
    for net, side in (("P", -1), ("N", 1)):
        router.add_pin(net, "metal2", side * 4.0, 1.0)
        router.add_pin(net, "metal2", side * 1.0, 6.0)
    for layer, box in obstacles:
        router.add_obstacle(layer, box)
    return router, router.route(pairs=(("P", "N"),))


def test_mirrored_pair_is_exactly_symmetric(kit):
    router, routing = _pair(kit)
    assert [pair.status for pair in routing.pairs] == ["mirrored"]
    assert _boxes(routing, "P", flip=True) == _boxes(routing, "N")
    assert _connected(router, routing, "P") and _connected(router, routing, "N")


def test_pair_blocked_on_one_side_is_rerouted_together(kit):
    block = (2.0, 5.0, 2.5, 6.0)    # on the right half's route of the unblocked pair
    router, routing = _pair(kit, [(metal.name, block) for metal in kit.metals])
    assert [pair.status for pair in routing.pairs] == ["rerouted together"]
    assert _boxes(routing, "P", flip=True) == _boxes(routing, "N")
    assert _connected(router, routing, "N")
    assert not any(layer.startswith("metal") and _box(box).overlaps(_box(block)) for layer, box, _ in routing.shapes)


def test_pair_walled_off_on_one_side_is_not_mirrored(kit):
    wall = (0.5, 3.0, 6.5, 4.0)     # splits the right half between the pins of N
    router, routing = _pair(kit, [(metal.name, wall) for metal in kit.metals])
    assert [(pair.status, pair.note) for pair in routing.pairs] == [
        ("not mirrored", "no mirrored tree fits on either side")]
    assert _connected(router, routing, "P") and _connected(router, routing, "N")
    assert not _too_near(routing, kit)


def test_mirrored_copy_keeps_clear_of_a_narrow_obstacle(kit):
    sliver = (2.23, 5.845, 2.27, 5.9)    # 0.2 um over the metal3 segment from (2.0, 5.5) to (2.5, 5.5)
    router, routing = _pair(kit, [("metal3", sliver)])
    space = kit.metal("metal3").space
    assert _region(routing, "metal3", "N").separation_check(db.Region(_box(sliver)), dbu(space)).is_empty()


# SPACING AT THE RULE

def _neighbouring_tracks(rules_in_use):
    """Nets A and B straight up metal2 columns one pitch apart."""
    pitch = rules_in_use.pitch
    router = Router(rules_in_use, (0, 0, 10 * pitch, 14 * pitch))
    for net, column in (("A", 4), ("B", 5)):
        router.add_pin(net, "metal2", column * pitch, 2 * pitch)
        router.add_pin(net, "metal2", column * pitch, 12 * pitch)
    routing = router.route()
    return _region(routing, "metal2", "A"), _region(routing, "metal2", "B")


def test_neighbouring_tracks_sit_at_the_space(kit):
    space = kit.metal("metal2").space
    assert space == 0.21
    a, b = _neighbouring_tracks(kit)
    assert _gap(a, b) == pytest.approx(space, abs=GRID / 2)
    assert a.separation_check(b, dbu(space)).is_empty()
    assert not a.separation_check(b, dbu(space + GRID)).is_empty()


def test_space_a_grid_step_under_the_rule_is_flagged(kit, values):
    cut = table_rules(KIT, dict(values, Mn_b=round(values["Mn_b"] - GRID, 3)), IHP_TABLE, "cut Mn_b")
    assert cut.pitch == pytest.approx(kit.pitch - GRID)
    a, b = _neighbouring_tracks(cut)
    assert _gap(a, b) == pytest.approx(kit.metal("metal2").space - GRID, abs=GRID / 2)
    assert not a.separation_check(b, dbu(kit.metal("metal2").space)).is_empty()


def test_harvested_wide_plate_keeps_the_wide_space(kit):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("plate")
    plate = (db.Region(db.Box(0, 0, 3000, 3120)) + db.Region(db.Box(3000, 2920, 4000, 3120))).merged()
    top.shapes(layout.layer(*LAYERS["metal2"])).insert(plate)
    router = Router(kit, (-1, -1, 6, 6))
    router.add_pin("A", "metal2", -0.5, 3.5)
    router.add_pin("A", "metal2", 5.5, 3.5)
    router.add_obstacle("metal3", (-1, -1, 6, 6))    # keeps the route on metal2
    router.harvest(layout, top, LAYERS)
    routing = router.route()
    wide_part = db.Region(db.Box(0, 0, 3000, 3120))
    wide = kit.metal("metal2").wide_space
    assert _region(routing, "metal2", "A").separation_check(wide_part, dbu(wide)).is_empty()


# NET ORDER

@pytest.mark.parametrize("order, ripups", [(("A", "B"), 1), (("B", "A"), 0)])
def test_two_nets_route_in_either_order(kit, order, ripups):
    router = Router(kit, (0, 0, 10, 4))
    for net, x, y in (("A", 1, 2), ("A", 9, 2), ("B", 5, 0.5), ("B", 5, 3.5)):
        router.add_pin(net, "metal2", x, y)
    for layer in ("metal1", "metal3", "metal4"):
        router.add_obstacle(layer, (-1, -1, 11, 5))
    for wall in ((4, 0, 4.2, 1.5), (5.8, 0, 6, 1.5)):    # a pocket round the lower pin of B
        router.add_obstacle("metal2", wall)
    routing = router.route(order=order)

    assert set(routing.nets) == {"A", "B"}
    assert routing.ripups == ripups
    assert not _too_near(routing, kit)
    assert _connected(router, routing, "A") and _connected(router, routing, "B")


def test_pair_in_the_way_is_taken_up_and_mirrored_again(kit):
    router = Router(kit, (0, 0, 20, 4), axis=10)
    for net, x, y in (("P", 1, 2), ("P", 9, 2), ("N", 19, 2), ("N", 11, 2), ("B", 5, 0.5), ("B", 5, 3.5)):
        router.add_pin(net, "metal2", x, y)
    for layer in ("metal1", "metal3", "metal4"):
        router.add_obstacle(layer, (-1, -1, 21, 5))
    for wall in ((4, 0, 4.2, 1.5), (5.8, 0, 6, 1.5)):
        router.add_obstacle("metal2", wall)
    routing = router.route(order=("P", "N", "B"), pairs=[("P", "N")])

    assert routing.ripups == 1
    assert [pair.status for pair in routing.pairs] == ["mirrored"]
    assert not _too_near(routing, kit)
    assert all(_connected(router, routing, net) for net in ("P", "N", "B"))


# RULE TABLE

def _write(folder, text):
    path = folder / "rules.json"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, message", [
    (None, "can't read the rule table"),
    ("drc_rules: {Mn_b: 0.21}", "no drc_rules table"),
    ('{"rules": {"Mn_b": 0.21}}', "no drc_rules table"),
    ('{"drc_rules": [0.21]}', "drc_rules is not a table"),
])
def test_unreadable_rule_table(tmp_path, text, message):
    path = tmp_path / "missing.json" if text is None else _write(tmp_path, text)
    with pytest.raises(RuleError, match=message):
        ihp_rules(path)


@pytest.mark.parametrize("value", [None, 0, -0.21, "0.21", True])
def test_bad_rule_value(tmp_path, values, value):
    garbled = dict(values)
    if value is None:
        del garbled["Mn_b"]
    else:
        garbled["Mn_b"] = value
    with pytest.raises(RuleError, match="Mn_b"):
        ihp_rules(_write(tmp_path, json.dumps({"drc_rules": garbled})))


def test_kit_without_a_rule_table(tmp_path, monkeypatch):
    with pytest.raises(RuleError, match="nokit"):
        rules("nokit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuleError, match="not installed"):
        rules(KIT)


@pytest.mark.parametrize("key, value, pad, pitch", [
    (None, None, 0.29, 0.5),
    ("Mn_b", 0.215, 0.29, 0.505),
    ("M1_b", 0.21, 0.29, 0.5),
    ("M1_b", 0.215, 0.29, 0.505),
    ("Vn_b", 0.31, 0.29, 0.5),
    ("Vn_b", 0.315, 0.29, 0.505),
    ("Mn_a", 0.29, 0.29, 0.5),
    ("Mn_a", 0.295, 0.295, 0.505),
    ("V1_c1", 0.0525, 0.295, 0.505),
    ("Vn_c1", 0.051, 0.295, 0.505),    # 0.292 um snapped up to the grid
])
def test_pitch_and_pad(values, key, value, pad, pitch):
    changed = dict(values) if key is None else dict(values, **{key: value})
    table = table_rules(KIT, changed, IHP_TABLE, "test")
    assert table.pad == pytest.approx(pad)
    assert table.pitch == pytest.approx(pitch)


# PINS AND KEEPOUTS

def test_pin_outside_the_area(kit):
    router = Router(kit, (0, 0, 5, 5))
    with pytest.raises(RouteError, match="outside the routing area"):
        router.add_pin("A", "metal2", 8, 2)


def test_pin_on_a_layer_not_routed(kit):
    router = Router(kit, (0, 0, 5, 5))
    with pytest.raises(RouteError, match="metal5, which the router does not route"):
        router.add_pin("A", "metal5", 2, 2)


@pytest.mark.parametrize("allowed, crosses", [((), False), (("A",), True)])
def test_keepout(kit, allowed, crosses):
    router = Router(kit, (0, 0, 10, 8))
    router.add_pin("A", "metal2", 1, 4)
    router.add_pin("A", "metal2", 9, 4)
    keepout = _box((4, 2, 6, 6))
    router.add_keepout((4, 2, 6, 6), allowed=allowed)
    routing = router.route()
    assert any(_box(box).overlaps(keepout) for _, box, _ in routing.shapes) == crosses
    assert _connected(router, routing, "A")


# BENCHMARK

def test_benchmark_smallest_area():
    row = bench.synthetic(bench.SIDES[0])
    assert [key for _, key in bench.COLUMNS] == list(row)
    assert row["nets"] == round(bench.NETS_PER_UM * bench.SIDES[0])
    assert row["nodes"] > 0 and row["expanded"] > 0 and row["peak_mib"] > 0
    assert 0 < row["router"] <= row["seconds"]
    assert bench.table([row]).count("\n") == 3


def test_pins_whose_bars_come_under_the_space(kit):
    router = Router(kit, (0, 0, 10, 10))
    router.add_pin("A", "metal2", 2.3, 5.0, snap=(-1, 0))
    router.add_pin("A", "metal2", 8.0, 5.0)
    router.add_pin("B", "metal2", 2.55, 5.0, snap=(1, 0))
    router.add_pin("B", "metal2", 8.0, 8.0)
    with pytest.raises(RouteError, match="A and B"):
        router.route()


# C_SNC plate nets forced through one channel must come out over their 0.1 fF limit
def test_snc_plates_sharing_a_channel_are_over_their_limit(kit):
    from cirfloat.layout.coupling import couplings

    router = Router(kit, (0, 0, 30, 6))
    for layer in ("metal1", "metal2", "metal3", "metal4"):
        router.add_obstacle(layer, (4, 0, 26, 2.0))
        router.add_obstacle(layer, (4, 3.5, 26, 6))
    router.add_pin("SNCP", "metal2", 1.0, 2.5)
    router.add_pin("SNCP", "metal2", 29.0, 2.5)
    router.add_pin("XP", "metal2", 1.0, 3.0)
    router.add_pin("XP", "metal2", 29.0, 3.0)
    routing = router.route()
    coupling = couplings(routing.shapes, [("SNCP", "XP")])[("SNCP", "XP")]
    assert coupling > 0.1
