* 63.54 deg at 85.08 kHz
xloop 0 three_integrators
