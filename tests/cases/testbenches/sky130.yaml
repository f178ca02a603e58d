# Copy of build/sky130/predicted.yaml as written by python -m cirfloat size specs/integrator_sky130.yaml, with clock_mhz,
# period_ns, next_stage_ff and output_range_v added
kit: sky130A
spec: specs/integrator_sky130.yaml
signoff: fia_sky130
clock_mhz: 2.0
period_ns: 500.0
next_stage_ff: 100.0
output_range_v: 0.2
figures:
- name: core_gain.a_op
  row: core_gain
  unit: V/V
  factor: 1.3
  predicted:
    tt: -21.9571
    ss_cold: -20.3788
    ff_hot: -21.8614
- name: core_gain.a_op_db
  row: core_gain
  unit: dB
  factor: 1.3
  predicted:
    tt: 26.8315
    ss_cold: 26.1836
    ff_hot: 26.7935
- name: fia_gain.a_op
  row: fia_gain
  unit: V/V
  factor: 1.5
  predicted:
    tt: -21.3301
    ss_cold: -19.7308
    ff_hot: -21.3083
- name: fia_gain.a_op_db
  row: fia_gain
  unit: dB
  factor: 1.5
  predicted:
    tt: 26.5798
    ss_cold: 25.9029
    ff_hot: 26.571
- name: cls_gain.a_eff
  row: cls_gain
  unit: V/V
  factor: 1.5
  predicted:
    tt: -133.1467
    ss_cold: -120.5063
    ff_hot: -129.1196
- name: cls_gain.a_eff_db
  row: cls_gain
  unit: dB
  factor: 1.5
  predicted:
    tt: 42.4866
    ss_cold: 41.6202
    ff_hot: 42.2198
- name: transfer.dc_gain_db
  row: loop_dc_gain
  unit: dB
  factor: 1.5
  predicted:
    tt: 38.5811
    ss_cold: 37.8031
    ff_hot: 38.3447
- name: transfer.leak_pct
  row: loop_dc_gain
  unit: '%'
  factor: 1.5
  predicted:
    tt: 0.5811
    ss_cold: 0.6348
    ff_hot: 0.597
- name: transfer.gain_error_pct
  row: loop_dc_gain
  unit: '%'
  factor: 1.5
  predicted:
    tt: 1.2872
    ss_cold: 1.4139
    ff_hot: 1.3248
- name: noise.snc_benefit_db
  row: snc_noise
  unit: dB
  factor: 1.5
  predicted:
    tt: 2.5735
    ss_cold: 2.4867
    ff_hot: 2.5405
- name: cm_drift.dvcm_mv
  row: cm_drift
  unit: mV
  bound: 18.0784
  predicted:
    tt: 0.0
    ss_cold: 0.0
    ff_hot: 0.0
- name: snc.product
  row: snc_match
  unit: ''
  factor: 1.5
  predicted:
    tt: 0.7385
    ss_cold: 0.6951
    ff_hot: 0.7332
- name: supply.idd_ua
  row: supply_current
  unit: uA
  factor: 1.5
  predicted:
    tt: 15.1418
    ss_cold: 11.4326
    ff_hot: 18.7169
- name: offset.vos_mv
  row: offset
  unit: mV
  factor: 1.5
  statistic: 3sigma
  predicted:
    tt: 5.1166
    ss_cold: 5.1784
    ff_hot: 5.095
- name: offset.vos_snc_mv
  row: offset_snc
  unit: mV
  factor: 1.5
  statistic: 3sigma
  predicted:
    tt: 1.3379
    ss_cold: 1.5789
    ff_hot: 1.3593
- name: ratio.snc_error_pct
  row: ratio_snc
  unit: '%'
  bound: 0.2001
  predicted:
    tt: 0.0
    ss_cold: 0.0
    ff_hot: 0.0
