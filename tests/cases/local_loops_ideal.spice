* Ideal cells holding local loops of known phase margin, for the local loop bench

* a transconductor with the pins of a MOS device: it sinks gm v(g, s) from its drain
.subckt transconductor d g s b gm=1m
gd d s g s {gm}
.ends transconductor

* Two poles. Broken at w, at the gate of xgain, the loop gain is
*   T(s) = gm1 R1 gm2 Rw / ((1 + s R1 C1) (1 + s Rw C2)),  Rw = R2 || 1/gml = 1 kOhm,
* with gm1 R1 gm2 Rw = 1000, the first pole at 1 kHz and the second at 1/(2 pi Rw C2).
* The crossover fc solves 1000 = sqrt((1 + (fc/1k)^2) (1 + (fc/f2)^2)) and the margin is
* 180 - atan(fc/1k) - atan(fc/f2): 65.59 deg at 910.18 kHz with f2 = 2 MHz (C2 = 79.577 pF),
* 82.99 deg at 992.39 kHz with f2 = 8 MHz (C2 = 19.894 pF).
* xlocal has its gate on w but its drain elsewhere, so it must stay on the driving side; moved
* with xgain it would give 70.56 deg at 1.415 MHz.
.subckt two_pole vss c2=79.577p gm1=1m
xgain v w vss vss transconductor gm={gm1}
r1 v vss 1meg
c1 v vss 159.155p
gback vss w v vss 1m
r2 w vss 2k
c2 w vss {c2}
xlocal w w vss vss transconductor gm=0.5m
.ends two_pole

* Three integrators and two zeros, broken at w, at the gate of xgain. Above a few Hz
*   T(s) = gm^3 (1 + s Rz C)^2 / (s C)^3,  gm = 0.2 mS, C = 1 nF, Rz = 7957.7 Ohm (zeros at 20 kHz).
* The crossover fc solves gm^3 (1 + (fc/20k)^2) = (2 pi fc C)^3, which gives 85.08 kHz, and the
* margin is 2 atan(fc/20k) - 90 = 63.54 deg. The phase starts near -264 deg at 1 kHz, so the
* probe's continuous phase reads +247 deg at the crossover, one turn away.
.subckt three_integrators vss
xgain a w vss vss transconductor gm=0.2m
rza a az 7957.747
cza az vss 1n
rda a vss 1g
gb vss b a vss 0.2m
rzb b bz 7957.747
czb bz vss 1n
rdb b vss 1g
gc vss w b vss 0.2m
cw w vss 1n
rdw w vss 1g
.ends three_integrators
