# Core sizes of build/integrator_sky130/predicted.yaml as written by python -m cirfloat size specs/integrator_sky130.yaml
input_n: [32.0, 0.25]
input_p: [32.0, 0.25]
input_units: 2
replica_source: [0.5, 10.0]
replica_stack: 2
replica_n: [0.5, 1.0]
replica_mirror: [0.5, 1.0]
replica_p: [0.5, 1.0]
rail_n: [8.9, 0.15]
rail_p: [8.9, 0.15]
charge_n: [0.5, 0.15]
charge_p: [1.5, 0.15]
gate_n: [1.7, 0.15]
gate_p: [1.7, 0.15]
out_n: [4.7, 0.15]
out_p: [4.7, 0.15]
c_c: 2000.0
c_res: 3000.0
c_load: 649.8
c_c_units: 2
c_c_side: 22.21
c_res_units: 2
c_res_side: 27.235
