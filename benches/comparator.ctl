* comparator offset on inp - inn in mV, by bisection over +-40 mV in 12 steps
* The deck's source vin sets inp about 0.5 V, and each step's run ends on a decision of outp,
* high when inp is above inn by more than the offset. Two decisions a step, so that the first
* clears the power-up state. A step without a decision leaves decided short, and no offset is
* printed.
set low = -40
set high = 40
let step = 0
let decided = 0
while step < 12
  let middle = ($low + $high)/2
  set middle = "$&middle"
  let level = 0.5 + middle/1000
  alter vin dc = $&level
  tran 0.2n 300n
  let last = length(time) - 1
  let above = v(outp)[last] gt v(vdd)[last]/2
  if above
    set high = "$middle"
  else
    set low = "$middle"
  end
  let decided = decided + 1 + 0*above
  destroy all
  let step = step + 1
end
if decided eq 12
  let cmp_offset_signed_mv = ($low + $high)/2
  let cmp_offset_mv = abs(cmp_offset_signed_mv)
  print cmp_offset_mv cmp_offset_signed_mv
end
