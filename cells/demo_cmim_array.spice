* demo_cmim_array, written by taivo/blocks/primitives.py
.subckt demo_cmim_array PLUS MINUS VSS
XC1 PLUS MINUS cap_cmim w=28.8u l=28.8u
XC2 PLUS MINUS cap_cmim w=28.8u l=28.8u
XC3 PLUS MINUS cap_cmim w=28.8u l=28.8u
XC4 PLUS MINUS cap_cmim w=28.8u l=28.8u
XC5 PLUS MINUS cap_cmim w=28.8u l=28.8u
XC6 PLUS MINUS cap_cmim w=28.8u l=28.8u
XC7 PLUS MINUS cap_cmim w=28.8u l=28.8u
XC8 PLUS MINUS cap_cmim w=28.8u l=28.8u
XC9 PLUS MINUS cap_cmim w=28.8u l=28.8u
XC10 PLUS MINUS cap_cmim w=28.8u l=28.8u
XC11 PLUS MINUS cap_cmim w=28.8u l=28.8u
XC12 PLUS MINUS cap_cmim w=28.8u l=28.8u
XC13 PLUS MINUS cap_cmim w=28.8u l=28.8u
XC14 PLUS MINUS cap_cmim w=28.8u l=28.8u
XC15 PLUS MINUS cap_cmim w=28.8u l=28.8u
XC16 PLUS MINUS cap_cmim w=28.8u l=28.8u
.ends demo_cmim_array
