* ------------------------------------------------------------------
* driver.spice   two stand-in slices for the stress tests
* ------------------------------------------------------------------
.subckt vcsel_slice LDN VDD VDDB VSS EN SEL BST H GM
XM1 LDN EN NS W1 sg13_hv_nmos w=20u l=0.6u ng=1 m=24
XM2 NS GM VSS VSS sg13_hv_nmos w=20u l=0.6u ng=1 m=16
XM3 LDN BST VSS W3 sg13_hv_nmos w=20u l=0.6u ng=1 m=30
XM4 H SEL VSS W4 sg13_hv_nmos w=10u l=0.6u ng=1 m=2
XM5 H EN VDDB VDD sg13_hv_pmos w=10u l=0.5u ng=1 m=6
.ends vcsel_slice

.subckt vcsel_driver VDD VDDB VSS LDN EN SEL[0] SEL[1] BST[0] BST[1] IREF IBIAS
XMREF IREF IREF VSS VSS sg13_hv_nmos w=20u l=0.6u ng=1 m=2
XMBREF IBIAS IBIAS VSS VSS sg13_hv_nmos w=20u l=0.6u ng=1 m=2
XU0 LDN VDD VDDB VSS EN SEL[0] BST[0] H IREF vcsel_slice
XU1 LDN VDD VDDB VSS EN SEL[1] BST[1] H IREF vcsel_slice
.ends vcsel_driver
