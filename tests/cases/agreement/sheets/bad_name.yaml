signoff: fia_ihp
figures:
  - name: a_op
    row: core_gain
    unit: V/V
    factor: 1.5
    predicted: {tt: -13.4}
