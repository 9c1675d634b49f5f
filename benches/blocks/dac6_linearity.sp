dac6 steps, nonlinearity and supply current over all 64 codes

.include $ROOT/spice/leaf_cells.spice
.include $ROOT/spice/gribuf_core.spice
.param vddd=1.2
.csparam vdd={vdd}

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* the DAC's reference from the bias bank on the bench's 10 uA, on a supply of its own so that
* vdd's current is the DAC's
Vddbias vdd_bias 0 {vdd}
Ibias vdd_bias ibias 10u
Xbias vdd_bias 0 ibias vbp vcn vcnr vcpr iref bias

* Folding nodes held by sources, at the levels that a core at the same corner settles to in reset
* at the mid code, with the refresh on. That core stands beside the DAC only for those levels. It
* has no clean operating point, so it is read at the end of a transient from discharged nodes, and
* its supplies are zero at DC, which leaves it out of the sweeps.
Vfn fn 0 0.45
Vfp fp 0 0.45
Vddcore vdd_core 0 dc 0 pwl(0 0 100n {vdd})
Vdddcore vddd_core 0 dc 0 pwl(0 0 100n {vddd})
Ibiascore vdd_core ibias_core 10u
Vrefcore vref_core 0 0.5
Xcore vdd_core vddd_core 0 ibias_core vref_core bus_core out_core vddd_core vddd_core vddd_core 0 0
+ 0 vddd_core 0 0 0 0 0 cmp_core gribuf_core
Cloadcore out_core 0 47p

* code from a swept source, each bit and its complement through 1 kOhm as from a shifter
Vcode code 0 0
Vhalf half_level 0 0
Bd0 d0_source 0 V = {vdd}*(floor(v(code)/1 + 1e-3) - 2*floor(v(code)/2 + 1e-3))
Bd0b d0b_source 0 V = {vdd}*(1 - (floor(v(code)/1 + 1e-3) - 2*floor(v(code)/2 + 1e-3)))
Rd0 d0_source d0 1k
Rd0b d0b_source d0b 1k
Bd1 d1_source 0 V = {vdd}*(floor(v(code)/2 + 1e-3) - 2*floor(v(code)/4 + 1e-3))
Bd1b d1b_source 0 V = {vdd}*(1 - (floor(v(code)/2 + 1e-3) - 2*floor(v(code)/4 + 1e-3)))
Rd1 d1_source d1 1k
Rd1b d1b_source d1b 1k
Bd2 d2_source 0 V = {vdd}*(floor(v(code)/4 + 1e-3) - 2*floor(v(code)/8 + 1e-3))
Bd2b d2b_source 0 V = {vdd}*(1 - (floor(v(code)/4 + 1e-3) - 2*floor(v(code)/8 + 1e-3)))
Rd2 d2_source d2 1k
Rd2b d2b_source d2b 1k
Bd3 d3_source 0 V = {vdd}*(floor(v(code)/8 + 1e-3) - 2*floor(v(code)/16 + 1e-3))
Bd3b d3b_source 0 V = {vdd}*(1 - (floor(v(code)/8 + 1e-3) - 2*floor(v(code)/16 + 1e-3)))
Rd3 d3_source d3 1k
Rd3b d3b_source d3b 1k
Bd4 d4_source 0 V = {vdd}*(floor(v(code)/16 + 1e-3) - 2*floor(v(code)/32 + 1e-3))
Bd4b d4b_source 0 V = {vdd}*(1 - (floor(v(code)/16 + 1e-3) - 2*floor(v(code)/32 + 1e-3)))
Rd4 d4_source d4 1k
Rd4b d4b_source d4b 1k
Bd5 d5_source 0 V = {vdd}*(floor(v(code)/32 + 1e-3) - 2*floor(v(code)/64 + 1e-3))
Bd5b d5b_source 0 V = {vdd}*(1 - (floor(v(code)/32 + 1e-3) - 2*floor(v(code)/64 + 1e-3)))
Rd5 d5_source d5 1k
Rd5b d5b_source d5b 1k
Bhalf half_source 0 V = {vdd}*v(half_level)
Bhalfb halfb_source 0 V = {vdd}*(1 - v(half_level))
Rhalf half_source half 1k
Rhalfb halfb_source half_b 1k

Xdac vdd 0 iref fn fp d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b d5 d5b half half_b dac6

.control
* the core's folding nodes in reset at code 32
tran 10n 6u uic
let last = length(time) - 1
let fn_level = v(xcore.fn)[last]
let fp_level = v(xcore.fp)[last]
echo "fn_core_v = $&fn_level"
echo "fp_core_v = $&fp_level"
set fn_level = "$&fn_level"
set fp_level = "$&fp_level"
alter vfn dc = $fn_level
alter vfp dc = $fp_level

* half step off, nodes at the core's levels
dc vcode 0 63 1
let ifp = i(vfp)
let lsb = (ifp[63] - ifp[0])/63
let dnl = (ifp[1,63] - ifp[0,62])/lsb - 1
let inl = (ifp - ifp[0])/lsb - v(code)
let dac_lsb_na = lsb*1e9
let dac_dnl_lsb = vecmax(abs(dnl))
let dac_inl_lsb = vecmax(abs(inl))
let dac_unit_na = (ifp[1] - ifp[0])*1e9
let total_off = vecmax(-i(vdd))
let fn_off = i(vfn)
let fold_off = i(vfn) - i(vfp)
echo "dac_lsb_na = $&dac_lsb_na"
echo "dac_unit_na = $&dac_unit_na"
echo "dac_dnl_lsb = $&dac_dnl_lsb"
echo "dac_inl_lsb = $&dac_inl_lsb"

* half step on
alter vhalf dc = 1
dc vcode 0 63 1
let dac_half_na = mean(i(vfn) - dc1.fn_off)*1e9
let dac_total_ua = max(dc1.total_off, vecmax(-i(vdd)))*1e6
echo "dac_half_na = $&dac_half_na"

.include $ROOT/benches/half_step.ctl
echo "dac_total_ua = $&dac_total_ua"

* each folding node from 0.3 V to 0.6 V, half step still on
alter vfp dc = 0.3
dc vcode 0 63 1
let fp_low = i(vfp)
alter vfp dc = 0.6
dc vcode 0 63 1
let fp_shift = vecmax(abs(i(vfp) - dc3.fp_low))
alter vfp dc = $fp_level
alter vfn dc = 0.3
dc vcode 0 63 1
let fn_low = i(vfn)
alter vfn dc = 0.6
dc vcode 0 63 1
let fn_shift = vecmax(abs(i(vfn) - dc5.fn_low))
let dac_node_shift_lsb = max(dc4.fp_shift, fn_shift)/dc1.lsb
echo "dac_node_shift_lsb = $&dac_node_shift_lsb"
.endc
.end
