"""Layers and drawing rules of sky130A, as the kit's periphery rules name them."""

# Logical names follow the SG13G2 generator, so that the floorplan names one stack for both kits
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "metal1": (68, 20),
    "metal1.pin": (68, 16),
    "via1": (68, 44),
    "metal2": (69, 20),
    "metal2.pin": (69, 16),
    "via2": (69, 44),
    "metal3": (70, 20),
    "metal3.pin": (70, 16),
    "metal3.text": (70, 5),
    "via3": (70, 44),
    "metal4": (71, 20),
    "metal4.pin": (71, 16),
    "metal4.text": (71, 5),
    "capm": (89, 44),
}

TECHNOLOGY = "sky130A"

# DIFFUSION, POLY AND IMPLANTS
DIFF_SPACE = 0.27            # difftap.3
POLY_WIDTH = 0.15            # poly.1a
POLY_SPACE = 0.21            # poly.2
POLY_ENDCAP = 0.13           # poly.8, poly past diffusion
POLY_DIFF_SPACE = 0.075      # poly.4
DIFF_PAST_GATE = 0.25        # poly.7
IMPLANT_ENCLOSURE = 0.125    # nsd.5a and psd.5a, implant round diffusion or tap
IMPLANT_WIDTH = 0.38         # nsd.1 and psd.1
NWELL_ENCLOSURE = 0.18       # difftap.8, nwell round p+ diffusion and n tap
NWELL_WIDTH = 0.84           # nwell.1
NWELL_SPACE = 1.27           # nwell.2a
NWELL_NDIFF_SPACE = 0.34     # difftap.9

# LOCAL CONTACTS
LICON = 0.17                 # licon.1, exact
LICON_SPACE = 0.17           # licon.2
LICON_DIFF_ENCLOSURE = 0.06  # licon.5c on the tighter pair of sides (licon.5a asks 0.04)
LICON_TAP_ENCLOSURE = 0.12   # licon.7
LICON_GATE_SPACE = 0.055     # licon.11
LICON_POLY_ENCLOSURE = 0.08  # licon.8a on the tighter pair of sides (licon.8 asks 0.05)
POLY_LICON_DIFF_SPACE = 0.19 # licon.14
NPC_ENCLOSURE = 0.1          # licon.15
NPC_WIDTH = 0.27             # npc.1

# LOCAL INTERCONNECT AND METALS
LI_WIDTH = 0.17              # li.1
LI_SPACE = 0.17              # li.3
LI_END = 0.08                # li.5
LI_AREA = 0.0561             # li.6
MCON = 0.17                  # ct.1
MCON_SPACE = 0.19            # ct.2
M1_MCON = (0.03, 0.06)       # m1.4 and m1.5
M1_AREA = 0.083              # m1.6
VIA1 = 0.15                  # via.1a
VIA1_SPACE = 0.17            # via.2
M1_VIA1 = (0.055, 0.085)     # via.4a and via.5a
M2_VIA1 = (0.055, 0.085)     # m2.4 and m2.5
M2_AREA = 0.0676             # m2.6
VIA2 = 0.2                   # via2.1a
VIA2_SPACE = 0.2             # via2.2
M2_VIA2 = (0.04, 0.085)      # via2.4 and via2.5
M3_VIA2 = (0.065, 0.065)     # m3.4
M3_WIDTH = 0.3               # m3.1
M3_SPACE = 0.3               # m3.2
M3_AREA = 0.24               # m3.6
VIA3 = 0.2                   # via3.1
VIA3_SPACE = 0.2             # via3.2
M3_VIA3 = (0.06, 0.09)       # via3.4 and via3.5
M4_VIA3 = (0.065, 0.065)     # m4.3
M4_WIDTH = 0.3               # m4.1
M4_SPACE = 0.3               # m4.2
M4_AREA = 0.24               # m4.4a

# MIM CAPACITOR
CAPM_WIDTH = 1.0             # capm.1
CAPM_SPACE = 0.84            # capm.2a
PLATE_SPACE = 1.2            # capm.2b and capm.2b_a, a bottom plate to any other met3
M3_CAPM = 0.14               # capm.3
CAPM_VIA3 = 0.14             # capm.4
CAPM_VIA3_SPACE = 0.14       # capm.5
CAPM_M3_SPACE = 0.5          # capm.11

# Cut, lower and upper enclosures (tight side, loose side) of each via, by logical name
VIAS = {
    "mcon": (MCON, "li1", (0.0, 0.0), "metal1", M1_MCON),
    "via1": (VIA1, "metal1", M1_VIA1, "metal2", M2_VIA1),
    "via2": (VIA2, "metal2", M2_VIA2, "metal3", M3_VIA2),
    "via3": (VIA3, "metal3", M3_VIA3, "metal4", M4_VIA3),
}
