* garbled_value: a capacitor value that is no number
.subckt garbled_value A Y
C0 A Y 2.7.8e-17
.ends garbled_value
