* vcsel_unit, written by taivo/blocks/vcsel_unit.py from vcsel_unit.toml
.subckt vcsel_unit LDN VDD VDDB VSS G1 G2 G3 G4 G5 G6
XM1 LDN G1 NS W1 sg13_hv_nmos w=20u l=0.6u ng=1 m=30
XM2 NS G2 VSS VSS sg13_hv_nmos w=20u l=0.6u ng=1 m=60
XM3 LDN G3 B W3 sg13_hv_nmos w=20u l=0.6u ng=1 m=30
XM4 B G4 VSS W4 sg13_hv_nmos w=10u l=0.6u ng=1 m=6
XM5 A G5 VDDB VDDB sg13_hv_pmos w=10u l=0.5u ng=1 m=12
XM6 A G6 VSS VSS sg13_hv_nmos w=20u l=0.6u ng=1 m=16
XMB1A LDN NS W1 W1 sg13_hv_nmos w=1u l=0.6u ng=1 m=4
XMB1B NS LDN W1 W1 sg13_hv_nmos w=1u l=0.6u ng=1 m=4
XMB3A LDN B W3 W3 sg13_hv_nmos w=1u l=0.6u ng=1 m=4
XMB3B B LDN W3 W3 sg13_hv_nmos w=1u l=0.6u ng=1 m=4
XMB4A B VSS W4 W4 sg13_hv_nmos w=1u l=0.6u ng=1 m=4
XMB4B VSS B W4 W4 sg13_hv_nmos w=1u l=0.6u ng=1 m=4
XCB A B cap_cmim w=28.8u l=28.8u
.ends vcsel_unit
