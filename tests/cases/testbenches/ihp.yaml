# Copy of build/ihp/predicted.yaml as written by python -m cirfloat size specs/integrator_ihp.yaml, with clock_mhz,
# period_ns, next_stage_ff and output_range_v added
kit: ihp-sg13g2
spec: specs/integrator_ihp.yaml
signoff: fia_ihp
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
    tt: -17.1636
    ss_cold: -17.6415
    ff_hot: -17.0721
- name: core_gain.a_op_db
  row: core_gain
  unit: dB
  factor: 1.3
  predicted:
    tt: 24.6921
    ss_cold: 24.9307
    ff_hot: 24.6457
- name: core_gain_light.a_op
  row: core_gain_light
  bench: core_gain
  at:
    cl: 500f
  unit: V/V
  factor: 1.3
  predicted:
    tt: -23.9464
    ss_cold: -25.0138
    ff_hot: -23.6572
- name: core_gain_light.a_op_db
  row: core_gain_light
  bench: core_gain
  at:
    cl: 500f
  unit: dB
  factor: 1.3
  predicted:
    tt: 27.5848
    ss_cold: 27.9636
    ff_hot: 27.4793
- name: core_gain_heavy.a_op
  row: core_gain_heavy
  bench: core_gain
  at:
    cl: 1800f
  unit: V/V
  factor: 1.3
  predicted:
    tt: -10.2588
    ss_cold: -10.4144
    ff_hot: -10.2576
- name: core_gain_heavy.a_op_db
  row: core_gain_heavy
  bench: core_gain
  at:
    cl: 1800f
  unit: dB
  factor: 1.3
  predicted:
    tt: 20.222
    ss_cold: 20.3527
    ff_hot: 20.2209
- name: fia_gain.a_op
  row: fia_gain
  unit: V/V
  factor: 1.5
  predicted:
    tt: -16.796
    ss_cold: -17.2509
    ff_hot: -16.7117
- name: fia_gain.a_op_db
  row: fia_gain
  unit: dB
  factor: 1.5
  predicted:
    tt: 24.5041
    ss_cold: 24.7363
    ff_hot: 24.4604
- name: cls_gain.a_eff
  row: cls_gain
  unit: V/V
  factor: 1.5
  predicted:
    tt: -119.402
    ss_cold: -127.8598
    ff_hot: -116.9216
- name: cls_gain.a_eff_db
  row: cls_gain
  unit: dB
  factor: 1.5
  predicted:
    tt: 41.5402
    ss_cold: 42.1347
    ff_hot: 41.3579
- name: transfer.dc_gain_db
  row: loop_dc_gain
  unit: dB
  factor: 1.5
  predicted:
    tt: 36.1206
    ss_cold: 36.583
    ff_hot: 35.9654
- name: transfer.leak_pct
  row: loop_dc_gain
  unit: '%'
  factor: 1.5
  predicted:
    tt: 0.7694
    ss_cold: 0.7302
    ff_hot: 0.783
- name: transfer.gain_error_pct
  row: loop_dc_gain
  unit: '%'
  factor: 1.5
  predicted:
    tt: 1.5546
    ss_cold: 1.4641
    ff_hot: 1.5846
- name: noise.snc_benefit_db
  row: snc_noise
  unit: dB
  factor: 1.5
  predicted:
    tt: 3.0104
    ss_cold: 3.034
    ff_hot: 2.9711
- name: cm_drift.dvcm_mv
  row: cm_drift
  unit: mV
  bound: 2.1251
  predicted:
    tt: 0.0
    ss_cold: 0.0
    ff_hot: 0.0
- name: snc.product
  row: snc_match
  unit: ''
  factor: 1.5
  predicted:
    tt: 1.0482
    ss_cold: 1.0716
    ff_hot: 1.0418
- name: supply.idd_ua
  row: supply_current
  unit: uA
  factor: 1.5
  predicted:
    tt: 12.3147
    ss_cold: 9.9405
    ff_hot: 14.6166
- name: offset.vos_mv
  row: offset
  unit: mV
  factor: 1.5
  statistic: 3sigma
  predicted:
    tt: 3.3329
    ss_cold: 3.3525
    ff_hot: 3.3
- name: offset.vos_snc_mv
  row: offset_snc
  unit: mV
  factor: 1.5
  statistic: 3sigma
  predicted:
    tt: 0.1607
    ss_cold: 0.24
    ff_hot: 0.1379
- name: ratio.snc_error_pct
  row: ratio_snc
  unit: '%'
  bound: 0.1
  predicted:
    tt: 0.0
    ss_cold: 0.0
    ff_hot: 0.0
- name: ratio.gain_error_pct
  row: ratio_gain
  unit: '%'
  bound: 0.2
  predicted:
    tt: 0.0
    ss_cold: 0.0
    ff_hot: 0.0
sizes:
  core:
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
  integrator:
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
  units_at_full_window: 1.897818
  units_target: 1.897818
  units: 2
  miss: 0.053842
  a_op: 16.917885
  window_ns:
  - 165.0
  - 247.0
