sweep deck whose drive times run backwards
VAMP amp 0 pwl(0 0.1 12n 0.1 11n 0.2 24n 0.2)
BRF rfsrc 0 v = v(amp)*sin(2*pi*2.45e9*time)
.end
