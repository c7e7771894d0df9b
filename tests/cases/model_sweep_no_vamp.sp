sweep deck with no drive source
VRF rfsrc 0 sin(0 0.1 2.45e9)
.end
