* two fingers of one device sharing a drain, and a third of another width
.subckt cell D G S B
X0 D G S B sg13_hv_nmos ad=0.2p pd=1u as=0.6p ps=3u w=2u l=0.5u pre_layout=0
X1 S G D B sg13_hv_nmos ad=0.4p pd=2u as=0.2p ps=1u w=2u l=0.5u pre_layout=0
X2 D G S B sg13_hv_nmos ad=0.3p pd=1u as=0.3p ps=1u w=3u l=0.5u pre_layout=0
C0 D S 1f
.ends
