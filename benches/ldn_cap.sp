ldn_cap
* ------------------------------------------------------------------
* ldn_cap.sp   small-signal capacitance of LDN on 16 idle unit cells
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supplies and LDN at its idle level
* ------------------------------------------------------------------
.param v_idle = {vdd - vcsel_vknee - vcsel_rs * i_bias}

vvdd    vdd      0        {vdd}
vvddb   vddb     0        {vdd}
vldn    ldn      0        dc {v_idle} ac 1
+ pwl(0 {v_idle} 1n {v_idle} 2n {v_idle + 0.1} 3n {v_idle + 0.1})
cpad    ldn      0        {cpad}

* ------------------------------------------------------------------
* Cells in the precharge phase
* ------------------------------------------------------------------
* M1 and M3 off, M4 on, M5 on, M6 off, M2 off
vg1     g1       0        0
vg2     g2       0        0
vg3     g3       0        0
vg4     g4       0        {vdd}
vg5     g5       0        0
vg6     g6       0        0

xu1     ldn vdd vddb 0 g1 g2 g3 g4 g5 g6 vcsel_unit
xu2     ldn vdd vddb 0 g1 g2 g3 g4 g5 g6 vcsel_unit
xu3     ldn vdd vddb 0 g1 g2 g3 g4 g5 g6 vcsel_unit
xu4     ldn vdd vddb 0 g1 g2 g3 g4 g5 g6 vcsel_unit
xu5     ldn vdd vddb 0 g1 g2 g3 g4 g5 g6 vcsel_unit
xu6     ldn vdd vddb 0 g1 g2 g3 g4 g5 g6 vcsel_unit
xu7     ldn vdd vddb 0 g1 g2 g3 g4 g5 g6 vcsel_unit
xu8     ldn vdd vddb 0 g1 g2 g3 g4 g5 g6 vcsel_unit
xu9     ldn vdd vddb 0 g1 g2 g3 g4 g5 g6 vcsel_unit
xu10    ldn vdd vddb 0 g1 g2 g3 g4 g5 g6 vcsel_unit
xu11    ldn vdd vddb 0 g1 g2 g3 g4 g5 g6 vcsel_unit
xu12    ldn vdd vddb 0 g1 g2 g3 g4 g5 g6 vcsel_unit
xu13    ldn vdd vddb 0 g1 g2 g3 g4 g5 g6 vcsel_unit
xu14    ldn vdd vddb 0 g1 g2 g3 g4 g5 g6 vcsel_unit
xu15    ldn vdd vddb 0 g1 g2 g3 g4 g5 g6 vcsel_unit
xu16    ldn vdd vddb 0 g1 g2 g3 g4 g5 g6 vcsel_unit

* ------------------------------------------------------------------
* Capacitance at 10 MHz and from a slow ramp, pad included
* ------------------------------------------------------------------
.control
ac lin 1 10meg 10meg
let c_ldn     = abs(imag(i(vldn))) / (2 * pi * 10e6)
let c_ldn_pf  = 1e12 * c_ldn
print c_ldn_pf

* second reading from a 100 mV ramp over 1 ns
tran 10p 3n
meas tran i_ramp avg i(vldn) from=1.2n to=1.8n
let c_ramp_pf = 1e12 * abs(i_ramp) * 1e-9 / 0.1
print c_ramp_pf
.endc

.end
