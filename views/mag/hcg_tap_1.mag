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
rect 27 330 65 375
rect 27 296 29 330
rect 63 296 65 330
rect 27 262 65 296
rect 27 228 29 262
rect 63 228 65 262
rect 27 194 65 228
rect 27 160 29 194
rect 63 160 65 194
rect 27 126 65 160
rect 27 92 29 126
rect 63 92 65 126
rect 27 47 65 92
<< nsubdiff >>
rect 27 928 65 973
rect 27 894 29 928
rect 63 894 65 928
rect 27 860 65 894
rect 27 826 29 860
rect 63 826 65 860
rect 27 792 65 826
rect 27 758 29 792
rect 63 758 65 792
rect 27 724 65 758
rect 27 690 29 724
rect 63 690 65 724
rect 27 656 65 690
rect 27 622 29 656
rect 63 622 65 656
rect 27 577 65 622
<< psubdiffcont >>
rect 29 296 63 330
rect 29 228 63 262
rect 29 160 63 194
rect 29 92 63 126
<< nsubdiffcont >>
rect 29 894 63 928
rect 29 826 63 860
rect 29 758 63 792
rect 29 690 63 724
rect 29 622 63 656
<< locali >>
rect 0 1003 29 1037
rect 63 1003 92 1037
rect 29 928 63 1003
rect 29 860 63 894
rect 29 792 63 826
rect 29 724 63 758
rect 29 656 63 690
rect 29 606 63 622
rect 29 330 63 346
rect 29 262 63 296
rect 29 194 63 228
rect 29 126 63 160
rect 29 17 63 92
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
string MASKHINTS_NSDM 0 552 92 1020
string MASKHINTS_PSDM 0 0 92 400
string MASKHINTS_STDCELL 0 0 92 1020
<< end >>
