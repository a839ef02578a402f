cmim
* ------------------------------------------------------------------
* cmim.sp   capacitance of the 4 x 4 cmim array with its wiring
* ------------------------------------------------------------------

* Units of the array (taivo/blocks/primitives.py, CMIM)
.param unit_w = 28.8
.param unit_l = 28.8
.param units  = 16

* The expected value takes cap_carea from the corner's capacitor library,
* so it follows the area term that the corner simulates (0.9 and 1.1 of
* 1.5 fF/um2 at bcs and wcs). The perimeter term of cap_cmim (40 aF/um)
* is the same at every corner.
.param c_expected = {units * (cap_carea * unit_w * unit_l + 40e-18 * 2 * (unit_w + unit_l))}

* ------------------------------------------------------------------
* Array, driven from either plate
* ------------------------------------------------------------------
* The top plate sits at the supply, as a precharged boost capacitor does.
vplus   plus     0        dc {vdd} ac 1
vminus  minus    0        dc 0 ac 0
vexp    expected 0        dc 0 ac {c_expected * 1e12}

xdut    plus minus 0 demo_cmim_array

* ------------------------------------------------------------------
* Capacitance at each plate, the other plate and VSS held
* ------------------------------------------------------------------
.control
ac lin 1 1meg 1meg
let c_plus_pf     = 1e12 * abs(imag(i(vplus))) / (2 * pi * 1e6)
let c_plates_pf   = 1e12 * abs(imag(i(vminus))) / (2 * pi * 1e6)
alter vplus ac = 0
alter vminus ac = 1
ac lin 1 1meg 1meg
let c_minus_pf    = 1e12 * abs(imag(i(vminus))) / (2 * pi * 1e6)
let c_plus_pf     = ac1.c_plus_pf
let c_plates_pf   = ac1.c_plates_pf
let c_expected_pf = real(v(expected))
let error_plus    = abs(c_plus_pf / c_expected_pf - 1)
let error_minus   = abs(c_minus_pf / c_expected_pf - 1)
let c_error_pct   = 50 * (error_plus + error_minus + abs(error_plus - error_minus))
print c_error_pct c_plus_pf c_minus_pf c_plates_pf c_expected_pf
.endc

.end