- name: ratio.gain_error_pct
  row: ratio_gain
  unit: '%'
  bound: 0.2001
  predicted:
    tt: 0.0
    ss_cold: 0.0
    ff_hot: 0.0
sizes:
  core:
    input_n:
    - 32.0
    - 0.25
    input_p:
    - 32.0
    - 0.25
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
    - 8.9
    - 0.15
    rail_p:
    - 8.9
    - 0.15
    charge_n:
    - 0.5
    - 0.15
    charge_p:
    - 1.5
    - 0.15
    gate_n:
    - 1.7
    - 0.15
    gate_p:
    - 1.7
    - 0.15
    out_n:
    - 4.7
    - 0.15
    out_p:
    - 4.7
    - 0.15
    c_c: 2000.0
    c_res: 3000.0
    c_load: 649.8
    c_c_units: 2
    c_c_side: 22.21
    c_res_units: 2
    c_res_side: 27.235
  integrator:
    unit_ff: 49.98
    unit_side_um: 4.85
    units:
      c_s: 20
      c_snc: 1
      c_cls: 12
      c_i: 40
    switches_um:
      input: 10.1
      top_plate: 42.0
      transfer: 7.7
      cls_reset: 7.1
      cls_estimate: 14.9
      cls_series: 3.4
      snc: 1.8
      estimate: 7.0
      switch_length: 0.15
phases_ns:
  PH_S:
  - - 0.0
    - 245.0
  PH_SE:
  - - 0.0
    - 160.0
  PH_RST:
  - - 0.0
    - 155.0
  PH_SNC:
  - - 165.0
    - 247.0
  PH_A1:
  - - 255.0
    - 370.0
  PH_A2:
  - - 375.0
    - 495.0
  PH_CHA:
  - - 0.0
    - 160.0
  - - 250.0
    - 370.0
  PH_CHB:
  - - 375.0
    - 750.0
snc_closure:
  units_at_full_window: 1.384947
  units_target: 1.384947
  units: 1
  miss: -0.277951
  a_op: 20.775986
  window_ns:
  - 165.0
  - 247.0
