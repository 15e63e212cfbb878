rc filter in batch mode
V1 in 0 ac 1 pulse(0 1 1u 1n 1n 1 2)
R1 in mid 1k
R2 mid 0 1k
C1 mid 0 1n

.ac dec 10 1k 10meg
.tran 5n 8u
.end
