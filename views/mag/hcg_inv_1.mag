magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -38 476 314 1058
<< pwell >>
rect 0 0 276 408
<< scnmos >>
rect 123 47 153 177
<< scpmos >>
rect 123 773 153 973
<< ndiff >>
rect 27 133 123 177
rect 27 99 35 133
rect 69 99 123 133
rect 27 47 123 99
rect 153 133 249 177
rect 153 99 207 133
rect 241 99 249 133
rect 153 47 249 99
<< pdiff >>
rect 27 920 123 973
rect 27 886 35 920
rect 69 886 123 920
rect 27 852 123 886
rect 27 818 35 852
rect 69 818 123 852
rect 27 773 123 818
rect 153 920 249 973
rect 153 886 207 920
rect 241 886 249 920
rect 153 852 249 886
rect 153 818 207 852
rect 241 818 249 852
rect 153 773 249 818
<< ndiffc >>
rect 35 99 69 133
rect 207 99 241 133
<< pdiffc >>
rect 35 886 69 920
rect 35 818 69 852
rect 207 886 241 920
rect 207 818 241 852
<< poly >>
rect 123 973 153 999
rect 123 475 153 773
rect 37 459 153 475
rect 37 425 47 459
rect 81 425 153 459
rect 37 409 153 425
rect 123 177 153 409
rect 123 21 153 47
<< polycont >>
rect 47 425 81 459
<< locali >>
rect 0 1003 29 1037
rect 63 1003 121 1037
rect 155 1003 213 1037
rect 247 1003 276 1037
rect 35 920 69 1003
rect 35 852 69 886
rect 35 802 69 818
rect 207 920 241 936
rect 207 852 241 886
rect 207 555 241 818
rect 29 459 81 555
rect 29 425 47 459
rect 29 405 81 425
rect 207 405 247 555
rect 35 133 69 149
rect 35 17 69 99
rect 207 133 241 405
rect 207 83 241 99
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
<< viali >>
rect 29 1003 63 1037
rect 121 1003 155 1037
rect 213 1003 247 1037
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
<< metal1 >>
rect 0 1037 276 1068
rect 0 1003 29 1037
rect 63 1003 121 1037
rect 155 1003 213 1037
rect 247 1003 276 1037
rect 0 972 276 1003
rect 0 17 276 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 -48 276 -17
<< labels >>
flabel locali 29 405 81 555 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 207 405 247 555 0 FreeSans 160 0 0 0 Y
port 6 nsew signal output
flabel metal1 0 -48 276 48 0 FreeSans 160 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 0 972 276 1068 0 FreeSans 160 0 0 0 VPWR
port 5 nsew power bidirectional
flabel nwell 29 1003 63 1037 0 FreeSans 160 0 0 0 VPB
port 4 nsew power bidirectional
flabel pwell 29 0 63 17 0 FreeSans 160 0 0 0 VNB
port 3 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 276 1020
string generator generator/hcg.tcl
string LEFclass CORE
string LEFsite hcg15t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 276 476
string MASKHINTS_PSDM 0 476 276 1020
<< end >>
