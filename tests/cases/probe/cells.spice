* The cells of bench cmloop
.subckt inner a b en
XM1 b en a 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
.ends
.subckt top vdd vss out cmm_ok
+ en
xcm1 out cmm vdd vss amp
xscm cmm cmc en
+ vdd vss inner
xtwo cmm cmm en inner
.ends
.subckt other x
xscm cmm cmc en inner
.ends
