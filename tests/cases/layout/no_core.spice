* no lna_core here
.subckt lna_amp a b vss
xq1 a b vss vss npn13G2 Nx=2
.ends lna_amp
