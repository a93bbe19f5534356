* rppd of the supply returns' width, placed after the corner header
iprobe 0 a dc 1m
xres a 0 0 rppd w=20u l=0.5u

.control
op
print v(a)
.endc
.end
