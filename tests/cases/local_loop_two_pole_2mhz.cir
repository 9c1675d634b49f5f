* second pole at 2 MHz: 65.59 deg at 910.18 kHz
xloop 0 two_pole c2=79.577p
