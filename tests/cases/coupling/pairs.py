"""Writes the plate-pair capacitances of Magic's netlists as YAML: python pairs.py PEX UNIT > magic_coupling.yaml
for fia_caps, and python pairs.py core PEX > magic_core_coupling.yaml for fia_core."""

import re
import sys

PAIRS = [("XP", "OUTP"), ("XP", "SBP"), ("SNCP", "VCM"), ("CLTP", "CLBP"),
         ("XN", "OUTN"), ("XN", "SBN"), ("SNCN", "VCM"), ("CLTN", "CLBN")]
CORE_PAIRS = [(gate, out) for gate in ("GNP", "GPP", "GNN", "GPN") for out in ("OUTP", "OUTN")]
SCALE = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "": 1.0}


def between(path, first, second):
    total = 0.0
    for line in open(path):
        words = line.split()
        if len(words) >= 4 and words[0].startswith("C") and {words[1].upper(), words[2].upper()} == {first, second}:
            value = re.fullmatch(r"([0-9.eE+-]+)([fap]?)", words[3])
            total += float(value[1]) * SCALE[value[2]] * 1e15
    return total


def main(pex, unit):
    print("# Written by tests/cases/coupling/pairs.py from the two netlists named in README.md")
    print("# Capacitance in fF that Magic puts between the two plate nets of each capacitor")
    print("array:")
    for first, second in PAIRS:
        print(f"  {first} {second}: {between(pex, first, second):.6g}")
    print(f"one_unit: {between(unit, 'T', 'B'):.6g}")


def core(pex):
    print("# Written by tests/cases/coupling/pairs.py from the netlist named in README.md")
    print("# Capacitance in fF that Magic puts between each C_C top plate and each output of fia_core")
    print("core:")
    for first, second in CORE_PAIRS:
        print(f"  {first} {second}: {between(pex, first, second):.6g}")


if __name__ == "__main__":
    if sys.argv[1] == "core":
        core(sys.argv[2])
    else:
        main(*sys.argv[1:])
