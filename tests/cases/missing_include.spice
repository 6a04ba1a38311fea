* include file that does not exist
.include missing_models.spice
v1 in 0 1
r1 in 0 1k
.op
.end
