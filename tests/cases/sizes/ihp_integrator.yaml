# Copy of the integrator sizes of build/ihp/predicted.yaml as written by python -m cirfloat size specs/integrator_ihp.yaml
unit_ff: 49.99
unit_side_um: 5.72
units:
  c_s: 20
  c_snc: 1
  c_cls: 16
  c_i: 40
switches_um:
  input: 6.1
  top_plate: 11.1
  transfer: 4.6
  cls_reset: 3.2
  cls_series: 3.8
  snc: 1.2
  estimate: 4.2
  switch_length: 0.13
