* demo_ptap_ring, written by taivo/blocks/primitives.py
.subckt demo_ptap_ring D G VSS
XM1 D G VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=4
.ends demo_ptap_ring
