* vcsel_driver, written by taivo/blocks/vcsel_driver.py from vcsel_driver.toml

.subckt vcsel_slice LDN VDD VDDB VSS EN SEL BST H H2 GM VF VNS
XM1 LDN G1 NS W1 sg13_hv_nmos w=20u l=0.6u ng=1 m=24
XM2 NS G2 VSS VSS sg13_hv_nmos w=20u l=0.6u ng=1 m=16
XM3 LDN G3 B W3 sg13_hv_nmos w=20u l=0.6u ng=1 m=30
XM4 B G4 VSS W4 sg13_hv_nmos w=10u l=0.6u ng=1 m=3
XM5 A G5 VDDB VDDB sg13_hv_pmos w=10u l=0.5u ng=1 m=12
XM6 A G6 VSS VSS sg13_hv_nmos w=20u l=0.6u ng=1 m=12
XMB1A LDN NS W1 W1 sg13_hv_nmos w=1u l=0.6u ng=1 m=4
XMB1B NS LDN W1 W1 sg13_hv_nmos w=1u l=0.6u ng=1 m=4
XMB3A LDN B W3 W3 sg13_hv_nmos w=1u l=0.6u ng=1 m=4
XMB3B B LDN W3 W3 sg13_hv_nmos w=1u l=0.6u ng=1 m=4
XMB4A B VSS W4 W4 sg13_hv_nmos w=1u l=0.6u ng=1 m=4
XMB4B VSS B W4 W4 sg13_hv_nmos w=1u l=0.6u ng=1 m=4
XCB A B cap_cmim w=44u l=44u
XNFPA FN0 EN VDD VDD sg13_hv_pmos w=12u l=0.5u ng=1 m=1
XNFPB FN0 BST VDD VDD sg13_hv_pmos w=12u l=0.5u ng=1 m=1
XNFNA FN0 EN NF_x VSS sg13_hv_nmos w=12u l=0.6u ng=1 m=1
XNFNB NF_x BST VSS VSS sg13_hv_nmos w=12u l=0.6u ng=1 m=1
XIFP F FN0 VDD VDD sg13_hv_pmos w=12u l=0.5u ng=1 m=2
XIFN F FN0 VSS VSS sg13_hv_nmos w=12u l=0.6u ng=1 m=1
XIFNP FN F VDD VDD sg13_hv_pmos w=16u l=0.5u ng=1 m=3
XIFNN FN F VSS VSS sg13_hv_nmos w=12u l=0.6u ng=1 m=2
XNDPA D1N H VDD VDD sg13_hv_pmos w=15u l=0.5u ng=1 m=2
XNDPB D1N SEL VDD VDD sg13_hv_pmos w=15u l=0.5u ng=1 m=2
XNDPC D1N EN VDD VDD sg13_hv_pmos w=15u l=0.5u ng=1 m=2
XNDNA D1N H ND_x VSS sg13_hv_nmos w=18u l=0.6u ng=1 m=5
XNDNB ND_x SEL ND_y VSS sg13_hv_nmos w=18u l=0.6u ng=1 m=5
XNDNC ND_y EN VSS VSS sg13_hv_nmos w=18u l=0.6u ng=1 m=5
XIE1P FE FN VDD VDD sg13_hv_pmos w=12u l=0.5u ng=1 m=2
XIE1N FE FN VSS VSS sg13_hv_nmos w=12u l=0.6u ng=1 m=1
XIE2P FNE FE VDD VDD sg13_hv_pmos w=16u l=0.5u ng=1 m=3
XIE2N FNE FE VSS VSS sg13_hv_nmos w=12u l=0.6u ng=1 m=2
XIG6P G6 FNE VDDB VDDB sg13_hv_pmos w=10u l=0.5u ng=1 m=6
XIG6N G6 FNE VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1 m=2
XNG5PA G5 FN VDDB VDDB sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XNG5PB G5 FNE VDDB VDDB sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XNG5NA G5 FN NG5_x VSS sg13_hv_nmos w=10u l=0.6u ng=1 m=1
XNG5NB NG5_x FNE VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1 m=1
XMWA WG LDN VSS WG sg13_hv_nmos w=1u l=0.6u ng=1 m=2
XMWB WG VSS LDN WG sg13_hv_nmos w=1u l=0.6u ng=1 m=2
XID4P D4 F VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1 m=2
XID4N D4 F VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1 m=2
XCC4 D4 G4 cap_cmim w=8u l=8u
XMR4 G4 VSS D4 D4 sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMF4 G4 VSS B W4 sg13_hv_nmos w=10u l=0.6u ng=1 m=2
XMK3 G3 LDN VSS WG sg13_hv_nmos w=1u l=2u ng=1 m=1
XMF3 G3 B LDN WG sg13_hv_nmos w=4u l=0.6u ng=1 m=1
XMH3 G3 KH VSS WG sg13_hv_nmos w=10u l=0.6u ng=1 m=30
XIBNP BN BST VDD VDD sg13_hv_pmos w=12u l=0.5u ng=1 m=1
XIBNN BN BST VSS VSS sg13_hv_nmos w=6u l=0.6u ng=1 m=1
XIBBP BB BN VDD VDD sg13_hv_pmos w=12u l=0.5u ng=1 m=1
XIBBN BB BN VSS VSS sg13_hv_nmos w=6u l=0.6u ng=1 m=1
XMRH KH VSS BB BB sg13_hv_pmos w=10u l=0.5u ng=1 m=4
XMFH KH VSS G3 WG sg13_hv_nmos w=1u l=2u ng=1 m=1
XID1P D1 D1N VDD VDD sg13_hv_pmos w=20u l=0.5u ng=1 m=12
XID1N D1 D1N DQ VSS sg13_hv_nmos w=20u l=0.6u ng=1 m=1
XID1C DQ GM VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1 m=2
XMR1 G1 VSS D1 D1 sg13_hv_pmos w=10u l=0.5u ng=1 m=24
XMG1 G1 VSS LDN WG sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMK1 G1 KO VSS WG sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMRK KO VSS D1N D1N sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMFK KO VSS G1 WG sg13_hv_nmos w=4u l=0.6u ng=1 m=1
XCKO D1N KO cap_cmim w=12u l=12u
XNEPA EN2 H2 VDD VDD sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XNEPB EN2 SEL VDD VDD sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XNENA EN2 H2 NE_x VSS sg13_hv_nmos w=20u l=0.6u ng=1 m=2
XNENB NE_x SEL VSS VSS sg13_hv_nmos w=20u l=0.6u ng=1 m=2
XIEP E EN2 VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1 m=8
XIEN E EN2 EQ VSS sg13_hv_nmos w=10u l=0.6u ng=1 m=1
XIEC EQ GM VSS VSS sg13_hv_nmos w=5u l=0.6u ng=1 m=1
XMS2F E VF G2 VSS sg13_hv_nmos w=20u l=0.6u ng=1 m=2
XMS2C D1N VF D1N VSS sg13_hv_nmos w=20u l=0.6u ng=1 m=2
XMS2S G2 GM VSS VSS sg13_hv_nmos w=5u l=0.6u ng=1 m=2
XMHN NS EN2 VNS VSS sg13_hv_nmos w=10u l=0.6u ng=1 m=1
.ends vcsel_slice

