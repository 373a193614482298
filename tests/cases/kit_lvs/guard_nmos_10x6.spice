.subckt guard_nmos_10x6 d g s vss
MM1 d g s vss sg13_hv_nmos w=2u l=1u ng=1 m=1
.ends
