* corner header for the ideal comparator cases
.param vdd=3.3 vddd=1.2
