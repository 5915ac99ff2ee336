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
rect 123 237 153 367
<< scpmos >>
rect 123 633 153 833
<< ndiff >>
rect 67 353 123 367
rect 67 319 75 353
rect 109 319 123 353
rect 67 285 123 319
rect 67 251 75 285
rect 109 251 123 285
rect 67 237 123 251
rect 153 353 209 367
rect 153 319 167 353
rect 201 319 209 353
rect 153 285 209 319
rect 153 251 167 285
rect 201 251 209 285
rect 153 237 209 251
<< pdiff >>
rect 67 818 123 833
rect 67 784 75 818
rect 109 784 123 818
rect 67 750 123 784
rect 67 716 75 750
rect 109 716 123 750
rect 67 682 123 716
rect 67 648 75 682
rect 109 648 123 682
rect 67 633 123 648
rect 153 818 209 833
rect 153 784 167 818
rect 201 784 209 818
rect 153 750 209 784
rect 153 716 167 750
rect 201 716 209 750
rect 153 682 209 716
rect 153 648 167 682
rect 201 648 209 682
rect 153 633 209 648
<< ndiffc >>
rect 75 319 109 353
rect 75 251 109 285
rect 167 319 201 353
rect 167 251 201 285
<< pdiffc >>
rect 75 784 109 818
rect 75 716 109 750
rect 75 648 109 682
rect 167 784 201 818
rect 167 716 201 750
rect 167 648 201 682
<< poly >>
rect 123 833 153 859
rect 123 543 153 633
rect 111 527 165 543
rect 111 493 121 527
rect 155 493 165 527
rect 111 477 165 493
rect 123 367 153 477
rect 123 211 153 237
<< polycont >>
rect 121 493 155 527
<< locali >>
rect 0 1003 29 1037
rect 63 1003 121 1037
rect 155 1003 213 1037
rect 247 1003 276 1037
rect 75 818 109 1003
rect 75 750 109 784
rect 75 682 109 716
rect 75 629 109 648
rect 167 818 201 867
rect 167 750 201 784
rect 167 682 201 716
rect 201 648 247 663
rect 167 629 247 648
rect 105 493 121 527
rect 155 493 171 527
rect 121 425 155 493
rect 213 391 247 629
rect 75 353 109 391
rect 75 285 109 319
rect 75 17 109 251
rect 167 357 247 391
rect 167 353 201 357
rect 167 285 201 319
rect 167 221 201 251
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
flabel locali 121 425 155 527 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 213 425 247 527 0 FreeSans 160 0 0 0 Y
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
