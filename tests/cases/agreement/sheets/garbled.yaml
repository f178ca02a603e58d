signoff: fia_ihp
figures:
  - name: core_gain.a_op
    row: core_gain
    predicted: {tt: -13.4, ss_cold: [
