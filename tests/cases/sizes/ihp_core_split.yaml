# Core sizes of tests/cases/specs/ihp_small_slow.yaml from python -m cirfloat size, with c_c and c_res
# doubled and split into two squares of the sheet's side each, for the layout of split capacitors
input_n:
- 8.0
- 1.0
input_p:
- 8.0
- 1.0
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
- 1.2
- 0.13
rail_p:
- 1.2
- 0.13
charge_n:
- 0.5
- 0.13
charge_p:
- 0.5
- 0.13
gate_n:
- 0.6
- 0.13
gate_p:
- 0.6
- 0.13
out_n:
- 0.8
- 0.13
out_p:
- 0.8
- 0.13
c_c: 1000.0
c_res: 2240.0
c_load: 349.9
c_c_units: 2
c_c_side: 18.205
c_res_units: 2
c_res_side: 27.27
