# integrator on ihp-sg13g2, values to follow
