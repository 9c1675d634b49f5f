gribuf power: supply power with the pixel clock running, at trim codes 0, 32 and 63
.lib cornerMOShv.lib mos_tt
.include $ROOT/spice/leaf_cells.spice
.include $ROOT/spice/gribuf_core.spice
.param vdd=3.3 vddd=1.2 code=32
* One mismatch sample at tt stalled in the isolated well's diode during the supply ramp (timestep
* too small). A 1 TOhm shunt on every node carries it through and draws well under 1 nA in all.
.options method=gear reltol=1e-4 rshunt=1e12

* supplies from discharged nodes; the bias current is taken from vdd
vvdd vdd 0 pwl(0 0 100n {vdd})
vvddd vddd 0 pwl(0 0 100n {vddd})
ibias vdd ibias 10u
vref vref_src 0 0.5
rref vref_src vref 50
cref vref 0 10n

* 4 us of refresh, then dark pixels: rst in clocks 0 to 6, rfsh in clock 5, sel to clock 36
vrst rst 0 pwl(0 0 200n 0 201n {vddd} 4.35u {vddd} 4.351u 0 6.0u 0 6.001u {vddd} 6.35u {vddd} 6.351u 0
+ 8.0u 0 8.001u {vddd} 8.35u {vddd} 8.351u 0)
vsel sel 0 pwl(0 0 200n 0 201n {vddd} 5.85u {vddd} 5.851u 0 6.0u 0 6.001u {vddd} 7.85u {vddd} 7.851u 0
+ 8.0u 0 8.001u {vddd} 9.85u {vddd} 9.851u 0)
vrfsh rfsh 0 pwl(0 0 200n 0 201n {vddd} 4.0u {vddd} 4.001u 0 4.25u 0 4.251u {vddd} 4.3u {vddd} 4.301u 0
+ 6.25u 0 6.251u {vddd} 6.3u {vddd} 6.301u 0 8.25u 0 8.251u {vddd} 8.3u {vddd} 8.301u 0)
vtrim trim 0 0
vcmpclk cmp_clk 0 0
vhalf half 0 0
vcode5 code5 0 {vddd*floor(code/32)}
vcode4 code4 0 {vddd*(floor(code/16)-2*floor(code/32))}
vcode3 code3 0 {vddd*(floor(code/8)-2*floor(code/16))}
vcode2 code2 0 {vddd*(floor(code/4)-2*floor(code/8))}
vcode1 code1 0 {vddd*(floor(code/2)-2*floor(code/4))}
vcode0 code0 0 {vddd*(code-2*floor(code/2))}
xpixel bus drive cap_cmim w=36.5u l=36.5u m=1
rpix drive 0 1k

xdut vdd vddd 0 ibias vref bus out rst sel rfsh trim cmp_clk half code5 code4 code3 code2 code1 code0 cmp gribuf_core
cload out 0 47p

.control
save vdd vddd vvdd#branch vvddd#branch
set powers = ( )
foreach value 0 32 63
  alterparam code=$value
  reset
  tran 2n 10u uic
  let supply = -(v(vdd) * vvdd#branch + v(vddd) * vvddd#branch)
  meas tran p_avg avg supply from=6u to=10u
  let p = p_avg * 1e6
  echo "p_code$value = $&p"
  set powers = ( $powers $&p )
end
compose each values $powers
let p_uw = vecmax(each)
print p_uw
.endc
.end
