# Written by tests/cases/coupling/pairs.py from the two netlists named in README.md
# Capacitance in fF that Magic puts between the two plate nets of each capacitor
array:
  XP OUTP: 18.9876
  XP SBP: 9.62716
  SNCP VCM: 0.42794
  CLTP CLBP: 7.32179
  XN OUTN: 18.9876
  XN SBN: 9.62716
  SNCN VCM: 0.42794
  CLTN CLBN: 7.32179
one_unit: 0.33291
