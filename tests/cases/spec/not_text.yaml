block: integrétor
kit: ihp-sg13g2
