from dataclasses import dataclass


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    short: str
    vdd: float
    nmos: str
    pmos: str
    cap: str
    cap_density_ff_um2: float
    cap_perimeter_ff_um: float
    cap_min_side_um: float
    cap_max_side_um: float


# Capacitance per area and per edge of cap_cmim from capacitors_mod.lib (cmim_core)
IHP = Kit(
    name="ihp-sg13g2",
    short="ihp",
    vdd=1.2,
    nmos="sg13_lv_nmos",
    pmos="sg13_lv_pmos",
    cap="cap_cmim",
    cap_density_ff_um2=1.5,
    cap_perimeter_ff_um=0.04,
    cap_min_side_um=1.14,
    cap_max_side_um=75.0,
)

KITS = {IHP.name: IHP}


def kit(name):
    try:
        return KITS[name]
    except KeyError:
        raise KitError(f"unknown kit {name!r}; known kits: {', '.join(sorted(KITS))}") from None
