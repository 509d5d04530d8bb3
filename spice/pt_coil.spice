.subckt pt_coil A B l=0.347n q=30 f0=2.4g
L1 A N1 {l}
R1 N1 B {2*3.14159265*f0*l/q}    ; series loss from Q at the carrier
.ends pt_coil
