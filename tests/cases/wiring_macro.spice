* a macro of two leaves, a and b, with 2.5 fF of wire on its net in
.subckt top in m vss
C0 in vss 3f
C1 in m 1f
C2 xa_inner in 0.5f
C3 in in 4f
C4 m vss 1f
.ends top
