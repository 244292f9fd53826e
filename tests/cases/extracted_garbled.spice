C0 OUT VDD 1.5e-15
C1 OUT VDD two
