pulse
* ------------------------------------------------------------------
* pulse.sp   four-pulse trains of the driver at codes 8, 12 and 16
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Code and firing map
* ------------------------------------------------------------------
* n_b(k) of the sizing model (python -m taivo.sizing map) is 8, 11 and 16 cells
* at codes 8, 12 and 16. The schematic fires 6 at code 8, chosen on this bench
* at tt, ss_hot and ff_cold (VCSEL driver, section 4), and the model's 11 and 16
* at codes 12 and 16. tests/test_pulse_train.py holds these values.
.param code   = 16
.param boost  = 1
.param nb_8   = 6
.param nb_12  = 11
.param nb_16  = 16

* signoff's --at finds only a parameter that stands alone in braces
.param fire_8  = {nb_8}
.param fire_12 = {nb_12}
.param fire_16 = {nb_16}
.param nfired = {boost * (code == 16 ? fire_16 : (code == 12 ? fire_12 : fire_8))}

* ------------------------------------------------------------------
* Load
* ------------------------------------------------------------------
.model vcsel_m vcsel vknee={vcsel_vknee} rs={vcsel_rs} cj={vcsel_cj}

vanode  anode    0        {vdd}
nlaser  anode    cathode  vcsel_m
vwire   cathode  wire     0
rwire   wire     bond     {rw}
lwire   bond     ldn      {lw}
cpad    ldn      0        {cpad}

* ------------------------------------------------------------------
* Supplies, references and the pulse train
* ------------------------------------------------------------------
* IREF and IBIAS feed the driver's 1:8 and 1:13 mirror references
.param t_on   = 0.5n
.param pulses = {n_pulses}
.param t_stop = {t_on + pulses * t_period}

vvdd    vdd      0        {vdd}
vvddb   vddb     0        {vdd}
iref    vdd      iref     {i_unit / 8}
ibias   vdd      ibias    {i_bias / 13}
ven     en       0        pulse(0 {vdd} {t_on} {t_edge} {t_edge} {t_width - t_edge} {t_period})

* ------------------------------------------------------------------
* Cell enables, thermometer codes
* ------------------------------------------------------------------
.subckt enables sel bst params: index=0
vsel    sel      0        {vdd * (code > index)}
vbst    bst      0        {vdd * (nfired > index)}
.ends enables

xen0   sel0 bst0 enables index=0
xen1   sel1 bst1 enables index=1
xen2   sel2 bst2 enables index=2
xen3   sel3 bst3 enables index=3
xen4   sel4 bst4 enables index=4
xen5   sel5 bst5 enables index=5
xen6   sel6 bst6 enables index=6
xen7   sel7 bst7 enables index=7
xen8   sel8 bst8 enables index=8
xen9   sel9 bst9 enables index=9
xen10  sel10 bst10 enables index=10
xen11  sel11 bst11 enables index=11
xen12  sel12 bst12 enables index=12
xen13  sel13 bst13 enables index=13
xen14  sel14 bst14 enables index=14
xen15  sel15 bst15 enables index=15

xdut    vdd vddb 0 ldn en
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ bst0 bst1 bst2 bst3 bst4 bst5 bst6 bst7 bst8 bst9 bst10 bst11 bst12 bst13 bst14 bst15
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

.tran 5p {t_stop} 0 10p

* ------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
set train = ( v(en) i(vwire) v(ldn) v(anode) v(cathode) i(vvddb) v(xdut.xu0.ns) )

* VDDB split: train_post writes a script that sets split to the plates of xu0's
* Cb and PSP's terminal currents of every device on VDDB in this run's cells, so
* that a device added or renamed is probed without an edit here
shell env PYTHONPATH=$ROOT python3 -m taivo.sim.train_post probes vddb_probes.cmd
source vddb_probes.cmd

* code 16, boost on
save $train $split
run
wrdata train_on_16.txt $train $split

* code 16, BST all low (reset drops the saves)
alterparam boost=0
reset
save $train
run
wrdata train_off_16.txt $train

* codes 12 and 8, boost on
alterparam boost=1
alterparam code=12
reset
save $train
run
wrdata train_on_12.txt $train

alterparam code=8
reset
save $train
run
wrdata train_on_8.txt $train
.endc

.end
