* coil: lumped inductor with series loss, Q = 10 at 5.2 GHz
.subckt coil a b l=2n
L1 a mid {l}
R1 mid b {2*3.14159265*5.2e9*l/10}
.ends coil
