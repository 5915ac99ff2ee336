magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -38 476 1142 1058
<< pwell >>
rect 0 0 1104 408
<< scnmos >>
rect 123 235 153 319
rect 215 235 245 319
rect 307 235 337 319
rect 399 235 429 319
rect 491 235 521 319
rect 767 146 797 319
rect 859 146 889 319
rect 951 146 981 319
<< scpmos >>
rect 123 642 153 726
rect 215 642 245 726
rect 307 642 337 726
rect 399 642 429 726
rect 491 642 521 726
rect 767 642 797 909
rect 859 642 889 909
rect 951 642 981 909
<< ndiff >>
rect 67 294 123 319
rect 67 260 75 294
rect 109 260 123 294
rect 67 235 123 260
rect 153 294 215 319
rect 153 260 167 294
rect 201 260 215 294
rect 153 235 215 260
rect 245 235 307 319
rect 337 294 399 319
rect 337 260 351 294
rect 385 260 399 294
rect 337 235 399 260
rect 429 294 491 319
rect 429 260 443 294
rect 477 260 491 294
rect 429 235 491 260
rect 521 294 577 319
rect 521 260 535 294
rect 569 260 577 294
rect 521 235 577 260
rect 711 283 767 319
rect 711 249 719 283
rect 753 249 767 283
rect 711 215 767 249
rect 711 181 719 215
rect 753 181 767 215
rect 711 146 767 181
rect 797 283 859 319
rect 797 249 811 283
rect 845 249 859 283
rect 797 215 859 249
rect 797 181 811 215
rect 845 181 859 215
rect 797 146 859 181
rect 889 283 951 319
rect 889 249 903 283
rect 937 249 951 283
rect 889 215 951 249
rect 889 181 903 215
rect 937 181 951 215
rect 889 146 951 181
rect 981 283 1037 319
rect 981 249 995 283
rect 1029 249 1037 283
rect 981 215 1037 249
rect 981 181 995 215
rect 1029 181 1037 215
rect 981 146 1037 181
<< pdiff >>
rect 711 894 767 909
rect 711 860 719 894
rect 753 860 767 894
rect 711 826 767 860
rect 711 792 719 826
rect 753 792 767 826
rect 711 758 767 792
rect 67 701 123 726
rect 67 667 75 701
rect 109 667 123 701
rect 67 642 123 667
rect 153 701 215 726
rect 153 667 167 701
rect 201 667 215 701
rect 153 642 215 667
rect 245 642 307 726
rect 337 701 399 726
rect 337 667 351 701
rect 385 667 399 701
rect 337 642 399 667
rect 429 701 491 726
rect 429 667 443 701
rect 477 667 491 701
rect 429 642 491 667
rect 521 701 577 726
rect 521 667 535 701
rect 569 667 577 701
rect 521 642 577 667
rect 711 724 719 758
rect 753 724 767 758
rect 711 690 767 724
rect 711 656 719 690
rect 753 656 767 690
rect 711 642 767 656
rect 797 894 859 909
rect 797 860 811 894
rect 845 860 859 894
rect 797 826 859 860
rect 797 792 811 826
rect 845 792 859 826
rect 797 758 859 792
rect 797 724 811 758
rect 845 724 859 758
rect 797 690 859 724
rect 797 656 811 690
rect 845 656 859 690
rect 797 642 859 656
rect 889 894 951 909
rect 889 860 903 894
rect 937 860 951 894
rect 889 826 951 860
rect 889 792 903 826
rect 937 792 951 826
rect 889 758 951 792
rect 889 724 903 758
rect 937 724 951 758
rect 889 690 951 724
rect 889 656 903 690
rect 937 656 951 690
rect 889 642 951 656
rect 981 894 1037 909
rect 981 860 995 894
rect 1029 860 1037 894
rect 981 826 1037 860
rect 981 792 995 826
rect 1029 792 1037 826
rect 981 758 1037 792
rect 981 724 995 758
rect 1029 724 1037 758
rect 981 690 1037 724
rect 981 656 995 690
rect 1029 656 1037 690
rect 981 642 1037 656
<< ndiffc >>
rect 75 260 109 294
rect 167 260 201 294
rect 351 260 385 294
rect 443 260 477 294
rect 535 260 569 294
rect 719 249 753 283
rect 719 181 753 215
rect 811 249 845 283
rect 811 181 845 215
rect 903 249 937 283
rect 903 181 937 215
rect 995 249 1029 283
rect 995 181 1029 215
<< pdiffc >>
rect 719 860 753 894
rect 719 792 753 826
rect 75 667 109 701
rect 167 667 201 701
rect 351 667 385 701
rect 443 667 477 701
rect 535 667 569 701
rect 719 724 753 758
rect 719 656 753 690
rect 811 860 845 894
rect 811 792 845 826
rect 811 724 845 758
rect 811 656 845 690
rect 903 860 937 894
rect 903 792 937 826
rect 903 724 937 758
rect 903 656 937 690
rect 995 860 1029 894
rect 995 792 1029 826
rect 995 724 1029 758
rect 995 656 1029 690
<< poly >>
rect 767 909 797 935
rect 859 909 889 935
rect 951 909 981 935
rect 123 726 153 752
rect 215 726 245 752
rect 307 726 337 752
rect 399 726 429 752
rect 491 726 521 752
rect 123 475 153 642
rect 215 611 245 642
rect 203 595 257 611
rect 203 561 213 595
rect 247 561 257 595
rect 203 545 257 561
rect 111 459 165 475
rect 111 425 121 459
rect 155 425 165 459
rect 111 409 165 425
rect 123 319 153 409
rect 215 319 245 545
rect 307 407 337 642
rect 399 611 429 642
rect 387 595 441 611
rect 387 561 397 595
rect 431 561 441 595
rect 387 545 441 561
rect 295 391 349 407
rect 295 357 305 391
rect 339 357 349 391
rect 295 341 349 357
rect 307 319 337 341
rect 399 319 429 545
rect 491 407 521 642
rect 767 407 797 642
rect 859 407 889 642
rect 951 407 981 642
rect 479 391 533 407
rect 479 357 489 391
rect 523 357 533 391
rect 479 341 533 357
rect 767 391 993 407
rect 767 357 949 391
rect 983 357 993 391
rect 767 341 993 357
rect 491 319 521 341
rect 767 319 797 341
rect 859 319 889 341
rect 951 319 981 341
rect 123 209 153 235
rect 215 209 245 235
rect 307 209 337 235
rect 399 209 429 235
rect 491 209 521 235
rect 767 120 797 146
rect 859 120 889 146
rect 951 120 981 146
<< polycont >>
rect 213 561 247 595
rect 121 425 155 459
rect 397 561 431 595
rect 305 357 339 391
rect 489 357 523 391
rect 949 357 983 391
<< locali >>
rect 0 1003 29 1037
rect 63 1003 121 1037
rect 155 1003 213 1037
rect 247 1003 305 1037
rect 339 1003 397 1037
rect 431 1003 489 1037
rect 523 1003 581 1037
rect 615 1003 673 1037
rect 707 1003 765 1037
rect 799 1003 857 1037
rect 891 1003 949 1037
rect 983 1003 1041 1037
rect 1075 1003 1104 1037
rect 75 701 109 765
rect 75 629 109 667
rect 167 701 201 1003
rect 167 629 201 667
rect 351 629 385 667
rect 443 701 477 765
rect 443 629 477 667
rect 535 701 569 1003
rect 719 894 753 1003
rect 719 826 753 860
rect 719 758 753 792
rect 535 629 569 667
rect 197 561 213 595
rect 247 561 305 595
rect 381 561 397 595
rect 431 561 447 595
rect 121 459 155 527
rect 105 425 121 459
rect 155 425 171 459
rect 213 425 247 561
rect 397 425 431 561
rect 121 391 155 425
rect 489 391 523 561
rect 627 391 661 697
rect 719 690 753 724
rect 719 629 753 656
rect 811 894 845 935
rect 811 826 845 860
rect 811 758 845 792
rect 811 690 845 724
rect 903 894 937 1003
rect 903 826 937 860
rect 903 758 937 792
rect 903 690 937 724
rect 903 629 937 656
rect 995 894 1029 935
rect 995 826 1029 860
rect 995 758 1029 792
rect 995 690 1029 724
rect 811 527 845 629
rect 765 425 845 527
rect 121 357 305 391
rect 339 357 355 391
rect 473 357 489 391
rect 523 357 539 391
rect 75 221 109 260
rect 167 294 201 323
rect 167 17 201 260
rect 351 294 385 323
rect 351 255 385 260
rect 443 221 477 260
rect 535 294 569 323
rect 535 17 569 260
rect 627 255 661 357
rect 719 283 753 323
rect 719 215 753 249
rect 719 17 753 181
rect 811 283 845 425
rect 933 357 949 391
rect 983 357 999 391
rect 811 215 845 249
rect 903 283 937 323
rect 903 215 937 249
rect 903 17 937 181
rect 995 283 1029 323
rect 995 215 1029 249
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1104 17
<< viali >>
rect 29 1003 63 1037
rect 121 1003 155 1037
rect 213 1003 247 1037
rect 305 1003 339 1037
rect 397 1003 431 1037
rect 489 1003 523 1037
rect 581 1003 615 1037
rect 673 1003 707 1037
rect 765 1003 799 1037
rect 857 1003 891 1037
rect 949 1003 983 1037
rect 1041 1003 1075 1037
rect 75 765 109 799
rect 443 765 477 799
rect 351 701 385 731
rect 351 697 385 701
rect 627 697 661 731
rect 305 561 339 595
rect 489 561 523 595
rect 811 656 845 663
rect 811 629 845 656
rect 995 656 1029 663
rect 995 629 1029 656
rect 627 357 661 391
rect 75 294 109 323
rect 75 289 109 294
rect 351 221 385 255
rect 443 294 477 323
rect 443 289 477 294
rect 627 221 661 255
rect 949 357 983 391
rect 811 181 845 187
rect 811 153 845 181
rect 995 181 1029 187
rect 995 153 1029 181
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
<< metal1 >>
rect 0 1037 1104 1068
rect 0 1003 29 1037
rect 63 1003 121 1037
rect 155 1003 213 1037
rect 247 1003 305 1037
rect 339 1003 397 1037
rect 431 1003 489 1037
rect 523 1003 581 1037
rect 615 1003 673 1037
rect 707 1003 765 1037
rect 799 1003 857 1037
rect 891 1003 949 1037
rect 983 1003 1041 1037
rect 1075 1003 1104 1037
rect 0 972 1104 1003
rect 63 799 121 805
rect 63 765 75 799
rect 109 796 121 799
rect 431 799 489 805
rect 431 796 443 799
rect 109 768 443 796
rect 109 765 121 768
rect 63 759 121 765
rect 431 765 443 768
rect 477 765 489 799
rect 431 759 489 765
rect 339 731 397 737
rect 339 697 351 731
rect 385 728 397 731
rect 615 731 673 737
rect 615 728 627 731
rect 385 700 627 728
rect 385 697 397 700
rect 339 691 397 697
rect 615 697 627 700
rect 661 697 673 731
rect 615 691 673 697
rect 799 663 857 669
rect 799 629 811 663
rect 845 660 857 663
rect 983 663 1041 669
rect 983 660 995 663
rect 845 632 995 660
rect 845 629 857 632
rect 799 623 857 629
rect 983 629 995 632
rect 1029 629 1041 663
rect 983 623 1041 629
rect 293 595 351 601
rect 293 561 305 595
rect 339 592 351 595
rect 477 595 535 601
rect 477 592 489 595
rect 339 564 489 592
rect 339 561 351 564
rect 293 555 351 561
rect 477 561 489 564
rect 523 561 535 595
rect 477 555 535 561
rect 615 391 673 397
rect 615 357 627 391
rect 661 388 673 391
rect 937 391 995 397
rect 937 388 949 391
rect 661 360 949 388
rect 661 357 673 360
rect 615 351 673 357
rect 937 357 949 360
rect 983 357 995 391
rect 937 351 995 357
rect 63 323 121 329
rect 63 289 75 323
rect 109 320 121 323
rect 431 323 489 329
rect 431 320 443 323
rect 109 292 443 320
rect 109 289 121 292
rect 63 283 121 289
rect 431 289 443 292
rect 477 289 489 323
rect 431 283 489 289
rect 339 255 397 261
rect 339 221 351 255
rect 385 252 397 255
rect 615 255 673 261
rect 615 252 627 255
rect 385 224 627 252
rect 385 221 397 224
rect 339 215 397 221
rect 615 221 627 224
rect 661 221 673 255
rect 615 215 673 221
rect 799 187 857 193
rect 799 153 811 187
rect 845 184 857 187
rect 983 187 1041 193
rect 983 184 995 187
rect 845 156 995 184
rect 845 153 857 156
rect 799 147 857 153
rect 983 153 995 156
rect 1029 153 1041 187
rect 983 147 1041 153
rect 0 17 1104 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1104 17
rect 0 -48 1104 -17
<< labels >>
flabel locali 121 425 155 527 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 213 425 247 527 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 397 425 431 527 0 FreeSans 160 0 0 0 C
port 3 nsew signal input
flabel locali 765 425 799 527 0 FreeSans 160 0 0 0 X
port 8 nsew signal output
flabel metal1 0 -48 1104 48 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 0 972 1104 1068 0 FreeSans 160 0 0 0 VPWR
port 7 nsew power bidirectional
flabel nwell 29 1003 63 1037 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
flabel pwell 29 0 63 17 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1104 1020
string generator generator/hcg.tcl
string LEFclass CORE
string LEFsite hcg15t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 1104 476
string MASKHINTS_PSDM 0 476 1104 1020
<< end >>
