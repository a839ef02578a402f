dnl
* ------------------------------------------------------------------
* dnl.sp   unit-cell currents of the driver at the code-16 LDN level
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supplies, references and LDN
* ------------------------------------------------------------------
* LDN at the settled level of code 16, below the VCSEL and the wire
.param i_code_16 = {i_bias + 16 * i_unit}
.param v_ldn_16  = {vdd - vcsel_vknee - (vcsel_rs + rw) * i_code_16}

vvdd    vdd      0        {vdd}
vvddb   vddb     0        {vdd}
vldn    ldn      0        {v_ldn_16}
iref    vdd      iref     {i_unit / 8}
ibias   vdd      ibias    {i_bias / 13}

* EN held high raises H, so M1 conducts in the bias cell and every selected cell
ven     en       0        {vdd}

* ------------------------------------------------------------------
* Cell enables
* ------------------------------------------------------------------
* Sweep point 0 selects no cell, point k + 1 cell k alone and point 17 all 16.
vstep   step     0        0

.subckt enable sel step supply params: index=0
bsel    sel      0        v = (abs(v(step) - index - 1) < 0.5 || v(step) > 16.5) ? v(supply) : 0
.ends enable

xen0    sel0  step vdd enable index=0
xen1    sel1  step vdd enable index=1
xen2    sel2  step vdd enable index=2
xen3    sel3  step vdd enable index=3
xen4    sel4  step vdd enable index=4
xen5    sel5  step vdd enable index=5
xen6    sel6  step vdd enable index=6
xen7    sel7  step vdd enable index=7
xen8    sel8  step vdd enable index=8
xen9    sel9  step vdd enable index=9
xen10   sel10 step vdd enable index=10
xen11   sel11 step vdd enable index=11
xen12   sel12 step vdd enable index=12
xen13   sel13 step vdd enable index=13
xen14   sel14 step vdd enable index=14
xen15   sel15 step vdd enable index=15

* BST all low
xdut    vdd vddb 0 ldn en
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ iref ibias vcsel_driver

* ------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------
* Turning one cell off and the next on takes about 90 Newton steps, more than
* the 50 that a DC sweep point is given by default.
.option itl2=300

.control
set wr_vecnames
set wr_singlescale
dc vstep 0 17 1
let i_ldn = -i(vldn)
wrdata dnl_sweep.txt i_ldn

let i_bias_ma = 1000 * i_ldn[0]
print i_bias_ma
.endc

.end
