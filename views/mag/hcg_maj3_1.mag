magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -38 476 958 1058
<< pwell >>
rect 0 0 920 408
<< scnmos >>
rect 123 235 153 319
rect 215 235 245 319
rect 307 235 337 319
rect 399 235 429 319
rect 491 235 521 319
rect 767 189 797 319
<< scpmos >>
rect 123 642 153 726
rect 215 642 245 726
rect 307 642 337 726
rect 399 642 429 726
rect 491 642 521 726
rect 767 642 797 842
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
rect 711 305 767 319
rect 711 271 719 305
rect 753 271 767 305
rect 711 237 767 271
rect 711 203 719 237
rect 753 203 767 237
rect 711 189 767 203
rect 797 305 853 319
rect 797 271 811 305
rect 845 271 853 305
rect 797 237 853 271
rect 797 203 811 237
rect 845 203 853 237
rect 797 189 853 203
<< pdiff >>
rect 711 827 767 842
rect 711 793 719 827
rect 753 793 767 827
rect 711 759 767 793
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
rect 711 725 719 759
rect 753 725 767 759
rect 711 691 767 725
rect 711 657 719 691
rect 753 657 767 691
rect 711 642 767 657
rect 797 827 853 842
rect 797 793 811 827
rect 845 793 853 827
rect 797 759 853 793
rect 797 725 811 759
rect 845 725 853 759
rect 797 691 853 725
rect 797 657 811 691
rect 845 657 853 691
rect 797 642 853 657
<< ndiffc >>
rect 75 260 109 294
rect 167 260 201 294
rect 351 260 385 294
rect 443 260 477 294
rect 535 260 569 294
rect 719 271 753 305
rect 719 203 753 237
rect 811 271 845 305
rect 811 203 845 237
<< pdiffc >>
rect 719 793 753 827
rect 75 667 109 701
rect 167 667 201 701
rect 351 667 385 701
rect 443 667 477 701
rect 535 667 569 701
rect 719 725 753 759
rect 719 657 753 691
rect 811 793 845 827
rect 811 725 845 759
rect 811 657 845 691
<< poly >>
rect 767 842 797 868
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
rect 767 611 797 642
rect 755 595 809 611
rect 755 561 765 595
rect 799 561 809 595
rect 755 545 809 561
rect 479 391 533 407
rect 479 357 489 391
rect 523 357 533 391
rect 479 341 533 357
rect 491 319 521 341
rect 767 319 797 545
rect 123 209 153 235
rect 215 209 245 235
rect 307 209 337 235
rect 399 209 429 235
rect 491 209 521 235
rect 767 163 797 189
<< polycont >>
rect 213 561 247 595
rect 121 425 155 459
rect 397 561 431 595
rect 305 357 339 391
rect 765 561 799 595
rect 489 357 523 391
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
rect 891 1003 920 1037
rect 75 701 109 731
rect 75 663 109 667
rect 167 701 201 1003
rect 167 629 201 667
rect 351 701 385 765
rect 351 629 385 667
rect 443 701 477 731
rect 443 663 477 667
rect 535 701 569 1003
rect 719 827 753 1003
rect 535 629 569 667
rect 627 595 661 765
rect 719 759 753 793
rect 719 691 753 725
rect 719 629 753 657
rect 811 827 845 867
rect 811 759 845 793
rect 811 691 845 725
rect 845 657 891 663
rect 811 629 891 657
rect 29 561 213 595
rect 247 561 263 595
rect 381 561 397 595
rect 431 561 447 595
rect 749 561 765 595
rect 799 561 815 595
rect 29 391 63 561
rect 121 459 155 527
rect 105 425 121 459
rect 155 425 171 459
rect 213 425 247 561
rect 397 425 431 561
rect 121 391 155 425
rect 121 357 305 391
rect 339 357 355 391
rect 473 357 489 391
rect 523 357 539 391
rect 627 323 661 561
rect 857 323 891 629
rect 75 294 109 323
rect 75 255 109 260
rect 167 294 201 323
rect 167 17 201 260
rect 351 221 385 260
rect 443 294 477 323
rect 443 255 477 260
rect 535 294 569 323
rect 719 305 753 323
rect 535 17 569 260
rect 719 237 753 271
rect 719 17 753 203
rect 811 305 891 323
rect 845 289 891 305
rect 811 237 845 271
rect 811 187 845 203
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
rect 891 -17 920 17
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
rect 75 629 109 663
rect 351 765 385 799
rect 443 629 477 663
rect 627 765 661 799
rect 627 561 661 595
rect 765 561 799 595
rect 29 357 63 391
rect 489 357 523 391
rect 75 221 109 255
rect 351 294 385 323
rect 351 289 385 294
rect 443 221 477 255
rect 627 289 661 323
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
<< metal1 >>
rect 0 1037 920 1068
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
rect 891 1003 920 1037
rect 0 972 920 1003
rect 339 799 397 805
rect 339 765 351 799
rect 385 796 397 799
rect 615 799 673 805
rect 615 796 627 799
rect 385 768 627 796
rect 385 765 397 768
rect 339 759 397 765
rect 615 765 627 768
rect 661 765 673 799
rect 615 759 673 765
rect 63 663 121 669
rect 63 629 75 663
rect 109 660 121 663
rect 431 663 489 669
rect 431 660 443 663
rect 109 632 443 660
rect 109 629 121 632
rect 63 623 121 629
rect 431 629 443 632
rect 477 629 489 663
rect 431 623 489 629
rect 615 595 673 601
rect 615 561 627 595
rect 661 592 673 595
rect 753 595 811 601
rect 753 592 765 595
rect 661 564 765 592
rect 661 561 673 564
rect 615 555 673 561
rect 753 561 765 564
rect 799 561 811 595
rect 753 555 811 561
rect 17 391 75 397
rect 17 357 29 391
rect 63 388 75 391
rect 477 391 535 397
rect 477 388 489 391
rect 63 360 489 388
rect 63 357 75 360
rect 17 351 75 357
rect 477 357 489 360
rect 523 357 535 391
rect 477 351 535 357
rect 339 323 397 329
rect 339 289 351 323
rect 385 320 397 323
rect 615 323 673 329
rect 615 320 627 323
rect 385 292 627 320
rect 385 289 397 292
rect 339 283 397 289
rect 615 289 627 292
rect 661 289 673 323
rect 615 283 673 289
rect 63 255 121 261
rect 63 221 75 255
rect 109 252 121 255
rect 431 255 489 261
rect 431 252 443 255
rect 109 224 443 252
rect 109 221 121 224
rect 63 215 121 221
rect 431 221 443 224
rect 477 221 489 255
rect 431 215 489 221
rect 0 17 920 48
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
rect 891 -17 920 17
rect 0 -48 920 -17
<< labels >>
flabel locali 121 425 155 527 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 213 425 247 527 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 397 425 431 527 0 FreeSans 160 0 0 0 C
port 3 nsew signal input
flabel locali 857 425 891 527 0 FreeSans 160 0 0 0 X
port 8 nsew signal output
flabel metal1 0 -48 920 48 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 0 972 920 1068 0 FreeSans 160 0 0 0 VPWR
port 7 nsew power bidirectional
flabel nwell 29 1003 63 1037 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
flabel pwell 29 0 63 17 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 920 1020
string generator generator/hcg.tcl
string LEFclass CORE
string LEFsite hcg15t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 920 476
string MASKHINTS_PSDM 0 476 920 1020
<< end >>
