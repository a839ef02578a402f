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
* Sweep point k selects cells 0 to k - 1, as code k does. SEL of the next cell
* ramps over the half step between two points, which takes the DC sweep about
* half the Newton steps of a full switch at every point.
vstep   step     0        0

.subckt enable sel step supply params: index=0
bsel    sel      0        v = v(supply) * max(0, min(1, v(step) - index))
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
* Well junctions
* ------------------------------------------------------------------
* The unit cell's drawn isolbox junctions on every slice, because the driver
* has no layout. An operating point from scratch can end with W1 near -4.5 V,
* past the breakdown of the isolbox edge junction, so the wells start at VSS.
xwells_xu0 xdut.xu0.w1 xdut.xu0.w3 xdut.xu0.w4 vdd 0 vcsel_unit_wells
xwells_xu1 xdut.xu1.w1 xdut.xu1.w3 xdut.xu1.w4 vdd 0 vcsel_unit_wells
xwells_xu2 xdut.xu2.w1 xdut.xu2.w3 xdut.xu2.w4 vdd 0 vcsel_unit_wells
xwells_xu3 xdut.xu3.w1 xdut.xu3.w3 xdut.xu3.w4 vdd 0 vcsel_unit_wells
xwells_xu4 xdut.xu4.w1 xdut.xu4.w3 xdut.xu4.w4 vdd 0 vcsel_unit_wells
xwells_xu5 xdut.xu5.w1 xdut.xu5.w3 xdut.xu5.w4 vdd 0 vcsel_unit_wells
xwells_xu6 xdut.xu6.w1 xdut.xu6.w3 xdut.xu6.w4 vdd 0 vcsel_unit_wells
xwells_xu7 xdut.xu7.w1 xdut.xu7.w3 xdut.xu7.w4 vdd 0 vcsel_unit_wells
xwells_xu8 xdut.xu8.w1 xdut.xu8.w3 xdut.xu8.w4 vdd 0 vcsel_unit_wells
xwells_xu9 xdut.xu9.w1 xdut.xu9.w3 xdut.xu9.w4 vdd 0 vcsel_unit_wells
xwells_xu10 xdut.xu10.w1 xdut.xu10.w3 xdut.xu10.w4 vdd 0 vcsel_unit_wells
xwells_xu11 xdut.xu11.w1 xdut.xu11.w3 xdut.xu11.w4 vdd 0 vcsel_unit_wells
xwells_xu12 xdut.xu12.w1 xdut.xu12.w3 xdut.xu12.w4 vdd 0 vcsel_unit_wells
xwells_xu13 xdut.xu13.w1 xdut.xu13.w3 xdut.xu13.w4 vdd 0 vcsel_unit_wells
xwells_xu14 xdut.xu14.w1 xdut.xu14.w3 xdut.xu14.w4 vdd 0 vcsel_unit_wells
xwells_xu15 xdut.xu15.w1 xdut.xu15.w3 xdut.xu15.w4 vdd 0 vcsel_unit_wells
.nodeset v(xdut.xu0.w1)=0 v(xdut.xu0.w3)=0 v(xdut.xu0.w4)=0
+ v(xdut.xu1.w1)=0 v(xdut.xu1.w3)=0 v(xdut.xu1.w4)=0
+ v(xdut.xu2.w1)=0 v(xdut.xu2.w3)=0 v(xdut.xu2.w4)=0
+ v(xdut.xu3.w1)=0 v(xdut.xu3.w3)=0 v(xdut.xu3.w4)=0
+ v(xdut.xu4.w1)=0 v(xdut.xu4.w3)=0 v(xdut.xu4.w4)=0
+ v(xdut.xu5.w1)=0 v(xdut.xu5.w3)=0 v(xdut.xu5.w4)=0
+ v(xdut.xu6.w1)=0 v(xdut.xu6.w3)=0 v(xdut.xu6.w4)=0
+ v(xdut.xu7.w1)=0 v(xdut.xu7.w3)=0 v(xdut.xu7.w4)=0
+ v(xdut.xu8.w1)=0 v(xdut.xu8.w3)=0 v(xdut.xu8.w4)=0
+ v(xdut.xu9.w1)=0 v(xdut.xu9.w3)=0 v(xdut.xu9.w4)=0
+ v(xdut.xu10.w1)=0 v(xdut.xu10.w3)=0 v(xdut.xu10.w4)=0
+ v(xdut.xu11.w1)=0 v(xdut.xu11.w3)=0 v(xdut.xu11.w4)=0
+ v(xdut.xu12.w1)=0 v(xdut.xu12.w3)=0 v(xdut.xu12.w4)=0
+ v(xdut.xu13.w1)=0 v(xdut.xu13.w3)=0 v(xdut.xu13.w4)=0
+ v(xdut.xu14.w1)=0 v(xdut.xu14.w3)=0 v(xdut.xu14.w4)=0
+ v(xdut.xu15.w1)=0 v(xdut.xu15.w3)=0 v(xdut.xu15.w4)=0

* ------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------
* A sweep point that switched one cell off and the next on took about 90 Newton
* steps, more than the 50 that a DC sweep point is given by default. At the
* default reltol of 1e-3 ngspice accepted points of that sweep at which an
* unselected cell's isolbox edge junction sat past its 9.7 V breakdown, with W1
* near -4.6 V and the cell sinking about 3 mA; 1e-4 rejects them (samples 9, 19
* and 37 at tt).
.option itl2=300 reltol=1e-4

.control
set wr_vecnames
set wr_singlescale
dc vstep 0 16 0.5
let i_ldn = -i(vldn)
wrdata dnl_sweep.txt i_ldn

let i_bias_ma = 1000 * i_ldn[0]
print i_bias_ma
.endc

.end
