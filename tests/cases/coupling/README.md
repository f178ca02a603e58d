# Plate coupling cases

These files hold Magic's view of the plate coupling of fia_caps, against which `tests/test_caps.py` compares the generator's coupling report.

- `fia_caps_pex.spice` is the extracted netlist that `signoff run signoff/fia_ihp.toml` (signoff 1.6c, Magic 8.3.629) wrote to `build/signoff/fia_ihp/netlists/` on commit aa49f07.
- `one_unit.spice` is one 5.72 um cap_cmim unit drawn alone and extracted by Magic. It was made in an empty folder with `python one_unit.py` (from the project's root on the Python path) and `magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc one_unit.tcl`.
- `caps_ratio_tt.log` is the run log of the caps_ratio bench at tt from the same run.
