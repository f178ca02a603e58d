kit: ihp-sg13g2
signoff: fia_ihp
sizes: {w_n_um: 4.0}
