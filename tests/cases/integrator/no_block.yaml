kit: ihp-sg13g2
sizes:
  core:
    input_units: 2
