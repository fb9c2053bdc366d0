** a divider with no MOS device
.subckt divider top mid vss
XR1 top mid vss rppd w=0.5u l=38u m=1 b=1
XR2 mid vss vss rppd w=0.5u l=62u m=1 b=1
xcap mid vss decoupling
.ends

.subckt decoupling a vss
XC1 a vss cap_cmim w=10u l=10u m=1
.ends
