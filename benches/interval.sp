* Interval of 140 ring periods
.param nreference=19 longtime=0 longperiods=140 longcycle=260n
.include conversion_pair.sp
.end
