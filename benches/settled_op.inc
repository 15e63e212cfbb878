* OPERATING POINTS THAT HAVE SETTLED
* Control line, included in the .control block of every bench. When plain iteration, gmin stepping
* and source stepping all fail, ngspice finishes an operating point with a transient from power-on.
* By default that transient lasts 10 us, less than the reference takes to start (up to 32 us), so
* the point it returned was a snapshot of the start-up (doc/failures/false_operating_points.rst).
* 2 ms in steps of 1 us lets the loop settle first.
optran 1 1 1 1u 2m 0
