* supply power at trim codes 0, 32 and 63, and the worst of the three
* The deck takes the code as its parameter code, saves vdd, vddd and both supplies' currents, and
* gives power_from and power_to, the window that is averaged. Each run ends with the window. The
* deck also sets logic_uw, the power of what is left out of these runs (the logic), which is added.
set powers = ( )
foreach value 0 32 63
  alterparam code=$value
  reset
  tran 2n $&power_to uic
  let supply = -(v(vdd)*vvdd#branch + v(vddd)*vvddd#branch)
  meas tran p_avg avg supply from=$&power_from to=$&power_to
  let p = p_avg*1e6
  echo "p_code$value = $&p"
  set powers = ( $powers $&p )
end
compose each values $powers
if length(each) eq 3
  let p_uw = vecmax(each) + $logic_uw
  print p_uw
end
