* gm1 R1 gm2 Rw = 0.5, so the loop gain never reaches 1
xloop 0 two_pole gm1=0.5u
