"""First-cut sizes of the FIA core, to be filled by the sizing engine."""

import math
from dataclasses import dataclass

from .kits import kit as lookup_kit


@dataclass(frozen=True)
class CoreSizes:
    input_n: tuple          # (w, l) in um, per half
    input_p: tuple
    input_units: int        # common-centroid pieces per input device
    replica_source: tuple   # long PMOS that sets the replica current, per device of the stack
    replica_stack: int      # PMOS in series for the replica current
    replica_n: tuple        # diode that gives VBN
    replica_mirror: tuple   # NMOS that pulls the PMOS diode
    replica_p: tuple        # diode that gives VBP
    rail_n: tuple           # reservoir to RN
    rail_p: tuple           # reservoir to RP
    charge_n: tuple         # reservoir bottom plate to VSS
    charge_p: tuple         # reservoir top plate to VDD
    gate_n: tuple           # transmission gate from a gate to its bias, NMOS side
    gate_p: tuple
    out_n: tuple            # transmission gate from an output to VCM
    out_p: tuple
    c_c: float              # fF, per gate
    c_res: float            # fF, per reservoir
    c_load: float           # fF, C_SNC + C_CLS on each output in the bench


# First cut for IHP from a schematic sweep of the core_gain bench at tt, ss_cold and ff_hot.
# The input pair is at 8 um2 per device and wide enough to stay near weak inversion. The
# replica diodes are drawn at L = 1 um because the unit frame needs W >= 0.5 um, and two
# long PMOS in series hold the replica current near 0.8 uA at tt.
BASELINE = {
    "ihp-sg13g2": CoreSizes(
        input_n=(20.0, 0.4),
        input_p=(20.0, 0.4),
        input_units=2,
        replica_source=(0.5, 10.0),
        replica_stack=2,
        replica_n=(0.5, 1.0),
        replica_mirror=(0.5, 1.0),
        replica_p=(0.5, 1.0),
        rail_n=(1.0, 0.13),
        rail_p=(2.0, 0.13),
        charge_n=(0.5, 0.13),
        charge_p=(1.0, 0.13),
        gate_n=(0.5, 0.13),
        gate_p=(0.5, 0.13),
        out_n=(4.0, 0.13),
        out_p=(2.0, 0.13),
        c_c=600.0,
        c_res=3500.0,
        c_load=950.0,
    ),
}


def baseline(kit_name):
    lookup_kit(kit_name)
    return BASELINE[kit_name]


def square_side(kit, capacitance_ff):
    """Side in um of a square MIM of the given capacitance, on the 5 nm grid."""
    if not capacitance_ff > 0:
        raise ValueError(f"capacitance {capacitance_ff!r} fF is not positive")
    a, p = kit.cap_density_ff_um2, kit.cap_perimeter_ff_um
    side = (-4 * p + math.sqrt(16 * p * p + 4 * a * capacitance_ff)) / (2 * a)
    side = round(side / 0.005) * 0.005
    if not kit.cap_min_side_um <= side <= kit.cap_max_side_um:
        raise ValueError(f"{capacitance_ff} fF needs a {side:.2f} um side, outside "
                         f"{kit.cap_min_side_um} to {kit.cap_max_side_um} um")
    return round(side, 3)


def square_capacitance(kit, side):
    return kit.cap_density_ff_um2 * side * side + kit.cap_perimeter_ff_um * 4 * side
