magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -38 476 866 1058
<< pwell >>
rect 0 0 828 408
<< scnmos >>
rect 123 159 153 367
rect 215 159 245 367
rect 307 159 337 367
rect 399 159 429 367
rect 491 159 521 367
rect 583 159 613 367
rect 675 159 705 367
<< scpmos >>
rect 123 633 153 953
rect 215 633 245 953
rect 307 633 337 953
rect 399 633 429 953
rect 491 633 521 953
rect 583 633 613 953
rect 675 633 705 953
<< ndiff >>
rect 67 348 123 367
rect 67 314 75 348
rect 109 314 123 348
rect 67 280 123 314
rect 67 246 75 280
rect 109 246 123 280
rect 67 212 123 246
rect 67 178 75 212
rect 109 178 123 212
rect 67 159 123 178
rect 153 348 215 367
rect 153 314 167 348
rect 201 314 215 348
rect 153 280 215 314
rect 153 246 167 280
rect 201 246 215 280
rect 153 212 215 246
rect 153 178 167 212
rect 201 178 215 212
rect 153 159 215 178
rect 245 348 307 367
rect 245 314 259 348
rect 293 314 307 348
rect 245 280 307 314
rect 245 246 259 280
rect 293 246 307 280
rect 245 212 307 246
rect 245 178 259 212
rect 293 178 307 212
rect 245 159 307 178
rect 337 348 399 367
rect 337 314 351 348
rect 385 314 399 348
rect 337 280 399 314
rect 337 246 351 280
rect 385 246 399 280
rect 337 212 399 246
rect 337 178 351 212
rect 385 178 399 212
rect 337 159 399 178
rect 429 348 491 367
rect 429 314 443 348
rect 477 314 491 348
rect 429 280 491 314
rect 429 246 443 280
rect 477 246 491 280
rect 429 212 491 246
rect 429 178 443 212
rect 477 178 491 212
rect 429 159 491 178
rect 521 348 583 367
rect 521 314 535 348
rect 569 314 583 348
rect 521 280 583 314
rect 521 246 535 280
rect 569 246 583 280
rect 521 212 583 246
rect 521 178 535 212
rect 569 178 583 212
rect 521 159 583 178
rect 613 348 675 367
rect 613 314 627 348
rect 661 314 675 348
rect 613 280 675 314
rect 613 246 627 280
rect 661 246 675 280
rect 613 212 675 246
rect 613 178 627 212
rect 661 178 675 212
rect 613 159 675 178
rect 705 348 761 367
rect 705 314 719 348
rect 753 314 761 348
rect 705 280 761 314
rect 705 246 719 280
rect 753 246 761 280
rect 705 212 761 246
rect 705 178 719 212
rect 753 178 761 212
rect 705 159 761 178
<< pdiff >>
rect 67 912 123 953
rect 67 878 75 912
rect 109 878 123 912
rect 67 844 123 878
rect 67 810 75 844
rect 109 810 123 844
rect 67 776 123 810
rect 67 742 75 776
rect 109 742 123 776
rect 67 708 123 742
rect 67 674 75 708
rect 109 674 123 708
rect 67 633 123 674
rect 153 912 215 953
rect 153 878 167 912
rect 201 878 215 912
rect 153 844 215 878
rect 153 810 167 844
rect 201 810 215 844
rect 153 776 215 810
rect 153 742 167 776
rect 201 742 215 776
rect 153 708 215 742
rect 153 674 167 708
rect 201 674 215 708
rect 153 633 215 674
rect 245 912 307 953
rect 245 878 259 912
rect 293 878 307 912
rect 245 844 307 878
rect 245 810 259 844
rect 293 810 307 844
rect 245 776 307 810
rect 245 742 259 776
rect 293 742 307 776
rect 245 708 307 742
rect 245 674 259 708
rect 293 674 307 708
rect 245 633 307 674
rect 337 912 399 953
rect 337 878 351 912
rect 385 878 399 912
rect 337 844 399 878
rect 337 810 351 844
rect 385 810 399 844
rect 337 776 399 810
rect 337 742 351 776
rect 385 742 399 776
rect 337 708 399 742
rect 337 674 351 708
rect 385 674 399 708
rect 337 633 399 674
rect 429 912 491 953
rect 429 878 443 912
rect 477 878 491 912
rect 429 844 491 878
rect 429 810 443 844
rect 477 810 491 844
rect 429 776 491 810
rect 429 742 443 776
rect 477 742 491 776
rect 429 708 491 742
rect 429 674 443 708
rect 477 674 491 708
rect 429 633 491 674
rect 521 912 583 953
rect 521 878 535 912
rect 569 878 583 912
rect 521 844 583 878
rect 521 810 535 844
rect 569 810 583 844
rect 521 776 583 810
rect 521 742 535 776
rect 569 742 583 776
rect 521 708 583 742
rect 521 674 535 708
rect 569 674 583 708
rect 521 633 583 674
rect 613 912 675 953
rect 613 878 627 912
rect 661 878 675 912
rect 613 844 675 878
rect 613 810 627 844
rect 661 810 675 844
rect 613 776 675 810
rect 613 742 627 776
rect 661 742 675 776
rect 613 708 675 742
rect 613 674 627 708
rect 661 674 675 708
rect 613 633 675 674
rect 705 912 761 953
rect 705 878 719 912
rect 753 878 761 912
rect 705 844 761 878
rect 705 810 719 844
rect 753 810 761 844
rect 705 776 761 810
rect 705 742 719 776
rect 753 742 761 776
rect 705 708 761 742
rect 705 674 719 708
rect 753 674 761 708
rect 705 633 761 674
<< ndiffc >>
rect 75 314 109 348
rect 75 246 109 280
rect 75 178 109 212
rect 167 314 201 348
rect 167 246 201 280
rect 167 178 201 212
rect 259 314 293 348
rect 259 246 293 280
rect 259 178 293 212
rect 351 314 385 348
rect 351 246 385 280
rect 351 178 385 212
rect 443 314 477 348
rect 443 246 477 280
rect 443 178 477 212
rect 535 314 569 348
rect 535 246 569 280
rect 535 178 569 212
rect 627 314 661 348
rect 627 246 661 280
rect 627 178 661 212
rect 719 314 753 348
rect 719 246 753 280
rect 719 178 753 212
<< pdiffc >>
rect 75 878 109 912
rect 75 810 109 844
rect 75 742 109 776
rect 75 674 109 708
rect 167 878 201 912
rect 167 810 201 844
rect 167 742 201 776
rect 167 674 201 708
rect 259 878 293 912
rect 259 810 293 844
rect 259 742 293 776
rect 259 674 293 708
rect 351 878 385 912
rect 351 810 385 844
rect 351 742 385 776
rect 351 674 385 708
rect 443 878 477 912
rect 443 810 477 844
rect 443 742 477 776
rect 443 674 477 708
rect 535 878 569 912
rect 535 810 569 844
rect 535 742 569 776
rect 535 674 569 708
rect 627 878 661 912
rect 627 810 661 844
rect 627 742 661 776
rect 627 674 661 708
rect 719 878 753 912
rect 719 810 753 844
rect 719 742 753 776
rect 719 674 753 708
<< poly >>
rect 123 953 153 979
rect 215 953 245 979
rect 307 953 337 979
rect 399 953 429 979
rect 491 953 521 979
rect 583 953 613 979
rect 675 953 705 979
rect 123 543 153 633
rect 215 543 245 633
rect 111 527 245 543
rect 111 493 121 527
rect 155 493 245 527
rect 111 477 245 493
rect 123 367 153 477
rect 215 367 245 477
rect 307 543 337 633
rect 399 543 429 633
rect 491 543 521 633
rect 583 543 613 633
rect 675 543 705 633
rect 307 527 705 543
rect 307 493 397 527
rect 431 493 705 527
rect 307 477 705 493
rect 307 367 337 477
rect 399 367 429 477
rect 491 367 521 477
rect 583 367 613 477
rect 675 367 705 477
rect 123 133 153 159
rect 215 133 245 159
rect 307 133 337 159
rect 399 133 429 159
rect 491 133 521 159
rect 583 133 613 159
rect 675 133 705 159
<< polycont >>
rect 121 493 155 527
rect 397 493 431 527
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
rect 799 1003 828 1037
rect 75 912 109 1003
rect 75 844 109 878
rect 75 776 109 810
rect 75 708 109 742
rect 75 629 109 674
rect 167 912 201 935
rect 167 844 201 878
rect 167 776 201 810
rect 167 708 201 742
rect 167 595 201 674
rect 259 912 293 1003
rect 259 844 293 878
rect 259 776 293 810
rect 259 708 293 742
rect 259 629 293 674
rect 351 912 385 935
rect 351 844 385 878
rect 351 776 385 810
rect 351 708 385 742
rect 351 595 385 674
rect 443 912 477 1003
rect 443 844 477 878
rect 443 776 477 810
rect 443 708 477 742
rect 443 629 477 674
rect 535 912 569 935
rect 535 844 569 878
rect 535 776 569 810
rect 535 708 569 742
rect 167 561 213 595
rect 29 493 121 527
rect 155 493 171 527
rect 29 425 63 493
rect 213 459 247 561
rect 167 425 247 459
rect 305 561 385 595
rect 305 459 339 561
rect 443 527 477 561
rect 381 493 397 527
rect 431 493 477 527
rect 305 425 385 459
rect 75 348 109 391
rect 75 280 109 314
rect 75 212 109 246
rect 75 17 109 178
rect 167 348 201 425
rect 167 280 201 314
rect 167 212 201 246
rect 167 153 201 178
rect 259 348 293 391
rect 259 280 293 314
rect 259 212 293 246
rect 259 17 293 178
rect 351 348 385 425
rect 351 280 385 314
rect 351 212 385 246
rect 443 348 477 391
rect 443 280 477 314
rect 443 212 477 246
rect 443 17 477 178
rect 535 348 569 674
rect 627 912 661 1003
rect 627 844 661 878
rect 627 776 661 810
rect 627 708 661 742
rect 627 629 661 674
rect 719 912 753 935
rect 719 844 753 878
rect 719 776 753 810
rect 719 708 753 742
rect 535 280 569 314
rect 535 212 569 246
rect 627 348 661 391
rect 627 280 661 314
rect 627 212 661 246
rect 627 17 661 178
rect 719 348 753 674
rect 719 280 753 314
rect 719 212 753 246
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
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
rect 213 561 247 595
rect 443 561 477 595
rect 351 178 385 187
rect 351 153 385 178
rect 535 178 569 187
rect 535 153 569 178
rect 719 178 753 187
rect 719 153 753 178
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
<< metal1 >>
rect 0 1037 828 1068
rect 0 1003 29 1037
rect 63 1003 121 1037
rect 155 1003 213 1037
rect 247 1003 305 1037
rect 339 1003 397 1037
rect 431 1003 489 1037
rect 523 1003 581 1037
rect 615 1003 673 1037
rect 707 1003 765 1037
rect 799 1003 828 1037
rect 0 972 828 1003
rect 201 595 259 601
rect 201 561 213 595
rect 247 592 259 595
rect 431 595 489 601
rect 431 592 443 595
rect 247 564 443 592
rect 247 561 259 564
rect 201 555 259 561
rect 431 561 443 564
rect 477 561 489 595
rect 431 555 489 561
rect 339 187 397 193
rect 339 153 351 187
rect 385 184 397 187
rect 523 187 581 193
rect 523 184 535 187
rect 385 156 535 184
rect 385 153 397 156
rect 339 147 397 153
rect 523 153 535 156
rect 569 184 581 187
rect 707 187 765 193
rect 707 184 719 187
rect 569 156 719 184
rect 569 153 581 156
rect 523 147 581 153
rect 707 153 719 156
rect 753 153 765 187
rect 707 147 765 153
rect 0 17 828 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
rect 0 -48 828 -17
<< labels >>
flabel locali 29 425 63 527 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 305 425 339 527 0 FreeSans 160 0 0 0 X
port 6 nsew signal output
flabel metal1 0 -48 828 48 0 FreeSans 160 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 0 972 828 1068 0 FreeSans 160 0 0 0 VPWR
port 5 nsew power bidirectional
flabel nwell 29 1003 63 1037 0 FreeSans 160 0 0 0 VPB
port 4 nsew power bidirectional
flabel pwell 29 0 63 17 0 FreeSans 160 0 0 0 VNB
port 3 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 828 1020
string generator generator/hcg.tcl
string LEFclass CORE
string LEFsite hcg15t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 828 476
string MASKHINTS_PSDM 0 476 828 1020
<< end >>
