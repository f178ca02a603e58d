kit: ihp-sg13g2
signoff: fia_ihp
figures:
  - name: core_gain.a_op
    row: core_gain
    unit: V/V
    factor: 2.01
    predicted: {tt: -13.4}
