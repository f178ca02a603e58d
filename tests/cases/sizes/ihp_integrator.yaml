# Copy of the integrator sizes of build/integrator_ihp/predicted.yaml as written by python -m cirfloat size specs/integrator_ihp.yaml
unit_ff: 49.99
unit_side_um: 5.72
units:
  c_s: 20
  c_snc: 2
  c_cls: 16
  c_i: 40
switches_um:
  input: 6.1
  top_plate: 15.4
  transfer: 4.6
  cls_reset: 5.2
  cls_estimate: 9.1
  cls_series: 2.7
  snc: 2.0
  estimate: 4.2
  switch_length: 0.13
