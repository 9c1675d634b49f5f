* Bench fixture around gribuf_core or gribuf, for every whole-chip and core deck
* A deck sets ramp (the supplies' rise) and vref_start (the reference filter's charge at time zero),
* and drives the pixel capacitor's far plate on node pix.

* Supplies and bias current. The dc value serves .op, .ac and .noise, and a transient with uic
* starts from discharged nodes and ramps. vdd's ramp is the same line drawn through four points,
* because each is a breakpoint that restarts the time step. With one segment, one trim seed at tt
* stopped 39 ns into the ramp with a time step too small in the summing node's well diode.
vvdd vdd 0 dc {vdd} pwl(0 0 {ramp/4} {vdd/4} {ramp/2} {vdd/2} {3*ramp/4} {3*vdd/4} {ramp} {vdd})
vvddd vddd 0 dc {vddd} pwl(0 0 {ramp} {vddd})
ibias vdd ibias 10u

* reference through its filter, also the noise analysis's input
vref vref_src 0 dc 0.5 ac 0
rref vref_src vref 50
cref vref 0 10n ic={vref_start}

* pixel capacitor, driven through 1 kOhm
rpix pix drive 1k
xpixel bus drive cap_cmim w=36.5u l=36.5u m=1

* load
* A 0 V source in series, for the load current, moved the trim deck's figures by a few uV through
* the solver alone, so a deck reads that current as @cload[i].
cload out 0 47p
