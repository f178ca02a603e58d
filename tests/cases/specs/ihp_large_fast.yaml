block: integrator
kit: ihp-sg13g2
supply_v: 1.2
clock_mhz: 8.0
c_s_ff: 4000
cs_over_ci: 1.0
output_range_v: 0.2
noise_budget_uv: 60
supply_ua: 400
