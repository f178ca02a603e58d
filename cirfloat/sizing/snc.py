import math

from .constants import MIN_SNC_WINDOW_NS, MIN_SNC_WINDOW_SHARE, SNC_UNIT_MISS
from .core import phase_gain
from .search import bias_key


def _geometric_mean(values):
    values = list(values)
    return math.exp(sum(math.log(value) for value in values) / len(values))


def close_snc(product, units, start, stop, shortest=MIN_SNC_WINDOW_NS):
    """C_SNC count and PH_SNC start for C_SNC*A_OP = C_X.

    product(units, window_ns) gives the geometric mean over the corners of C_SNC*A_OP/C_X and
    of A_OP. The count is the nearest whole one to C_X/A_OP on the full window. Where that
    misses by more than SNC_UNIT_MISS, the next count up is taken and PH_SNC starts later,
    which lowers A_OP onto it. Where even the shortest window can't get there, the nearest
    count keeps the full window and the miss stands; a unit of its own size is not built.
    """
    for _ in range(4):
        value, a_op = product(units, stop - start)
        target = units / value
        closest = max(1, round(target))
        if closest == units:
            break
        units = closest
    closure = {"units_at_full_window": target}
    latest = stop - shortest
    if abs(units / target - 1) > SNC_UNIT_MISS and product(math.ceil(target), stop - latest)[0] <= 1:
        units = math.ceil(target)
        early, late = start, latest
        while late - early > 0.5:
            middle = (early + late) / 2
            if product(units, stop - middle)[0] > 1:
                early = middle
            else:
                late = middle
        start = float(round(early))
        value, a_op = product(units, stop - start)
        target = units / value
    closure.update(units_target=target, units=units, miss=units / target - 1, a_op=a_op, window_ns=[start, stop])
    return closure


def close(choice, tables, biases, curves, unit, phases):
    """The SNC closure of the chosen design, on the PH_SNC network of its first C_SNC count.

    C_SNC = C_X/A_OP, with C_X of the PH_SNC network and A_OP at the geometric mean of the
    corners. C_SNC loads PH_SNC, so A_OP is taken again for each count.

    The closure counts the units alone. With the terminals of the SNC switches counted as well,
    two units on SG13G2 miss C_X/A_OP by 18%, and the closure starts PH_SNC at 217 ns. On the
    schematic that met every row but cost 2 dB of fia_gain and core_gain and took core_gain_heavy
    to 17.6 dB, so the terminals are counted in the predictions only.
    """
    chosen, c_c, c_res = choice["sizes"], choice["c_c"], choice["c_res"]
    network_rows = choice["evaluate"](choice["units_snc"])

    def snc_product(units, window):
        """Geometric mean over the corners of units*unit*A_OP/C_X, with C_X taken at that A_OP."""
        products, gains = [], []
        for name, table in tables.items():
            load = network_rows[name]["load_snc"] - network_rows[name]["c_snc"] + units * unit * 1e-15
            gain = abs(phase_gain(table, chosen, biases[bias_key(chosen), name], c_res * 1e-15, load, window,
                                  c_c=c_c * 1e-15, curve=curves[bias_key(chosen), name]).gain)
            products.append(units * unit * 1e-15 * gain / choice["c_x_snc"](table, gain))
            gains.append(gain)
        return _geometric_mean(products), _geometric_mean(gains)

    start, stop = phases["PH_SNC"][0]
    return close_snc(lambda units, window: snc_product(units, window * 1e-9), choice["units_snc"], start, stop,
                     shortest=min(MIN_SNC_WINDOW_NS, MIN_SNC_WINDOW_SHARE * (stop - start)))
