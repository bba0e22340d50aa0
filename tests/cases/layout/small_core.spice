* small lna_core for the layout reader
.subckt other a b
r1 a b 1k
.ends other

.subckt lna_core b1 e1 c1 c2 out vcc vss
+ ref1 refs refl1 refl2 refl4 sbias
xq1_00  q1c    base1  e1     vss    npn13G2 Nx=2
xq1_01  q1c    base1  e1     vss    npn13G2 Nx=2   $ second device
xrf1    ref1   base1  vss    rppd w=1u
+ l=6.65u b=0
xcin    b1     base1  cap_cmim w=51.64u l=51.64u
xcwb    base1  vss    cparasitic c=20f
.ends lna_core
