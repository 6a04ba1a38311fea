* write of a node that does not exist
v1 in 0 1
r1 in 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata missing_vector.txt v(nothere)
.endc
.end
