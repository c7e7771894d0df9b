sweep deck whose drive has an odd count of PWL values
VAMP amp 0 pwl(0 0.1 12n 0.1
+ 12.5n)
BRF rfsrc 0 v = v(amp)*sin(2*pi*2.45e9*time)
.end
