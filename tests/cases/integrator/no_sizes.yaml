kit: ihp-sg13g2
spec: specs/integrator_ihp.yaml
