# Core sizes of build/integrator_ihp/predicted.yaml as written by python -m cirfloat size specs/integrator_ihp.yaml
input_n:
- 20.0
- 0.4
input_p:
- 20.0
- 0.4
input_units: 2
replica_source:
- 0.5
- 10.0
replica_stack: 2
replica_n:
- 0.5
- 1.0
replica_mirror:
- 0.5
- 1.0
replica_p:
- 0.5
- 1.0
rail_n:
- 4.0
- 0.13
rail_p:
- 4.0
- 0.13
charge_n:
- 0.5
- 0.13
charge_p:
- 1.0
- 0.13
gate_n:
- 3.4
- 0.13
gate_p:
- 3.4
- 0.13
out_n:
- 3.6
- 0.13
out_p:
- 3.6
- 0.13
c_c: 2000.0
c_res: 3500.0
c_load: 899.9
c_c_units: 1
c_c_side: 36.46
c_res_units: 1
c_res_side: 48.25
