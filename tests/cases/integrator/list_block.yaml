sizes:
  integrator:
  - unit_side_um: 5.72
  - units: {c_s: 20, c_snc: 1, c_cls: 16, c_i: 40}
