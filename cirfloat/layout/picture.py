import os
from pathlib import Path

import klayout.lay as lay

from ..kits import kit as lookup_kit

PROPERTIES = {"ihp": "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp",
              "sky130": "sky130A/libs.tech/klayout/tech/sky130A.lyp"}


def render(gds, png, kit_name="ihp-sg13g2", width=1600, height=1100):
    """A PNG of the whole layout with the kit's layer colours."""
    kit = lookup_kit(kit_name)
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"no layout at {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PROPERTIES[kit.short]
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
