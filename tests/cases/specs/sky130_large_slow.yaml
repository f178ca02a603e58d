block: integrator
kit: sky130A
supply_v: 1.8
clock_mhz: 0.5
c_s_ff: 4000
cs_over_ci: 0.25
output_range_v: 0.3
noise_budget_uv: 60
supply_ua: 40
