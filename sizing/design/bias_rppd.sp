* rppd resistance versus drawn size (head resistance check for Rset)
v1 a 0 0.5
xr1 a 0 0 rppd w=2u l=40u b=0
v2 c 0 0.5
xr2 c 0 0 rppd w=0.5u l=40u b=0
.control
op
print 0.5/abs(i(v1)) 0.5/abs(i(v2))
.endc
.end
