model bench case: runs cleanly but writes no file
r1 a 0 1k
v1 a 0 dc 1 ac 1
.control
ac dec 10 1e6 1e9
.endc
.end
