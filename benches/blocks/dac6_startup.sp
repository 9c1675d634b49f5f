dac6 settling after the reference current starts

.param iref=0.8u

Vdd vdd 0 {vdd}

* bias bank output switching on at 10 ns, with its own output resistance
Iref iref 0 PWL(0 0 10n 0 20n {iref})
Rbias iref 0 1G

Vfn fn 0 0.45
Vfp fp 0 0.45

* code 0 with the half step on, so that every unit flows into fn
Von on_source 0 {vdd}
Voff off_source 0 0
Ron on_source on 1k
Roff off_source off 1k
Xdac vdd 0 iref fn fp off on off on off on off on off on off on on off dac6

.save i(vfn) v(iref)

.control
tran 10n 30u
meas tran final find i(vfn) at=30u
let band = final*0.995
meas tran settle_time when i(vfn)=band cross=last
let dac_settle_us = (settle_time - 10n)*1e6
echo "dac_settle_us = $&dac_settle_us"
.endc
.end
