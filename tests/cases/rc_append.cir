rc filter with appended plots
V1 in 0 ac 1 pulse(0 1 1u 1n 1n 1 2)
R1 in mid 1k
R2 mid 0 1k
C1 mid 0 1n

.control
set num_threads=1
dc V1 0 2 0.5
write rc_append.raw v(mid)
set appendwrite
tran 5n 8u
write rc_append.raw v(in) v(mid)
ac dec 10 1k 10meg
write rc_append.raw v(mid)
.endc
.end
