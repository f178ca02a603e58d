"""Net-to-net coupling of drawn shapes from Magic's extraction coefficients of the kit."""

import os
from pathlib import Path

import klayout.db as db

from .canvas import dbu

# Conductors from the bottom up; the MIM top plate only shields
STACK = ("metal1", "metal2", "metal3", "metal4", "metal5", "mim", "topmetal1", "topmetal2")
MAGIC_NAMES = {"allm1": "metal1", "allm2": "metal2", "allm3": "metal3", "allm4": "metal4", "allm5": "metal5",
               "allm6": "topmetal1", "allm7": "topmetal2"}
SIDEWALL_REACH = 2.0    # um; farther edges are left out
FRINGE_HALO = 1.0       # um beyond an edge over which its fringe field is spread


class CouplingError(RuntimeError):
    pass


def tech_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CouplingError("PDK_ROOT is not set; the coupling report needs Magic's extraction file of ihp-sg13g2")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"


def coefficients(path=None):
    """Nominal overlap (aF/um2) and sidewall (aF/um, offset um) coefficients of the metals.

    The nominal set is the first in the file; the corner sets follow a 'variants' line.
    """
    path = Path(path or tech_file())
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CouplingError(f"can't read {path}: {error}") from None
    overlap, sidewall, fringe = {}, {}, {}
    started = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "defaultsidewall":
            started = True
        if started and words[0] == "variants":
            break
        if words[0] == "defaultoverlap" and len(words) == 6:
            upper, lower = MAGIC_NAMES.get(words[1]), MAGIC_NAMES.get(words[3])
            if upper and lower:
                overlap[(upper, lower)] = _number(words[5], path, number)
        elif words[0] == "defaultsideoverlap" and len(words) == 6:
            edge = MAGIC_NAMES.get(words[1].split(",")[0])
            plate = MAGIC_NAMES.get(words[3].split(",")[0])
            if edge and plate:
                fringe[(edge, plate)] = _number(words[5], path, number)
        elif words[0] == "defaultsidewall" and len(words) >= 4:
            layer = MAGIC_NAMES.get(words[1])
            if layer:
                sidewall[layer] = (_number(words[3], path, number),
                                   _number(words[4], path, number) if len(words) > 4 else 0.0)
    if not overlap or not sidewall or not fringe:
        raise CouplingError(f"{path}: no defaultoverlap, defaultsidewall or defaultsideoverlap lines for the metals")
    return overlap, sidewall, fringe


def _number(word, path, line):
    try:
        return float(word)
    except ValueError:
        raise CouplingError(f"{path}:{line}: {word!r} is not a number") from None


def _regions(shapes):
    found = {}
    for layer, (left, bottom, right, top), net in shapes:
        if layer not in STACK:
            continue
        region = found.setdefault((layer, net), db.Region())
        region.insert(db.Box(dbu(left), dbu(bottom), dbu(right), dbu(top)))
    for region in found.values():
        region.merge()
    return found


def _between(by_layer, low, high):
    """Every shape on the layers strictly between two indices of STACK."""
    region = db.Region()
    for layer in STACK[low + 1:high]:
        region.insert(by_layer.get(layer, db.Region()))
    return region


def couplings(shapes, pairs, path=None):
    """Coupling in fF between the nets of each pair: area overlap across the stack, less what
    the layers between them cover, and sidewall coupling between facing edges on one layer within
    SIDEWALL_REACH with no other shape between them, and fringe from the edges of one net onto the
    other net on another layer, spread evenly over FRINGE_HALO beyond the edge."""
    overlap, sidewall, fringe = coefficients(path)
    regions = _regions(shapes)
    by_layer = {}
    for (layer, _), region in regions.items():
        by_layer.setdefault(layer, db.Region()).insert(region)
    scale = 1e-3 * 1e-3    # dbu2 to um2
    result = {}
    for a, b in pairs:
        total = 0.0
        for upper_index, upper in enumerate(STACK):
            for lower_index in range(upper_index):
                lower = STACK[lower_index]
                if upper == "mim" or lower == "mim":
                    continue
                between = _between(by_layer, lower_index, upper_index)
                for top_net, bottom_net in ((a, b), (b, a)):
                    high = regions.get((upper, top_net))
                    low = regions.get((lower, bottom_net))
                    if high is None or low is None:
                        continue
                    area = ((high & low) - between).area() * scale
                    if area == 0:
                        continue
                    if (upper, lower) not in overlap:
                        raise CouplingError(f"no overlap coefficient for {upper} over {lower}")
                    total += area * overlap[(upper, lower)]

        # FRINGE from the edges of one net onto the other net on another layer
        for edge_index, edge_layer in enumerate(STACK):
            for plate_index, plate_layer in enumerate(STACK):
                if edge_index == plate_index or "mim" in (edge_layer, plate_layer):
                    continue
                between = _between(by_layer, *sorted((edge_index, plate_index)))
                for edge_net, plate_net in ((a, b), (b, a)):
                    edges = regions.get((edge_layer, edge_net))
                    plate = regions.get((plate_layer, plate_net))
                    if edges is None or plate is None:
                        continue
                    halo = edges.sized(dbu(FRINGE_HALO)) - by_layer[edge_layer]
                    area = ((halo & plate) - between).area() * scale
                    if area == 0:
                        continue
                    if (edge_layer, plate_layer) not in fringe:
                        raise CouplingError(f"no fringe coefficient for {edge_layer} onto {plate_layer}")
                    total += fringe[(edge_layer, plate_layer)] * area / FRINGE_HALO
        for layer in STACK:
            first, second = regions.get((layer, a)), regions.get((layer, b))
            if first is None or second is None or layer == "mim":
                continue
            if layer not in sidewall:
                raise CouplingError(f"no sidewall coefficient for {layer}")
            cap, offset = sidewall[layer]
            others = by_layer[layer] - first - second
            pairs_found = first.separation_check(second, dbu(SIDEWALL_REACH), False, db.Metrics.Projection)
            for pair in pairs_found.each():
                # Only facing edges with nothing between them couple
                if not (db.Region(pair.polygon(0)) & others).is_empty():
                    continue
                length = min(pair.first.length(), pair.second.length()) * 1e-3
                distance = pair.distance() * 1e-3
                total += cap * length / (distance + offset)
        result[(a, b)] = total * 1e-3    # aF to fF
    return result
