.subckt cell D G S B
X0 D G S B sg13_hv_nmos ad=0.2p pd=1u as=0.6p ps=3u w=2x l=0.5u
.ends
