* Start-to-stop conversion
.param nreference=19 longtime=20n longperiods=0 longcycle=60n
.include conversion_pair.sp
.end
