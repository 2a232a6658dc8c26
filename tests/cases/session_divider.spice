Divider for the ngspice session tests
* 1 V across a 1 kohm load, a parameter that a session alters
.param rload=1k
V1 a 0 1
R1 a 0 {rload}
.control
set num_threads=1
save i(v1)
op
echo "divider current $&i(v1)"
.endc
.end
