* demo_ntap_ring, written by taivo/blocks/primitives.py
.subckt demo_ntap_ring D G VDD
XM1 D G VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=4
.ends demo_ntap_ring
