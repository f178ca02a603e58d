# Copy of the integrator sizes of build/ihp/predicted.yaml as written by python -m cirfloat size specs/integrator_ihp.yaml
unit_ff: 49.99
unit_side_um: 5.72
units:
  c_s: 20
  c_snc: 1
  c_cls: 16
  c_i: 40
switches_um:
  input: 2.8
  top_plate: 9.6
  transfer: 7.1
  cls_reset: 5.2
  cls_series: 6.3
  snc: 1.2
  estimate: 6.7
  switch_length: 0.13
