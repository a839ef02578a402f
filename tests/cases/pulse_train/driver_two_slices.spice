* ------------------------------------------------------------------
* driver_two_slices.spice   two slices and the NS hold on VDDB
* ------------------------------------------------------------------
.subckt vcsel_slice LDN VDD VDDB VSS EN SEL BST H H2 GM VF VNS
XM3 LDN G3 B W3 sg13_hv_nmos w=20u l=0.6u ng=1 m=30
XM5 A G5 VDDB VDDB sg13_hv_pmos w=10u l=0.5u ng=1 m=6
XM6 A G6 VSS VSS sg13_hv_nmos w=20u l=0.6u ng=1 m=12
XCB A B cap_cmim w=44u l=44u
XIG5P G5 FN VDDB VDDB sg13_hv_pmos w=10u l=0.5u ng=1 m=2
XIG5N G5 FN VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1 m=1
XIG6P G6 FNE VDDB VDDB sg13_hv_pmos w=10u l=0.5u ng=1 m=6
XIG6N G6 FNE VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1 m=2
XMHN NS EN2 VNS VSS sg13_hv_nmos w=10u l=0.6u ng=1 m=1
.ends vcsel_slice

.subckt vcsel_driver VDD VDDB VSS LDN EN SEL[0] SEL[1] BST[0] BST[1] IREF IBIAS
XMNSD VNS VNS VSS VSS sg13_hv_nmos w=20u l=0.6u ng=1 m=2
XMNSP VNS VSS VDDB VDDB sg13_hv_pmos w=2u l=2u ng=1 m=1
XU0 LDN VDD VDDB VSS EN SEL[0] BST[0] H H2 GM IREF VNS vcsel_slice
XU1 LDN VDD VDDB VSS EN SEL[1] BST[1] H H2 GM IREF VNS vcsel_slice
.ends vcsel_driver
