Resistor noise temperature and noisy=0 in .noise
vsource a 0    dc 0 ac 1
rhot    a b    50 temp=16.85
rquiet  b 0    50 noisy=0
.control
noise v(b) vsource lin 1 1e6 1e6 1
print onoise_spectrum onoise_rhot
.endc
.end
