unit_sink
* ------------------------------------------------------------------
* unit_sink.sp   DC sink current of one unit cell against LDN
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supplies and mirror reference
* ------------------------------------------------------------------
vvdd    vdd      0        {vdd}
vvddb   vddb     0        {vdd}
vldn    ldn      0        1.0

* reference at 1/100 of M2's 1200 um, as in unit_pulse
iref    vdd      gref     {i_unit / 100}
xmref   gref     gref 0 0 sg13_hv_nmos w=12u l=0.6u ng=1

* ------------------------------------------------------------------
* Unit cell in the drive phase, boost idle
* ------------------------------------------------------------------
vg1     g1       0        {vdd}
vg3     g3       0        0
vg4     g4       0        {vdd}
vg5     g5       0        0
vg6     g6       0        0
xdut    ldn vdd vddb 0 g1 gref g3 g4 g5 g6 vcsel_unit
xwells  xdut.w1 xdut.w3 xdut.w4 vdd 0 vcsel_unit_wells
.nodeset v(xdut.w1)=0 v(xdut.w3)=0 v(xdut.w4)=0

* ------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------
.control
dc vldn 0 1.5 0.05
let sink          = -i(vldn)
let i_sink_ma_0v4 = 1000 * sink[8]
let i_sink_ma_0v6 = 1000 * sink[12]
let i_sink_ma_0v8 = 1000 * sink[16]
let i_sink_ma_1v0 = 1000 * sink[20]
let i_sink_ma_1v5 = 1000 * sink[30]
let v_m1_mv_1v0   = 1000 * (v(ldn)[20] - v(xdut.ns)[20])
print i_sink_ma_0v4 i_sink_ma_0v6 i_sink_ma_0v8 i_sink_ma_1v0 i_sink_ma_1v5 v_m1_mv_1v0
.endc

.end
