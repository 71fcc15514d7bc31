model bench case: an unknown model, which ngspice reports as an error
r1 a 0 1k
m1 a a 0 0 no_such_model w=1u l=1u
v1 a 0 dc 1 ac 1
.control
ac dec 10 1e6 1e9
wrdata case.txt v(a)
.endc
.end
