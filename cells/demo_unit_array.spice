* demo_unit_array, written by taivo/blocks/primitives.py
.subckt demo_unit_array G VSS D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16
XMU1 D1 G VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=4
XMU2 D2 G VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=4
XMU3 D3 G VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=4
XMU4 D4 G VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=4
XMU5 D5 G VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=4
XMU6 D6 G VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=4
XMU7 D7 G VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=4
XMU8 D8 G VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=4
XMU9 D9 G VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=4
XMU10 D10 G VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=4
XMU11 D11 G VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=4
XMU12 D12 G VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=4
XMU13 D13 G VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=4
XMU14 D14 G VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=4
XMU15 D15 G VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=4
XMU16 D16 G VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=4
XMDUMMY VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=8
.ends demo_unit_array
