block: integrator
kit: ihp-sg13g2
---
block: integrator
