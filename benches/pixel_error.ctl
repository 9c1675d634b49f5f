* worst pixel error after the power-up trim, for the readout and startup decks
* The deck includes benches/timing.inc, saves out, vref and ready, and gives first_pixel (the
* start of the first pixel period) and steps (each pixel's expected output step in V). A held
* level is read 5 ns before its period ends, and the reference 25 ns before the first period.

* Ready must rise before the first bus edge. Otherwise t_ready is missing, and the run fails on
* every figure below, which all use it.
let first_edge = first_pixel + edge_at
meas tran t_ready when v(ready)=0.6 rise=1 to=$&first_edge
let ready_lead_ns = (first_edge - t_ready)*1e9
print ready_lead_ns

let at = first_pixel - 25n
meas tran vref_at find v(vref) at=$&at
let held = 0*steps
let pixel = 0
while pixel < length(steps)
  let at = first_pixel + (pixel + 1)*period - 5n
  meas tran pixel_level find v(out) at=$&at
  let held[pixel] = pixel_level
  unlet pixel_level
  let pixel = pixel + 1
end

let signed_mv = (held - vref_at - steps)*1e3 + 0*t_ready
let err_mv = vecmax(abs(signed_mv))
print err_mv
