# Written by tests/cases/coupling/pairs.py from the netlist named in README.md
# Capacitance in fF that Magic puts between each C_C top plate and each output of fia_core
core:
  GNP OUTP: 0.59877
  GNP OUTN: 0.23732
  GPP OUTP: 0.62877
  GPP OUTN: 0.73014
  GNN OUTP: 0.08157
  GNN OUTN: 0.46238
  GPN OUTP: 0.21699
  GPN OUTN: 0.69807
