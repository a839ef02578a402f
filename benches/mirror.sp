mirror
* ------------------------------------------------------------------
* mirror.sp   gain of the 1:8 mirror array at equal drain voltages
* ------------------------------------------------------------------

* 0.1 mA sets each 16/2 um unit near 0.4 V of overdrive (gm/Id about
* 4 /V at tt), where the unit's threshold mismatch gives about 0.5% of
* current and the 0.8 mA output stays within the array's straps.
.param iref = 100u

* ------------------------------------------------------------------
* Reference and output
* ------------------------------------------------------------------
vvdd    vdd      0        {vdd}
vref    vdd      feed     0
iref    feed     in       {iref}

* the output drain follows the input's voltage
eout    hold     0        in       0        1
vout    hold     out      0

xdut    in out 0 demo_mirror

* ------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------
.control
op
let iref_ua        = 1e6 * i(vref)
let iout_ua        = 1e6 * i(vout)
let v_in           = v(in)
let gain_error_pct = 100 * abs(i(vout) / (8 * i(vref)) - 1)
print gain_error_pct iref_ua iout_ua v_in
.endc

.end
