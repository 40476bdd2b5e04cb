* Stop sweep across both T3 edges and the carry from Q = 3 to 4
.param nfirst=28 bins=5 sweepcycle=40n
.include stop_sweep.sp
.end