corners:
  tt:
    vdd: 1.2
    replica_ua: 0.837937
    vbn: 0.33799
    vbp: 0.658637
    core_gain: -17.163551
    core_n_eff: 1.99058
    core_eq5: -24.115941
    core_start_ua: 58.593774
    core_reservoir_end: 0.880722
    a_snc: -16.795972
    a1: -12.143596
    a2: -26.520983
    beta1: 0.613841
    beta2: 0.293645
    a_eff: 119.402008
    c_x_snc_ff: 1602.029714
    c_held_ff: 1770.682995
    loop_pole: 0.992306
    loop_gain: 0.492227
    loop_dc_gain_db: 36.120634
    intrinsic_gain_end_a1: 43.760713
    a_eff_settled: 614.055635
    reservoir_a_end: 0.856304
    reservoir_b_end: 0.858975
    intrinsic_gain_end_a2: 43.802671
    supply_ua:
      reservoirs: 7.028002
      switch_gates_and_buffers: 1.690804
      phase_wiring: 1.92
      replica: 1.675874
      total: 12.31468
    offset_3sigma_mv: 3.332895
    offset_factor_r: -0.048209
    offset_snc_3sigma_mv: 0.160674
    headroom_v: 0.726433
    snc_product: 1.048209
    cm_drift_mv: 0.810112
    noise_uv:
      without_snc: 128.609272
      with_snc: 90.939082
    snc_benefit_db: 3.010434
  ss_cold:
    vdd: 1.08
    replica_ua: 0.664185
    vbn: 0.414068
    vbp: 0.505536
    core_gain: -17.641531
    core_n_eff: 1.957928
    core_eq5: -24.193419
    core_start_ua: 42.30888
    core_reservoir_end: 0.835276
    a_snc: -17.250931
    a1: -12.403668
    a2: -27.991793
    beta1: 0.614208
    beta2: 0.29395
    a_eff: 127.859761
    c_x_snc_ff: 1609.509165
    c_held_ff: 1799.282311
    loop_pole: 0.992698
    loop_gain: 0.492679
    loop_dc_gain_db: 36.582959
    intrinsic_gain_end_a1: 49.953151
    a_eff_settled: 793.033831
    reservoir_a_end: 0.815783
    reservoir_b_end: 0.817921
    intrinsic_gain_end_a2: 50.047513
    supply_ua:
      reservoirs: 5.397142
      switch_gates_and_buffers: 1.487027
      phase_wiring: 1.728
      replica: 1.32837
      total: 9.94054
    offset_3sigma_mv: 3.352504
    offset_factor_r: -0.071599
    offset_snc_3sigma_mv: 0.240035
    headroom_v: 0.71557
    snc_product: 1.071599
    cm_drift_mv: 0.115085
    noise_uv:
      without_snc: 112.885133
      with_snc: 79.604078
    snc_benefit_db: 3.034029
  ff_hot:
    vdd: 1.32
    replica_ua: 1.032577
    vbn: 0.269645
    vbp: 0.822353
    core_gain: -17.072104
    core_n_eff: 2.029583
    core_eq5: -24.109598
    core_start_ua: 76.113364
    core_reservoir_end: 0.931663
    a_snc: -16.711695
    a1: -12.094047
    a2: -26.057048
    beta1: 0.613206
    beta2: 0.293119
    a_eff: 116.921606
    c_x_snc_ff: 1603.835755
    c_held_ff: 1764.861898
    loop_pole: 0.99217
    loop_gain: 0.492077
    loop_dc_gain_db: 35.965437
    intrinsic_gain_end_a1: 41.595803
    a_eff_settled: 556.342383
    reservoir_a_end: 0.903245
    reservoir_b_end: 0.906385
    intrinsic_gain_end_a2: 41.612136
    supply_ua:
      reservoirs: 8.53095
      switch_gates_and_buffers: 1.908487
      phase_wiring: 2.112
      replica: 2.065154
      total: 14.616591
    offset_3sigma_mv: 3.299964
    offset_factor_r: -0.041775
    offset_snc_3sigma_mv: 0.137854
    headroom_v: 0.749104
    snc_product: 1.041775
    cm_drift_mv: 2.125133
    noise_uv:
      without_snc: 141.17168
      with_snc: 100.275312
    snc_benefit_db: 2.971071
checks:
- name: worst cls_gain, finite-gain form (dB)
  value: 41.3579
  limit: 41.0
  sense: min
  unit: dB
  ok: true
- name: worst loop DC gain, finite-gain form (dB)
  value: 35.9654
  limit: 40.0
  sense: min
  unit: dB
  ok: false
- name: C_SNC of 2 units against C_X/A_OP = 1.9 units, miss
  value: 0.0538
  limit: 0.15
  sense: max
  unit: ''
  ok: true
- name: worst PH_SNC gain
  value: 16.7117
  limit: 16.0
  sense: min
  unit: V/V
  ok: true
- name: worst core gain (dB)
  value: 24.6457
  limit: 18.0
  sense: min
  unit: dB
  ok: true
- name: supply current
  value: 14.6166
  limit: 15.0
  sense: max
  unit: uA
  ok: true
- name: offset 3 sigma, PH_SNC low
  value: 3.3525
  limit: 12.0
  sense: max
  unit: mV
  ok: true
- name: output range headroom
  value: 0.7156
  limit: 0.2
  sense: min
  unit: V
  ok: true
- name: intrinsic gain at the end of PH_A2
  value: 41.6121
  limit: 17.0
  sense: min
  unit: V/V
  ok: true
- name: noise with SNC
  value: 100.2753
  limit: 100.0
  sense: max
  unit: uV
  ok: false
seconds:
  load: 0.2
  input pair: 15.2
  search: 42.5
  predict: 0.8
  total: 58.7
