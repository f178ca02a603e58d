kit: ihp-sg13g2
signoff: fia_ihp
figures:
  - name: core_gain.a_op
    row: core_gain
    unit: V/V
    factor: 1.5
    predicted: {tt: 1.2.3}
