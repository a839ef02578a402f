* demo_isolbox_ring, written by taivo/blocks/primitives.py
.subckt demo_isolbox_ring D G S W VDD
XM1 D G S W sg13_hv_nmos w=2u l=0.6u ng=1 m=4
.ends demo_isolbox_ring
