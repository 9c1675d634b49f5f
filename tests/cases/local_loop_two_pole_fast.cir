* gm1 R1 gm2 Rw = 1e9, so the loop gain is still above 1 at the top of the sweep
xloop 0 two_pole gm1=1000
