* two AC runs of the loop probe, then the loop gain and its phase margin
* The deck breaks its loop with vprobe (probe_load to the driving node, ac {probe_v}) and iprobe
* (into probe_load, ac {probe_i}), so that the loop stays closed for DC and in both runs.
* The first run is named by its own plot, because a deck that probes twice has more than one ac1.
alterparam probe_v=1
alterparam probe_i=0
reset
ac dec 40 1k 1g
set probe_first = $curplot
let vx1 = v(probe_load)
let ix1 = vprobe#branch
alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 40 1k 1g
let vx2 = v(probe_load)
let ix2 = vprobe#branch
let loop = -1/(1 - 1/(2*({$probe_first}.ix1*vx2 - {$probe_first}.vx1*ix2) + {$probe_first}.vx1 + ix2))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_deg when loop_db=0 fall=1
let pm_deg = 180 + phase_at_ugf
