block: integrator
kit: sky130A
supply_v: 1.8
clock_mhz: 8.0
c_s_ff: 500
cs_over_ci: 1.0
output_range_v: 0.3
noise_budget_uv: 160
supply_ua: 120
