unit_pulse
* ------------------------------------------------------------------
* unit_pulse.sp   one boosted pulse on 16 unit cells
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Code and boost
* ------------------------------------------------------------------
.param code     = 16
.param nfired   = 16
.param boost    = 1
.param edge_run = 0

* ------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------
.param t_on     = 0.3n
.param t_drv    = 50p
.param t_slew   = 50p
.param t_m6     = 50p
.param t_b      = 100p
.param t_look   = 0.6n

* G6 rises over 200 ps, which holds the largest V(LDN) - V(B) to 2.75 V at code
* 16 and 3.01 V at code 4 (signoff sim signoff/vcsel_driver.toml unit_pulse
* --corner tt --schematic). At 100 ps it reaches 3.70 V at code 16 (the same
* with --at t_g6=100p).
.param t_g6     = 200p

* M1 turns off over 1.5 ns. At 300 ps the wire drives LDN up to 6.8 V (signoff
* sim signoff/vcsel_driver.toml unit_pulse --corner tt --schematic --at
* t_g1fall=300p).
.param t_g1fall = 1.5n

* M1 waits until LDN is back above VSS. Turned on earlier, it lets VSS feed
* LDN through M2, and turned on later, it lets the wire current charge LDN up
* by volts before M1 takes over (make sweep-t-m1). signoff's --at finds only a
* parameter that stands alone in braces, hence m1_wait.
.param t_m1     = 350p
.param m1_wait  = {t_m1}

.param t_off    = {t_on + t_width}
.param t_m1on   = {t_on + t_drv + boost * m1_wait}
.param t_m1off  = {t_off + t_drv + t_b}
.param t_m6off  = {t_m1off + t_g1fall}
.param t_m5on   = {t_m6off + t_g6}
.param t_stop   = {edge_run ? t_on + t_look : t_off + 2.5n}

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
ibias   ldn      0        {i_bias}

* ------------------------------------------------------------------
* Supplies and mirror reference
* ------------------------------------------------------------------
vvdd    vdd      0        {vdd}
vvddb   vddb     0        {vdd}
iref    vdd      gref     {i_unit / 100}
xmref   gref     gref 0 0 sg13_hv_nmos w=12u l=0.6u ng=1

* Stiffen the mirror gate line. On the bare 12u reference the sixteen M2
* gates rise by 0.28 V when NS steps up, and each cell settles near 52 mA
* (signoff sim signoff/vcsel_driver.toml unit_pulse --corner tt --schematic
* --at c_gref=1e-15).
.param c_gref   = 1n
cgref   gref     0        {c_gref}

* ------------------------------------------------------------------
* Gate timing, 0 idle and 1 active
* ------------------------------------------------------------------
ven     en  0  pwl(0 0 {t_on} 0 {t_on + t_edge} 1 {t_off} 1 {t_off + t_edge} 0)
vk1     k1  0  pwl(0 0 {t_m1on} 0 {t_m1on + t_slew} 1 {t_m1off} 1 {t_m1off + t_g1fall} 0)
vk4     k4  0  pwl(0 0 {t_on + t_drv} 0 {t_on + t_drv + t_slew} 1 {t_off + t_drv} 1 {t_off + t_drv + t_slew} 0)
vk5     k5  0  pwl(0 0 {t_on + t_drv} 0 {t_on + t_drv + t_slew} 1 {t_m5on} 1 {t_m5on + t_slew} 0)
vk6     k6  0  pwl(0 0 {t_on + t_drv + t_m6} 0 {t_on + t_drv + t_m6 + t_g6} 1 {t_m6off} 1 {t_m6off + t_g6} 0)

* ------------------------------------------------------------------
* Unit cell and its gate drive
* ------------------------------------------------------------------
.subckt unit_slot ldn vdd vddb vss gref k1 k4 k5 k6 params: index=1
.param enable = {index <= code}
.param fire   = {boost * enable * (index <= nfired)}

xdut    ldn vdd vddb vss g1 g2 g3 g4 g5 g6 vcsel_unit

* isolbox junctions of the isolated wells, which the extraction lacks
xwells  xdut.w1 xdut.w3 xdut.w4 vdd vss vcsel_unit_wells

* off at the lower of VSS and the negative terminal
bg1     g1  vss  v = {enable} * v(k1) * v(vdd) + (1 - {enable} * v(k1)) * min(0, v(ldn))
bg3     g3  vss  v = (1 - {fire}) * min(0, v(ldn))
bg4     g4  vss  v = {fire} * v(k4) * min(0, v(xdut.b)) + (1 - {fire} * v(k4)) * v(vdd)
bg5     g5  vss  v = {fire} * v(k5) * v(vddb)
bg6     g6  vss  v = {fire} * v(k6) * v(vddb)

* mirror, or VSS when disabled
rg2on   gref g2   {enable ? 1 : 1e12}
rg2off  g2   vss  {enable ? 1e12 : 1}
.ends unit_slot