.subckt vcsel_bias LDN VDD VSS EN BST H GB
XM1 LDN G1 NS W1 sg13_hv_nmos w=20u l=0.6u ng=1 m=26
XM2 NS GB VSS VSS sg13_hv_nmos w=20u l=0.6u ng=1 m=26
XMB1A LDN NS W1 W1 sg13_hv_nmos w=1u l=0.6u ng=1 m=4
XMB1B NS LDN W1 W1 sg13_hv_nmos w=1u l=0.6u ng=1 m=4
XIHP HN H VDD VDD sg13_hv_pmos w=12u l=0.5u ng=1 m=1
XIHN HN H VSS VSS sg13_hv_nmos w=6u l=0.6u ng=1 m=1
XNBPA BW EN VDD VDD sg13_hv_pmos w=12u l=0.5u ng=1 m=1
XNBPB BW BST VDD VDD sg13_hv_pmos w=12u l=0.5u ng=1 m=1
XNBNA BW EN NB_x VSS sg13_hv_nmos w=12u l=0.6u ng=1 m=1
XNBNB NB_x BST VSS VSS sg13_hv_nmos w=12u l=0.6u ng=1 m=1
XIBP BWP BW VDD VDD sg13_hv_pmos w=12u l=0.5u ng=1 m=1
XIBN BWP BW VSS VSS sg13_hv_nmos w=6u l=0.6u ng=1 m=1
XNDPA D1 BWP VDD VDD sg13_hv_pmos w=12u l=0.5u ng=1 m=1
XNDPB D1 HN VDD VDD sg13_hv_pmos w=12u l=0.5u ng=1 m=1
XNDNA D1 BWP ND_x VSS sg13_hv_nmos w=12u l=0.6u ng=1 m=1
XNDNB ND_x HN VSS VSS sg13_hv_nmos w=12u l=0.6u ng=1 m=1
XIDP D1N D1 VDD VDD sg13_hv_pmos w=12u l=0.5u ng=1 m=1
XIDN D1N D1 VSS VSS sg13_hv_nmos w=6u l=0.6u ng=1 m=1
XID1P D1B D1N VDD VDD sg13_hv_pmos w=20u l=0.5u ng=1 m=13
XID1N D1B D1N VSS VSS sg13_hv_nmos w=20u l=0.6u ng=1 m=1
XMWA WG LDN VSS WG sg13_hv_nmos w=1u l=0.6u ng=1 m=2
XMWB WG VSS LDN WG sg13_hv_nmos w=1u l=0.6u ng=1 m=2
XMR1 G1 VSS D1B D1B sg13_hv_pmos w=10u l=0.5u ng=1 m=24
XMG1 G1 VSS LDN WG sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMK1 G1 KO VSS WG sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMRK KO VSS D1N D1N sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMFK KO VSS G1 WG sg13_hv_nmos w=4u l=0.6u ng=1 m=1
XCKO D1N KO cap_cmim w=12u l=12u
.ends vcsel_bias

