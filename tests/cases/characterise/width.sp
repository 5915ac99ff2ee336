* one nfet whose width is a deck parameter, for the session's failed-run test
.lib "${PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.param wn=0.65 tempc=25
.option temp={tempc}
VD d 0 1.8
VG g 0 1.8
XM1 d g 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15
.end