xslot1  ldn vdd vddb 0 gref k1 k4 k5 k6 unit_slot index=1
xslot2  ldn vdd vddb 0 gref k1 k4 k5 k6 unit_slot index=2
xslot3  ldn vdd vddb 0 gref k1 k4 k5 k6 unit_slot index=3
xslot4  ldn vdd vddb 0 gref k1 k4 k5 k6 unit_slot index=4
xslot5  ldn vdd vddb 0 gref k1 k4 k5 k6 unit_slot index=5
xslot6  ldn vdd vddb 0 gref k1 k4 k5 k6 unit_slot index=6
xslot7  ldn vdd vddb 0 gref k1 k4 k5 k6 unit_slot index=7
xslot8  ldn vdd vddb 0 gref k1 k4 k5 k6 unit_slot index=8
xslot9  ldn vdd vddb 0 gref k1 k4 k5 k6 unit_slot index=9
xslot10 ldn vdd vddb 0 gref k1 k4 k5 k6 unit_slot index=10
xslot11 ldn vdd vddb 0 gref k1 k4 k5 k6 unit_slot index=11
xslot12 ldn vdd vddb 0 gref k1 k4 k5 k6 unit_slot index=12
xslot13 ldn vdd vddb 0 gref k1 k4 k5 k6 unit_slot index=13
xslot14 ldn vdd vddb 0 gref k1 k4 k5 k6 unit_slot index=14
xslot15 ldn vdd vddb 0 gref k1 k4 k5 k6 unit_slot index=15
xslot16 ldn vdd vddb 0 gref k1 k4 k5 k6 unit_slot index=16

* An operating point from scratch can leave W1 near -4.5 V, so the wells
* start at VSS.
.nodeset v(xslot1.xdut.w1)=0 v(xslot1.xdut.w3)=0 v(xslot1.xdut.w4)=0
+ v(xslot2.xdut.w1)=0 v(xslot2.xdut.w3)=0 v(xslot2.xdut.w4)=0
+ v(xslot3.xdut.w1)=0 v(xslot3.xdut.w3)=0 v(xslot3.xdut.w4)=0
+ v(xslot4.xdut.w1)=0 v(xslot4.xdut.w3)=0 v(xslot4.xdut.w4)=0
+ v(xslot5.xdut.w1)=0 v(xslot5.xdut.w3)=0 v(xslot5.xdut.w4)=0
+ v(xslot6.xdut.w1)=0 v(xslot6.xdut.w3)=0 v(xslot6.xdut.w4)=0
+ v(xslot7.xdut.w1)=0 v(xslot7.xdut.w3)=0 v(xslot7.xdut.w4)=0
+ v(xslot8.xdut.w1)=0 v(xslot8.xdut.w3)=0 v(xslot8.xdut.w4)=0
+ v(xslot9.xdut.w1)=0 v(xslot9.xdut.w3)=0 v(xslot9.xdut.w4)=0
+ v(xslot10.xdut.w1)=0 v(xslot10.xdut.w3)=0 v(xslot10.xdut.w4)=0
+ v(xslot11.xdut.w1)=0 v(xslot11.xdut.w3)=0 v(xslot11.xdut.w4)=0
+ v(xslot12.xdut.w1)=0 v(xslot12.xdut.w3)=0 v(xslot12.xdut.w4)=0
+ v(xslot13.xdut.w1)=0 v(xslot13.xdut.w3)=0 v(xslot13.xdut.w4)=0
+ v(xslot14.xdut.w1)=0 v(xslot14.xdut.w3)=0 v(xslot14.xdut.w4)=0
+ v(xslot15.xdut.w1)=0 v(xslot15.xdut.w3)=0 v(xslot15.xdut.w4)=0
+ v(xslot16.xdut.w1)=0 v(xslot16.xdut.w3)=0 v(xslot16.xdut.w4)=0

.tran 5p {t_stop}

* ------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames

* code 16, boost on
run
wrdata pulse_on.txt v(en) i(vwire) v(ldn) v(xslot1.xdut.b) v(xslot1.xdut.a) v(xslot1.xdut.ns) v(gref)

* code 16, BST all low
alterparam boost=0
reset
run
wrdata pulse_off.txt v(en) i(vwire) v(ldn) v(xslot1.xdut.b) v(xslot1.xdut.a) v(xslot1.xdut.ns) v(gref)

* boost start at codes 8 and 4
alterparam boost=1
alterparam edge_run=1
alterparam code=8
alterparam nfired=4
reset
run
wrdata edge_8.txt v(en) i(vwire) v(ldn) v(xslot1.xdut.b) v(xslot1.xdut.a) v(xslot1.xdut.ns) v(gref)

alterparam code=4
alterparam nfired=1
reset
run
wrdata edge_4.txt v(en) i(vwire) v(ldn) v(xslot1.xdut.b) v(xslot1.xdut.a) v(xslot1.xdut.ns) v(gref)
.endc

.end
