block: integrator
kit: ihp-sg13g2
supply_v: 1.2
clock_mhz: 2.0
c_s_ff: 1000
cs_over_ci: 0.5
output_range_v: 0.2
noise_budget_uv: 100
supply_ua: 5
