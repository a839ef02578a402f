* demo_strap, written by taivo/blocks/primitives.py
.subckt demo_strap D G VSS
XM1 D G VSS VSS sg13_hv_nmos w=3u l=0.6u ng=1 m=24
.ends demo_strap