.subckt vcsel_driver VDD VDDB VSS LDN EN SEL[0] SEL[1] SEL[2] SEL[3] SEL[4] SEL[5] SEL[6] SEL[7] SEL[8] SEL[9] SEL[10] SEL[11] SEL[12] SEL[13] SEL[14] SEL[15] BST[0] BST[1] BST[2] BST[3] BST[4] BST[5] BST[6] BST[7] BST[8] BST[9] BST[10] BST[11] BST[12] BST[13] BST[14] BST[15] IREF IBIAS
XMVF IREF IREF GM VSS sg13_hv_nmos w=20u l=0.6u ng=1 m=8
XMREF GM GM VSS VSS sg13_hv_nmos w=20u l=0.6u ng=1 m=2
XMBREF IBIAS IBIAS VSS VSS sg13_hv_nmos w=20u l=0.6u ng=1 m=2
XCGM GM VSS cap_cmim w=160u l=160u
XCGF IREF VSS cap_cmim w=160u l=160u
XCGB IBIAS VSS cap_cmim w=160u l=160u
XMHR HC EN VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1 m=2
XMHS HC EN HQ VSS sg13_hv_nmos w=10u l=0.6u ng=1 m=4
XMHM HQ GM VSS VSS sg13_hv_nmos w=20u l=0.6u ng=1 m=2
XIHO0P HB0 HC VDD VDD sg13_hv_pmos w=16u l=0.5u ng=1 m=3
XIHO0N HB0 HC VSS VSS sg13_hv_nmos w=12u l=0.6u ng=1 m=2
XIHO1P HB1 HB0 VDD VDD sg13_hv_pmos w=19.2u l=0.5u ng=1 m=10
XIHO1N HB1 HB0 VSS VSS sg13_hv_nmos w=19.2u l=0.6u ng=1 m=5
XIHO2P H HB1 VDD VDD sg13_hv_pmos w=19.692u l=0.5u ng=1 m=39
XIHO2N H HB1 VSS VSS sg13_hv_nmos w=19.2u l=0.6u ng=1 m=20
XMH2R HC2 EN VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1 m=2
XMH2S HC2 EN HQ2 VSS sg13_hv_nmos w=10u l=0.6u ng=1 m=4
XMH2M HQ2 GM VSS VSS sg13_hv_nmos w=15.2u l=0.6u ng=1 m=3
XIH2O0P H2B0 HC2 VDD VDD sg13_hv_pmos w=16u l=0.5u ng=1 m=3
XIH2O0N H2B0 HC2 VSS VSS sg13_hv_nmos w=12u l=0.6u ng=1 m=2
XIH2O1P H2B1 H2B0 VDD VDD sg13_hv_pmos w=19.2u l=0.5u ng=1 m=10
XIH2O1N H2B1 H2B0 VSS VSS sg13_hv_nmos w=19.2u l=0.6u ng=1 m=5
XIH2O2P H2 H2B1 VDD VDD sg13_hv_pmos w=19.2u l=0.5u ng=1 m=20
XIH2O2N H2 H2B1 VSS VSS sg13_hv_nmos w=19.2u l=0.6u ng=1 m=10
XMNSD VNS VNS VSS VSS sg13_hv_nmos w=20u l=0.6u ng=1 m=2
XMNSP VNS VSS VDDB VDDB sg13_hv_pmos w=2u l=2u ng=1 m=1
XCLAMP0 VDD LDN VSS diodevdd_4kv
XCLAMP1 VDD LDN VSS diodevdd_4kv
XBIAS LDN VDD VSS EN BST[0] H IBIAS vcsel_bias
XU0 LDN VDD VDDB VSS EN SEL[0] BST[0] H H2 GM IREF VNS vcsel_slice
XU1 LDN VDD VDDB VSS EN SEL[1] BST[1] H H2 GM IREF VNS vcsel_slice
XU2 LDN VDD VDDB VSS EN SEL[2] BST[2] H H2 GM IREF VNS vcsel_slice
XU3 LDN VDD VDDB VSS EN SEL[3] BST[3] H H2 GM IREF VNS vcsel_slice
XU4 LDN VDD VDDB VSS EN SEL[4] BST[4] H H2 GM IREF VNS vcsel_slice
XU5 LDN VDD VDDB VSS EN SEL[5] BST[5] H H2 GM IREF VNS vcsel_slice
XU6 LDN VDD VDDB VSS EN SEL[6] BST[6] H H2 GM IREF VNS vcsel_slice
XU7 LDN VDD VDDB VSS EN SEL[7] BST[7] H H2 GM IREF VNS vcsel_slice
XU8 LDN VDD VDDB VSS EN SEL[8] BST[8] H H2 GM IREF VNS vcsel_slice
XU9 LDN VDD VDDB VSS EN SEL[9] BST[9] H H2 GM IREF VNS vcsel_slice
XU10 LDN VDD VDDB VSS EN SEL[10] BST[10] H H2 GM IREF VNS vcsel_slice
XU11 LDN VDD VDDB VSS EN SEL[11] BST[11] H H2 GM IREF VNS vcsel_slice
XU12 LDN VDD VDDB VSS EN SEL[12] BST[12] H H2 GM IREF VNS vcsel_slice
XU13 LDN VDD VDDB VSS EN SEL[13] BST[13] H H2 GM IREF VNS vcsel_slice
XU14 LDN VDD VDDB VSS EN SEL[14] BST[14] H H2 GM IREF VNS vcsel_slice
XU15 LDN VDD VDDB VSS EN SEL[15] BST[15] H H2 GM IREF VNS vcsel_slice
.ends vcsel_driver
