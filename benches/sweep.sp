* Stop sweep across one ring period and a counter increment
.param nfirst=12 bins=9 sweepcycle=40n
.include stop_sweep.sp
.end
