* resistor without a value
v1 in 0 1
r1 in 0
.control
set num_threads=1
op
.endc
.end
