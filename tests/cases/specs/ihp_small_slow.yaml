block: integrator
kit: ihp-sg13g2
supply_v: 1.2
clock_mhz: 0.5
c_s_ff: 250
cs_over_ci: 0.25
output_range_v: 0.2
noise_budget_uv: 250
supply_ua: 10
