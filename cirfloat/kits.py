import os
from dataclasses import dataclass
from pathlib import Path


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
    cap_min_side_um: float
    cap_max_side_um: float
    min_w_um: float
    min_l_um: float
    size_unit: str       # suffix of W and L in a netlist
    plate_field_af_um2: float   # capacitor bottom plate to the substrate, Magic's typical coefficient
    mos_extra: str = ""  # instance parameters every MOS line carries

    def root(self):
        pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
        folder = pdk_root / self.name
        if not folder.is_dir():
            raise KitError(f"kit {self.name} is not installed: {folder} is missing (set PDK_ROOT)")
        return folder


# Capacitance per area and edge is measured from the models with the device tables.
IHP = Kit(
    name="ihp-sg13g2",
    short="ihp",
    vdd=1.2,
    nmos="sg13_lv_nmos",
    pmos="sg13_lv_pmos",
    cap="cap_cmim",
    cap_min_side_um=1.14,
    cap_max_side_um=75.0,
    min_w_um=0.15,
    min_l_um=0.13,
    size_unit="u",
    plate_field_af_um2=7.136,   # Metal5
    mos_extra="ng=1 ",
)

# capm.1 and capm.2a give the side limits of cap_mim_m3_1
SKY130 = Kit(
    name="sky130A",
    short="sky130",
    vdd=1.8,
    nmos="sky130_fd_pr__nfet_01v8",
    pmos="sky130_fd_pr__pfet_01v8",
    cap="sky130_fd_pr__cap_mim_m3_1",
    cap_min_side_um=2.0,
    cap_max_side_um=30.0,
    min_w_um=0.42,
    min_l_um=0.15,
    size_unit="",       # the subcircuits take microns under the kit's scale option
    plate_field_af_um2=12.37,   # met3
)

KITS = {IHP.name: IHP, SKY130.name: SKY130}


def kit(name):
    try:
        return KITS[name]
    except (KeyError, TypeError):
        raise KitError(f"unknown kit {name!r}; known kits: {', '.join(sorted(KITS))}") from None