corners:
  tt:
    vdd: 1.8
    replica_ua: 0.633792
    vbn: 0.671099
    vbp: 0.714968
    core_gain: -21.9571
    core_n_eff: 2.167438
    core_eq5: -32.744792
    core_start_ua: 105.392975
    core_reservoir_end: 1.402266
    a_snc: -21.330079
    a1: -13.45614
    a2: -30.421959
    beta1: 0.628694
    beta2: 0.261475
    a_eff: 133.146652
    c_x_snc_ff: 1443.546881
    c_held_ff: 1471.872691
    loop_pole: 0.994189
    loop_gain: 0.493564
    loop_dc_gain_db: 38.581146
    intrinsic_gain_end_a1: 41.652084
    a_eff_settled: 507.259979
    reservoir_a_end: 1.370364
    reservoir_b_end: 1.373902
    intrinsic_gain_end_a2: 41.62716
    supply_ua:
      reservoirs: 7.520807
      switch_gates_and_buffers: 3.473416
      phase_wiring: 2.88
      replica: 1.267584
      total: 15.141807
    offset_3sigma_mv: 5.116643
    offset_factor_r: 0.261488
    offset_snc_3sigma_mv: 1.337938
    headroom_v: 1.208663
    snc_product: 0.738512
    cm_drift_mv: 1.369355
    noise_uv:
      without_snc: 131.44143
      with_snc: 97.736504
    snc_benefit_db: 2.573509
  ss_cold:
    vdd: 1.62
    replica_ua: 0.353227
    vbn: 0.704634
    vbp: 0.471916
    core_gain: -20.378812
    core_n_eff: 2.161297
    core_eq5: -28.068664
    core_start_ua: 42.531925
    core_reservoir_end: 1.355919
    a_snc: -19.730787
    a1: -12.132876
    a2: -30.17088
    beta1: 0.629057
    beta2: 0.261758
    a_eff: 120.50627
    c_x_snc_ff: 1418.70968
    c_held_ff: 1456.007686
    loop_pole: 0.993652
    loop_gain: 0.49293
    loop_dc_gain_db: 37.803116
    intrinsic_gain_end_a1: 47.994751
    a_eff_settled: 656.373354
    reservoir_a_end: 1.330796
    reservoir_b_end: 1.333582
    intrinsic_gain_end_a2: 47.898801
    supply_ua:
      reservoirs: 5.038218
      switch_gates_and_buffers: 3.095927
      phase_wiring: 2.592
      replica: 0.706455
      total: 11.4326
    offset_3sigma_mv: 5.178353
    offset_factor_r: 0.3049
    offset_snc_3sigma_mv: 1.578881
    headroom_v: 1.201483
    snc_product: 0.6951
    cm_drift_mv: 0.075258
    noise_uv:
      without_snc: 115.760546
      with_snc: 86.940791
    snc_benefit_db: 2.48674
  ff_hot:
    vdd: 1.98
    replica_ua: 0.982351
    vbn: 0.64487
    vbp: 0.951552
    core_gain: -21.86137
    core_n_eff: 2.194517
    core_eq5: -35.326581
    core_start_ua: 184.894619
    core_reservoir_end: 1.461594
    a_snc: -21.308264
    a1: -13.847862
    a2: -28.579942
    beta1: 0.628389
    beta2: 0.261238
    a_eff: 129.119624
    c_x_snc_ff: 1452.48917
    c_held_ff: 1466.42048
    loop_pole: 0.99403
    loop_gain: 0.493376
    loop_dc_gain_db: 38.344658
    intrinsic_gain_end_a1: 35.747112
    a_eff_settled: 380.717356
    reservoir_a_end: 1.426782
    reservoir_b_end: 1.430596
    intrinsic_gain_end_a2: 35.751931
    supply_ua:
      reservoirs: 9.726171
      switch_gates_and_buffers: 3.858065
      phase_wiring: 3.168
      replica: 1.964703
      total: 18.716938
    offset_3sigma_mv: 5.095015
    offset_factor_r: 0.266785
    offset_snc_3sigma_mv: 1.359273
    headroom_v: 1.237371
    snc_product: 0.733215
    cm_drift_mv: 18.078374
    noise_uv:
      without_snc: 144.046248
      with_snc: 107.517163
    snc_benefit_db: 2.540483
checks:
- name: worst cls_gain, finite-gain form (dB)
  value: 41.6202
  limit: 41.0
  sense: min
  unit: dB
  ok: true
- name: worst loop DC gain, finite-gain form (dB)
  value: 37.8031
  limit: 40.0
  sense: min
  unit: dB
  ok: false
- name: C_SNC of 1 units against C_X/A_OP = 1.38 units, miss
  value: 0.278
  limit: 0.15
  sense: max
  unit: ''
  ok: false
- name: worst PH_SNC gain
  value: 19.7308
  limit: 16.0
  sense: min
  unit: V/V
  ok: true
- name: worst core gain (dB)
  value: 26.1836
  limit: 18.0
  sense: min
  unit: dB
  ok: true
- name: supply current
  value: 18.7169
  limit: 15.0
  sense: max
  unit: uA
  ok: false
- name: offset 3 sigma, PH_SNC low
  value: 5.1784
  limit: 12.0
  sense: max
  unit: mV
  ok: true
- name: output range headroom
  value: 1.2015
  limit: 0.2
  sense: min
  unit: V
  ok: true
- name: intrinsic gain at the end of PH_A2
  value: 35.7519
  limit: 17.0
  sense: min
  unit: V/V
  ok: true
- name: noise with SNC
  value: 107.5172
  limit: 100.0
  sense: max
  unit: uV
  ok: false
seconds:
  load: 0.3
  input pair: 16.3
  search: 38.0
  predict: 0.7
  total: 55.3
