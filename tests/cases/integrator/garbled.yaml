sizes:
  integrator:
    unit_side_um: 5.72
    units: {c_s: 20, c_snc: 1
    switches_um: [input: 2.8
