* a deck with a line that ngspice cannot read
VD d 0 1.8
M1 d g 0 0 no_such_model_anywhere w=1 l=0.15 (((
.end
