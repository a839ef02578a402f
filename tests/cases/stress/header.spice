* ------------------------------------------------------------------
* header.spice   stand-in devices, wells and tt load
* ------------------------------------------------------------------
.param vdd=3.3
.param lw=1e-09 rw=0.05
.param vcsel_vknee=1.45 vcsel_rs=1.1 vcsel_cj=2e-12 cpad=2e-13
.param t_width=3e-09 t_period=6e-09 t_edge=5e-11
.param i_unit=0.03 i_bias=0.048

.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 m=1
r1 d s 1k
r2 g b 1meg
.ends sg13_hv_nmos

.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1 m=1
r1 d s 1k
r2 g b 1meg
.ends sg13_hv_pmos

.subckt vcsel_unit_wells w1 w3 w4 vdd vss
r1 w1 vss 1meg
r3 w3 vss 1meg
r4 w4 vss 1meg
.ends vcsel_unit_wells
