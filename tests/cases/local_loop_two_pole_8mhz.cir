* second pole at 8 MHz: 82.99 deg at 992.39 kHz
xloop 0 two_pole c2=19.894p
