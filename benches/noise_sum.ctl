* noise estimate: the integrating noise, the OTA's noise frozen at reset and the reset kT/C in quadrature
* The deck sets integrating_uv and reset_uv, the output noise of its integrating and reset .noise
* runs, and temp_c, the simulation's temperature.

* The OTA's own noise on the summing node is frozen when S_rst opens, and reaches out multiplied
* by (Ci + Cs + Cin)/Cf, with Cs and Cin about 0.75 pF in all.
let frozen_uv = $reset_uv*(2.0 + 0.75)/2.0
print frozen_uv

* kT/C of the summing node, referred through Cf
let ktc_uv = sqrt(1.380649e-23*(273.15 + $temp_c)*(2.0 + 0.75 + 2.0)*1e-12)/2.0e-12*1e6
print ktc_uv

let vout_uv = sqrt($integrating_uv^2 + frozen_uv^2 + ktc_uv^2)
print vout_uv
