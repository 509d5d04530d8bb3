.subckt pt_choke A B l=15n q=30 f0=2.4g
L1 A B {l}                         ; 15 nH keeps the feed resonance with C_DC near 240 MHz
R1 A B {q*2*3.14159265*f0*l}       ; shunt loss from Q at the carrier, 6.8 kohm
.ends pt_choke
