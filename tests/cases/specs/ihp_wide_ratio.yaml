block: integrator
kit: ihp-sg13g2
supply_v: 1.2
clock_mhz: 1.0
c_s_ff: 1500
cs_over_ci: 0.75
output_range_v: 0.2
noise_budget_uv: 90
supply_ua: 30
