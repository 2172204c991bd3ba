* model_bq2_pex.spice   a small extracted BQ2 for the wiring reader
.subckt dg_bq2 inp inn outp outn f4p f4n f7p f7n c0 c1 c2 c3 vf vss
X0 xp inn net_1 vss sg13_lv_nmos w=2u l=0.18u
cl0 xp vss 20f
cl1 xn vss 22f
cl2 xp xn 3f
cl3 v1p xp 1f
cl4 v1n xn 1f
cl5 v1n xp 2f
cl6 outp f7p 5f
cl7 inp vss 4e-15
cl8 net_1 vss 9f
.ends dg_bq2
