* three fingers of one device, one of them with source and drain swapped, and a lone switch
.subckt cell D G S B EN
X0 D G S B sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=8u l=2u pre_layout=0
X1 S G D B sg13_hv_pmos ad=5p pd=6u as=7p ps=8u w=8u l=2u pre_layout=0
X2 D G S B sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=8u l=2u pre_layout=0
X3 D EN S B sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=2u l=0.45u pre_layout=0
X4 D S cap_cmim l=11.5u w=11.5u
C0 D S 1.5f
.ends cell
