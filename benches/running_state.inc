* SOLVER GUESS
* Every operating point starts its iterations from the start-up's comparator at rest, as it is in a
* running reference. Solved from nothing, one operating point of the extracted core (-15 C, 1.89 V)
* ended with inject at 2.97 V, above the supply, where no device of the circuit can hold it.
.nodeset v(xiref.xstartup.inject)=0
