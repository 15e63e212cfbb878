resistor divider
V1 in 0 dc 1
R1 in mid 1k
R2 mid 0 1k

.control
set num_threads=1
dc V1 0 2 0.25
write divider_bin.raw v(in) v(mid) i(V1)
set filetype=ascii
write divider_ascii.raw v(in) v(mid) i(V1)
.endc
.end
