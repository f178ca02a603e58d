# Plate coupling cases

These files hold Magic's view of the plate coupling of fia_caps, against which `tests/test_caps.py` compares the generator's coupling report.

- `magic_coupling.yaml` holds the capacitance that Magic puts between the two plate nets of each capacitor. `python pairs.py PEX UNIT > magic_coupling.yaml` wrote it from two extracted netlists, which are not committed:
  - PEX is `build/signoff/fia_ihp/netlists/fia_caps.spice` from `signoff run signoff/fia_ihp.toml` (signoff 1.6c, Magic 8.3.629) on commit aa49f07.
  - UNIT is one 5.72 um cap_cmim unit drawn alone and extracted by Magic, made in an empty folder with `python one_unit.py` (the project's root on the Python path) and `magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc one_unit.tcl`.
- `magic_core_coupling.yaml` holds the capacitance that Magic puts between each C_C top plate (GNP, GPP, GNN, GPN) and each output of fia_core on SG13G2, against which `tests/test_stacked.py` compares the router's coupling report. `python pairs.py core PEX > magic_core_coupling.yaml` wrote it from `build/signoff/fia_ihp/netlists/fia_core.spice` of `signoff run signoff/fia_ihp.toml --only spec` (signoff 1.6c) on commit 240afdd, which is not committed.
- The array of commit aa49f07 was drawn at a pitch of 7.13 µm. The generator now draws 7.16 µm, so the one-unit drawing that `tests/test_caps.py` sets against `magic_coupling.yaml` has every plate 0.03 µm further from its neighbours than the extracted one.
- `caps_ratio_tt.log` is the run log of the caps_ratio bench at tt from the same signoff run.
