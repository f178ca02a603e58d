# Written by tests/cases/coupling/pairs.py from the netlist named in README.md
# Capacitance in fF that Magic puts between each C_C top plate and each output of fia_core
core:
  GNP OUTP: 0.62211
  GNP OUTN: 0.23992
  GPP OUTP: 0.7861
  GPP OUTN: 0.61368
  GNN OUTP: 0.03565
  GNN OUTN: 0.47046
  GPN OUTP: 0.24544
  GPN OUTN: 0.65933
