magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -38 476 498 1058
<< pwell >>
rect 0 0 460 408
<< scnmos >>
rect 123 47 153 220
rect 215 47 245 220
rect 307 47 337 220
<< scpmos >>
rect 123 706 153 973
rect 215 706 245 973
rect 307 706 337 973
<< ndiff >>
rect 27 188 123 220
rect 27 154 35 188
rect 69 154 123 188
rect 27 120 123 154
rect 27 86 35 120
rect 69 86 123 120
rect 27 47 123 86
rect 153 188 215 220
rect 153 154 167 188
rect 201 154 215 188
rect 153 120 215 154
rect 153 86 167 120
rect 201 86 215 120
rect 153 47 215 86
rect 245 188 307 220
rect 245 154 259 188
rect 293 154 307 188
rect 245 120 307 154
rect 245 86 259 120
rect 293 86 307 120
rect 245 47 307 86
rect 337 188 433 220
rect 337 154 391 188
rect 425 154 433 188
rect 337 120 433 154
rect 337 86 391 120
rect 425 86 433 120
rect 337 47 433 86
<< pdiff >>
rect 27 920 123 973
rect 27 886 35 920
rect 69 886 123 920
rect 27 852 123 886
rect 27 818 35 852
rect 69 818 123 852
rect 27 784 123 818
rect 27 750 35 784
rect 69 750 123 784
rect 27 706 123 750
rect 153 920 215 973
rect 153 886 167 920
rect 201 886 215 920
rect 153 852 215 886
rect 153 818 167 852
rect 201 818 215 852
rect 153 784 215 818
rect 153 750 167 784
rect 201 750 215 784
rect 153 706 215 750
rect 245 920 307 973
rect 245 886 259 920
rect 293 886 307 920
rect 245 852 307 886
rect 245 818 259 852
rect 293 818 307 852
rect 245 784 307 818
rect 245 750 259 784
rect 293 750 307 784
rect 245 706 307 750
rect 337 920 433 973
rect 337 886 391 920
rect 425 886 433 920
rect 337 852 433 886
rect 337 818 391 852
rect 425 818 433 852
rect 337 784 433 818
rect 337 750 391 784
rect 425 750 433 784
rect 337 706 433 750
<< ndiffc >>
rect 35 154 69 188
rect 35 86 69 120
rect 167 154 201 188
rect 167 86 201 120
rect 259 154 293 188
rect 259 86 293 120
rect 391 154 425 188
rect 391 86 425 120
<< pdiffc >>
rect 35 886 69 920
rect 35 818 69 852
rect 35 750 69 784
rect 167 886 201 920
rect 167 818 201 852
rect 167 750 201 784
rect 259 886 293 920
rect 259 818 293 852
rect 259 750 293 784
rect 391 886 425 920
rect 391 818 425 852
rect 391 750 425 784
<< poly >>
rect 123 973 153 999
rect 215 973 245 999
rect 307 973 337 999
rect 123 475 153 706
rect 215 475 245 706
rect 307 475 337 706
rect 37 459 337 475
rect 37 425 47 459
rect 81 425 337 459
rect 37 409 337 425
rect 123 220 153 409
rect 215 220 245 409
rect 307 220 337 409
rect 123 21 153 47
rect 215 21 245 47
rect 307 21 337 47
<< polycont >>
rect 47 425 81 459
<< locali >>
rect 0 1003 29 1037
rect 63 1003 121 1037
rect 155 1003 213 1037
rect 247 1003 305 1037
rect 339 1003 397 1037
rect 431 1003 460 1037
rect 35 920 69 1003
rect 35 852 69 886
rect 35 784 69 818
rect 35 734 69 750
rect 167 920 201 936
rect 167 852 201 886
rect 167 784 201 818
rect 167 555 201 750
rect 259 920 293 1003
rect 259 852 293 886
rect 259 784 293 818
rect 259 734 293 750
rect 391 920 425 936
rect 391 852 425 886
rect 391 784 425 818
rect 29 459 81 555
rect 29 425 47 459
rect 29 405 81 425
rect 167 527 247 555
rect 391 527 425 750
rect 167 493 425 527
rect 167 405 247 493
rect 35 188 69 204
rect 35 120 69 154
rect 35 17 69 86
rect 167 188 201 405
rect 167 120 201 154
rect 167 70 201 86
rect 259 188 293 204
rect 259 120 293 154
rect 259 17 293 86
rect 391 188 425 493
rect 391 120 425 154
rect 391 70 425 86
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
<< viali >>
rect 29 1003 63 1037
rect 121 1003 155 1037
rect 213 1003 247 1037
rect 305 1003 339 1037
rect 397 1003 431 1037
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
<< metal1 >>
rect 0 1037 460 1068
rect 0 1003 29 1037
rect 63 1003 121 1037
rect 155 1003 213 1037
rect 247 1003 305 1037
rect 339 1003 397 1037
rect 431 1003 460 1037
rect 0 972 460 1003
rect 0 17 460 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 -48 460 -17
<< labels >>
flabel locali 29 405 81 555 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 167 405 247 555 0 FreeSans 160 0 0 0 Y
port 6 nsew signal output
flabel metal1 0 -48 460 48 0 FreeSans 160 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 0 972 460 1068 0 FreeSans 160 0 0 0 VPWR
port 5 nsew power bidirectional
flabel nwell 29 1003 63 1037 0 FreeSans 160 0 0 0 VPB
port 4 nsew power bidirectional
flabel pwell 29 0 63 17 0 FreeSans 160 0 0 0 VNB
port 3 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 460 1020
string LEFclass CORE
string LEFsite hcg15t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 460 476
string MASKHINTS_PSDM 0 476 460 1020
<< end >>
