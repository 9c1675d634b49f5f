* drift figures: the offset at the code found, at 27, 0 and 85 C, and its larger change from 27 C
* Runs after benches/trim.ctl, from whose run it takes the code and the search's own reading. The
* deck then selects the held logic through held_code, which leaves the core in reset with the
* refresh on, so that each temperature is one operating point.

let search_offset = (post - vref_at)*1e3
set search_offset = "$&search_offset"
set found_code = "$&code"
alterparam held_code = $found_code
reset

* the held code must reach the code lines
option temp=27
op
let held = 32*(v(code5) gt 0.6) + 16*(v(code4) gt 0.6) + 8*(v(code3) gt 0.6) + 4*(v(code2) gt 0.6) + 2*(v(code1) gt 0.6) + (v(code0) gt 0.6)
if held ne $found_code
  echo "error: the held logic drives code $&held, not the code found ($found_code)"
  quit
end
let offset = (v(out) - v(vref))*1e3
set offset_27 = "$&offset"

option temp=0
op
let offset = (v(out) - v(vref))*1e3
set offset_0 = "$&offset"

option temp=85
op
let offset = (v(out) - v(vref))*1e3
set offset_85 = "$&offset"

let offset_search_mv = $search_offset
let offset_27_mv = $offset_27
let offset_0_mv = $offset_0
let offset_85_mv = $offset_85
let drift_mv = max(abs(offset_0_mv - offset_27_mv), abs(offset_85_mv - offset_27_mv))
print offset_search_mv offset_27_mv offset_0_mv offset_85_mv drift_mv
