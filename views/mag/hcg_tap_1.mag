magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -38 476 130 1058
<< pwell >>
rect 0 0 92 408
<< psubdiff >>
rect 27 343 65 375
rect 27 309 29 343
rect 63 309 65 343
rect 27 275 65 309
rect 27 241 29 275
rect 63 241 65 275
rect 27 207 65 241
rect 27 173 29 207
rect 63 173 65 207
rect 27 142 65 173
<< nsubdiff >>
rect 27 846 65 878
rect 27 812 29 846
rect 63 812 65 846
rect 27 778 65 812
rect 27 744 29 778
rect 63 744 65 778
rect 27 710 65 744
rect 27 676 29 710
rect 63 676 65 710
rect 27 642 65 676
rect 27 608 29 642
rect 63 608 65 642
rect 27 577 65 608
<< psubdiffcont >>
rect 29 309 63 343
rect 29 241 63 275
rect 29 173 63 207
<< nsubdiffcont >>
rect 29 812 63 846
rect 29 744 63 778
rect 29 676 63 710
rect 29 608 63 642
<< locali >>
rect 0 1003 29 1037
rect 63 1003 92 1037
rect 29 846 63 1003
rect 29 778 63 812
rect 29 710 63 744
rect 29 642 63 676
rect 29 592 63 608
rect 29 343 63 359
rect 29 275 63 309
rect 29 207 63 241
rect 29 17 63 173
rect 0 -17 29 17
rect 63 -17 92 17
<< viali >>
rect 29 1003 63 1037
rect 29 -17 63 17
<< metal1 >>
rect 0 1037 92 1068
rect 0 1003 29 1037
rect 63 1003 92 1037
rect 0 972 92 1003
rect 0 17 92 48
rect 0 -17 29 17
rect 63 -17 92 17
rect 0 -48 92 -17
<< labels >>
flabel metal1 0 -48 92 48 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 972 92 1068 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 92 1020
string generator generator/hcg.tcl
string LEFclass CORE WELLTAP
string LEFsite hcg15t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 552 92 904 0 0 92 116
string MASKHINTS_PSDM 0 904 92 1020 0 116 92 400
string MASKHINTS_STDCELL 0 0 92 1020
<< end >>
