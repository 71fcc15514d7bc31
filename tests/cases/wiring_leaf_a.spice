* leaf a: its port p is the macro's net n
.subckt a p vss
C0 p vss 1.5f
C1 p inner 0.5f
.ends a
