* trim figures: the offset before and after the search, and the final code's margin to either end
* The deck includes benches/timing.inc and saves out, vref, ready, the comparator clock
* xdut.cmp_clk and the code. The untrimmed offset is read at the end of the second refresh period
* (mid-scale code), the trimmed one at the end of reset in the settling period.

* The search must be seen to run: six comparator decisions and then ready. Without them t_search
* or t_ready is missing, and the run fails on every figure below, which all use both.
meas tran t_search when v(xdut.cmp_clk)=0.6 rise=6
meas tran t_ready when v(ready)=0.6 rise=1 from=$&t_search
let searched = 0*(t_search + t_ready)

let pre_at = sequencer_start + 2*period - 5n
let post_at = sequencer_start + 8*period + transfer_clock*clock - 7n
meas tran pre find v(out) at=$&pre_at
meas tran post find v(out) at=$&post_at
meas tran vref_at find v(vref) at=$&post_at
let offset_pre_mv = abs(pre - vref_at)*1e3 + searched
let offset_mv = abs(post - vref_at)*1e3 + searched
print offset_pre_mv offset_mv

let last = length(time) - 1
let code = 32*(v(code5)[last] gt 0.6) + 16*(v(code4)[last] gt 0.6) + 8*(v(code3)[last] gt 0.6) + 4*(v(code2)[last] gt 0.6) + 2*(v(code1)[last] gt 0.6) + (v(code0)[last] gt 0.6) + searched
let code_margin = code
if 63 - code < code_margin
  let code_margin = 63 - code
end
print code code_margin
