* demo_mirror, written by taivo/blocks/primitives.py
.subckt demo_mirror IN OUT VSS
XMREF IN IN VSS VSS sg13_hv_nmos w=8u l=2u ng=1 m=2
XMOUT OUT IN VSS VSS sg13_hv_nmos w=8u l=2u ng=1 m=16
XMDUMMY VSS VSS VSS VSS sg13_hv_nmos w=8u l=2u ng=1 m=4
.ends demo_mirror
