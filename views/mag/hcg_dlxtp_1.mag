magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -38 476 2154 1058
<< pwell >>
rect 0 0 2116 408
<< scnmos >>
rect 123 151 153 319
rect 215 151 245 319
rect 307 151 337 319
rect 399 151 429 319
rect 491 151 521 319
rect 583 151 613 319
rect 675 151 705 319
rect 767 151 797 319
rect 859 151 889 319
rect 951 151 981 319
rect 1043 151 1073 319
rect 1135 151 1165 319
rect 1227 151 1257 319
rect 1503 189 1533 319
rect 1595 189 1625 319
rect 1687 189 1717 319
rect 1963 189 1993 319
<< scpmos >>
rect 307 845 337 973
rect 399 845 429 973
rect 859 845 889 973
rect 951 845 981 973
rect 1227 805 1257 973
rect 1503 845 1533 973
rect 1595 845 1625 973
rect 1687 845 1717 973
rect 1963 773 1993 973
<< ndiff >>
rect 67 286 123 319
rect 67 252 75 286
rect 109 252 123 286
rect 67 218 123 252
rect 67 184 75 218
rect 109 184 123 218
rect 67 151 123 184
rect 153 151 215 319
rect 245 286 307 319
rect 245 252 259 286
rect 293 252 307 286
rect 245 218 307 252
rect 245 184 259 218
rect 293 184 307 218
rect 245 151 307 184
rect 337 286 399 319
rect 337 252 351 286
rect 385 252 399 286
rect 337 218 399 252
rect 337 184 351 218
rect 385 184 399 218
rect 337 151 399 184
rect 429 286 491 319
rect 429 252 443 286
rect 477 252 491 286
rect 429 218 491 252
rect 429 184 443 218
rect 477 184 491 218
rect 429 151 491 184
rect 521 151 583 319
rect 613 286 675 319
rect 613 252 627 286
rect 661 252 675 286
rect 613 218 675 252
rect 613 184 627 218
rect 661 184 675 218
rect 613 151 675 184
rect 705 151 767 319
rect 797 286 859 319
rect 797 252 811 286
rect 845 252 859 286
rect 797 218 859 252
rect 797 184 811 218
rect 845 184 859 218
rect 797 151 859 184
rect 889 286 951 319
rect 889 252 903 286
rect 937 252 951 286
rect 889 218 951 252
rect 889 184 903 218
rect 937 184 951 218
rect 889 151 951 184
rect 981 286 1043 319
rect 981 252 995 286
rect 1029 252 1043 286
rect 981 218 1043 252
rect 981 184 995 218
rect 1029 184 1043 218
rect 981 151 1043 184
rect 1073 151 1135 319
rect 1165 286 1227 319
rect 1165 252 1179 286
rect 1213 252 1227 286
rect 1165 218 1227 252
rect 1165 184 1179 218
rect 1213 184 1227 218
rect 1165 151 1227 184
rect 1257 286 1313 319
rect 1257 252 1271 286
rect 1305 252 1313 286
rect 1257 218 1313 252
rect 1257 184 1271 218
rect 1305 184 1313 218
rect 1447 305 1503 319
rect 1447 271 1455 305
rect 1489 271 1503 305
rect 1447 237 1503 271
rect 1447 203 1455 237
rect 1489 203 1503 237
rect 1447 189 1503 203
rect 1533 189 1595 319
rect 1625 305 1687 319
rect 1625 271 1639 305
rect 1673 271 1687 305
rect 1625 237 1687 271
rect 1625 203 1639 237
rect 1673 203 1687 237
rect 1625 189 1687 203
rect 1717 305 1773 319
rect 1717 271 1731 305
rect 1765 271 1773 305
rect 1717 237 1773 271
rect 1717 203 1731 237
rect 1765 203 1773 237
rect 1717 189 1773 203
rect 1907 305 1963 319
rect 1907 271 1915 305
rect 1949 271 1963 305
rect 1907 237 1963 271
rect 1907 203 1915 237
rect 1949 203 1963 237
rect 1907 189 1963 203
rect 1993 305 2049 319
rect 1993 271 2007 305
rect 2041 271 2049 305
rect 1993 237 2049 271
rect 1993 203 2007 237
rect 2041 203 2049 237
rect 1993 189 2049 203
rect 1257 151 1313 184
<< pdiff >>
rect 251 922 307 973
rect 251 888 259 922
rect 293 888 307 922
rect 251 845 307 888
rect 337 960 399 973
rect 337 926 351 960
rect 385 926 399 960
rect 337 892 399 926
rect 337 858 351 892
rect 385 858 399 892
rect 337 845 399 858
rect 429 922 485 973
rect 429 888 443 922
rect 477 888 485 922
rect 429 845 485 888
rect 803 922 859 973
rect 803 888 811 922
rect 845 888 859 922
rect 803 845 859 888
rect 889 960 951 973
rect 889 926 903 960
rect 937 926 951 960
rect 889 892 951 926
rect 889 858 903 892
rect 937 858 951 892
rect 889 845 951 858
rect 981 922 1037 973
rect 981 888 995 922
rect 1029 888 1037 922
rect 981 845 1037 888
rect 1171 940 1227 973
rect 1171 906 1179 940
rect 1213 906 1227 940
rect 1171 872 1227 906
rect 1171 838 1179 872
rect 1213 838 1227 872
rect 1171 805 1227 838
rect 1257 936 1313 973
rect 1257 902 1271 936
rect 1305 902 1313 936
rect 1257 868 1313 902
rect 1257 834 1271 868
rect 1305 834 1313 868
rect 1447 922 1503 973
rect 1447 888 1455 922
rect 1489 888 1503 922
rect 1447 845 1503 888
rect 1533 845 1595 973
rect 1625 960 1687 973
rect 1625 926 1639 960
rect 1673 926 1687 960
rect 1625 892 1687 926
rect 1625 858 1639 892
rect 1673 858 1687 892
rect 1625 845 1687 858
rect 1717 922 1773 973
rect 1717 888 1731 922
rect 1765 888 1773 922
rect 1717 845 1773 888
rect 1907 958 1963 973
rect 1907 924 1915 958
rect 1949 924 1963 958
rect 1907 890 1963 924
rect 1907 856 1915 890
rect 1949 856 1963 890
rect 1257 805 1313 834
rect 1907 822 1963 856
rect 1907 788 1915 822
rect 1949 788 1963 822
rect 1907 773 1963 788
rect 1993 920 2049 973
rect 1993 886 2007 920
rect 2041 886 2049 920
rect 1993 852 2049 886
rect 1993 818 2007 852
rect 2041 818 2049 852
rect 1993 773 2049 818
<< ndiffc >>
rect 75 252 109 286
rect 75 184 109 218
rect 259 252 293 286
rect 259 184 293 218
rect 351 252 385 286
rect 351 184 385 218
rect 443 252 477 286
rect 443 184 477 218
rect 627 252 661 286
rect 627 184 661 218
rect 811 252 845 286
rect 811 184 845 218
rect 903 252 937 286
rect 903 184 937 218
rect 995 252 1029 286
rect 995 184 1029 218
rect 1179 252 1213 286
rect 1179 184 1213 218
rect 1271 252 1305 286
rect 1271 184 1305 218
rect 1455 271 1489 305
rect 1455 203 1489 237
rect 1639 271 1673 305
rect 1639 203 1673 237
rect 1731 271 1765 305
rect 1731 203 1765 237
rect 1915 271 1949 305
rect 1915 203 1949 237
rect 2007 271 2041 305
rect 2007 203 2041 237
<< pdiffc >>
rect 259 888 293 922
rect 351 926 385 960
rect 351 858 385 892
rect 443 888 477 922
rect 811 888 845 922
rect 903 926 937 960
rect 903 858 937 892
rect 995 888 1029 922
rect 1179 906 1213 940
rect 1179 838 1213 872
rect 1271 902 1305 936
rect 1271 834 1305 868
rect 1455 888 1489 922
rect 1639 926 1673 960
rect 1639 858 1673 892
rect 1731 888 1765 922
rect 1915 924 1949 958
rect 1915 856 1949 890
rect 1915 788 1949 822
rect 2007 886 2041 920
rect 2007 818 2041 852
<< poly >>
rect 307 973 337 999
rect 399 973 429 999
rect 859 973 889 999
rect 951 973 981 999
rect 1227 973 1257 999
rect 1503 973 1533 999
rect 1595 973 1625 999
rect 1687 973 1717 999
rect 1963 973 1993 999
rect 307 747 337 845
rect 295 731 349 747
rect 295 697 305 731
rect 339 697 349 731
rect 295 681 349 697
rect 111 595 165 611
rect 111 561 121 595
rect 155 561 165 595
rect 111 545 165 561
rect 123 319 153 545
rect 203 459 257 475
rect 203 425 213 459
rect 247 425 257 459
rect 203 409 257 425
rect 215 319 245 409
rect 307 319 337 681
rect 399 475 429 845
rect 571 799 625 815
rect 571 765 581 799
rect 615 765 625 799
rect 571 749 625 765
rect 479 663 533 679
rect 479 629 489 663
rect 523 629 533 663
rect 479 613 533 629
rect 387 459 441 475
rect 387 425 397 459
rect 431 425 441 459
rect 387 409 441 425
rect 399 319 429 409
rect 491 319 521 613
rect 583 319 613 749
rect 755 663 809 679
rect 755 629 765 663
rect 799 629 809 663
rect 755 613 809 629
rect 663 391 717 407
rect 663 357 673 391
rect 707 357 717 391
rect 663 341 717 357
rect 675 319 705 341
rect 767 319 797 613
rect 859 543 889 845
rect 847 527 901 543
rect 847 493 857 527
rect 891 493 901 527
rect 847 477 901 493
rect 859 319 889 477
rect 951 407 981 845
rect 1031 663 1085 679
rect 1031 629 1041 663
rect 1075 629 1085 663
rect 1031 613 1085 629
rect 939 391 993 407
rect 939 357 949 391
rect 983 357 993 391
rect 939 341 993 357
rect 951 319 981 341
rect 1043 319 1073 613
rect 1227 543 1257 805
rect 1123 527 1257 543
rect 1123 493 1133 527
rect 1167 493 1257 527
rect 1123 477 1257 493
rect 1135 319 1165 477
rect 1227 319 1257 477
rect 1503 475 1533 845
rect 1595 747 1625 845
rect 1583 731 1637 747
rect 1583 697 1593 731
rect 1627 697 1637 731
rect 1583 681 1637 697
rect 1491 459 1545 475
rect 1491 425 1501 459
rect 1535 425 1545 459
rect 1491 409 1545 425
rect 1503 319 1533 409
rect 1595 319 1625 681
rect 1687 475 1717 845
rect 1963 679 1993 773
rect 1951 663 2005 679
rect 1951 629 1961 663
rect 1995 629 2005 663
rect 1951 613 2005 629
rect 1675 459 1729 475
rect 1675 425 1685 459
rect 1719 425 1729 459
rect 1675 409 1729 425
rect 1687 319 1717 409
rect 1963 319 1993 613
rect 1503 163 1533 189
rect 1595 163 1625 189
rect 1687 163 1717 189
rect 1963 163 1993 189
rect 123 125 153 151
rect 215 125 245 151
rect 307 125 337 151
rect 399 125 429 151
rect 491 125 521 151
rect 583 125 613 151
rect 675 125 705 151
rect 767 125 797 151
rect 859 125 889 151
rect 951 125 981 151
rect 1043 125 1073 151
rect 1135 125 1165 151
rect 1227 125 1257 151
<< polycont >>
rect 305 697 339 731
rect 121 561 155 595
rect 213 425 247 459
rect 581 765 615 799
rect 489 629 523 663
rect 397 425 431 459
rect 765 629 799 663
rect 673 357 707 391
rect 857 493 891 527
rect 1041 629 1075 663
rect 949 357 983 391
rect 1133 493 1167 527
rect 1593 697 1627 731
rect 1501 425 1535 459
rect 1961 629 1995 663
rect 1685 425 1719 459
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
rect 1075 1003 1133 1037
rect 1167 1003 1225 1037
rect 1259 1003 1317 1037
rect 1351 1003 1409 1037
rect 1443 1003 1501 1037
rect 1535 1003 1593 1037
rect 1627 1003 1685 1037
rect 1719 1003 1777 1037
rect 1811 1003 1869 1037
rect 1903 1003 1961 1037
rect 1995 1003 2053 1037
rect 2087 1003 2116 1037
rect 351 960 385 1003
rect 259 922 293 938
rect 259 799 293 888
rect 903 960 937 1003
rect 351 892 385 926
rect 351 833 385 858
rect 443 922 477 938
rect 811 935 845 938
rect 443 867 477 888
rect 247 765 293 799
rect 443 731 477 833
rect 565 765 581 799
rect 615 765 631 799
rect 289 697 305 731
rect 339 697 355 731
rect 431 697 477 731
rect 581 731 615 765
rect 473 629 489 663
rect 523 629 539 663
rect 105 561 121 595
rect 155 561 171 595
rect 121 391 155 561
rect 213 459 247 629
rect 673 595 707 901
rect 811 833 845 888
rect 1179 940 1213 1003
rect 1639 960 1673 1003
rect 903 892 937 926
rect 903 833 937 858
rect 995 922 1029 938
rect 995 799 1029 888
rect 1179 872 1213 906
rect 1179 822 1213 838
rect 1271 936 1305 952
rect 1271 868 1305 902
rect 1455 922 1489 938
rect 749 629 765 663
rect 799 629 815 663
rect 857 595 891 765
rect 765 561 891 595
rect 949 765 995 799
rect 397 459 431 561
rect 765 459 799 561
rect 949 527 983 765
rect 1025 629 1041 663
rect 1075 629 1091 663
rect 1133 595 1167 697
rect 1133 527 1167 561
rect 841 493 857 527
rect 891 493 1075 527
rect 1117 493 1133 527
rect 1167 493 1183 527
rect 1041 459 1075 493
rect 197 425 213 459
rect 247 425 263 459
rect 305 425 397 459
rect 431 425 447 459
rect 765 425 845 459
rect 1041 425 1121 459
rect 305 391 339 425
rect 811 391 845 425
rect 259 357 339 391
rect 657 357 673 391
rect 707 357 723 391
rect 811 357 949 391
rect 983 357 999 391
rect 75 286 109 323
rect 75 218 109 252
rect 75 17 109 184
rect 259 286 293 357
rect 259 218 293 252
rect 259 153 293 184
rect 351 286 385 323
rect 351 218 385 252
rect 351 17 385 184
rect 443 286 477 323
rect 443 218 477 221
rect 443 153 477 184
rect 627 286 661 323
rect 627 218 661 252
rect 627 17 661 184
rect 811 286 845 357
rect 811 218 845 252
rect 811 153 845 184
rect 903 286 937 323
rect 903 218 937 252
rect 903 17 937 184
rect 995 286 1029 289
rect 995 218 1029 252
rect 1087 255 1121 425
rect 1271 391 1305 834
rect 1179 286 1213 323
rect 995 153 1029 184
rect 1179 218 1213 252
rect 1179 17 1213 184
rect 1271 286 1305 357
rect 1363 323 1397 833
rect 1455 663 1489 888
rect 1915 958 1949 1003
rect 1639 892 1673 926
rect 1639 833 1673 858
rect 1731 922 1765 938
rect 1731 799 1765 888
rect 1915 890 1949 924
rect 1915 822 1949 856
rect 1731 765 1811 799
rect 1915 765 1949 788
rect 2007 920 2041 936
rect 2007 852 2041 886
rect 1593 731 1627 765
rect 1577 697 1593 731
rect 1627 697 1643 731
rect 1777 595 1811 765
rect 2007 731 2041 818
rect 2007 697 2087 731
rect 1685 459 1719 527
rect 1485 425 1501 459
rect 1535 425 1581 459
rect 1669 425 1685 459
rect 1719 425 1735 459
rect 1455 305 1489 357
rect 1271 218 1305 252
rect 1547 323 1581 425
rect 1777 391 1811 561
rect 1731 357 1811 391
rect 1945 629 1961 663
rect 1995 629 2011 663
rect 1869 391 1903 629
rect 2053 595 2087 697
rect 2007 561 2087 595
rect 2007 527 2041 561
rect 1961 425 2041 527
rect 1639 305 1673 323
rect 1455 237 1489 271
rect 1455 187 1489 203
rect 1639 237 1673 271
rect 1271 153 1305 184
rect 1639 17 1673 203
rect 1731 305 1765 357
rect 1731 237 1765 271
rect 1731 187 1765 203
rect 1915 305 1949 323
rect 1915 237 1949 271
rect 1915 17 1949 203
rect 2007 305 2041 425
rect 2007 237 2041 271
rect 2007 187 2041 203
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
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2116 17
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
rect 1133 1003 1167 1037
rect 1225 1003 1259 1037
rect 1317 1003 1351 1037
rect 1409 1003 1443 1037
rect 1501 1003 1535 1037
rect 1593 1003 1627 1037
rect 1685 1003 1719 1037
rect 1777 1003 1811 1037
rect 1869 1003 1903 1037
rect 1961 1003 1995 1037
rect 2053 1003 2087 1037
rect 443 833 477 867
rect 213 765 247 799
rect 673 901 707 935
rect 305 697 339 731
rect 397 697 431 731
rect 581 697 615 731
rect 213 629 247 663
rect 489 629 523 663
rect 811 922 845 935
rect 811 901 845 922
rect 857 765 891 799
rect 765 629 799 663
rect 397 561 431 595
rect 673 561 707 595
rect 995 765 1029 799
rect 1133 697 1167 731
rect 1041 629 1075 663
rect 1133 561 1167 595
rect 121 357 155 391
rect 673 357 707 391
rect 443 252 477 255
rect 443 221 477 252
rect 995 289 1029 323
rect 1271 357 1305 391
rect 1087 221 1121 255
rect 1363 833 1397 867
rect 1593 765 1627 799
rect 1455 629 1489 663
rect 1777 561 1811 595
rect 1363 289 1397 323
rect 1455 357 1489 391
rect 1869 629 1903 663
rect 1961 629 1995 663
rect 1869 357 1903 391
rect 1547 289 1581 323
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
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
rect 1501 -17 1535 17
rect 1593 -17 1627 17
rect 1685 -17 1719 17
rect 1777 -17 1811 17
rect 1869 -17 1903 17
rect 1961 -17 1995 17
rect 2053 -17 2087 17
<< metal1 >>
rect 0 1037 2116 1068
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
rect 1075 1003 1133 1037
rect 1167 1003 1225 1037
rect 1259 1003 1317 1037
rect 1351 1003 1409 1037
rect 1443 1003 1501 1037
rect 1535 1003 1593 1037
rect 1627 1003 1685 1037
rect 1719 1003 1777 1037
rect 1811 1003 1869 1037
rect 1903 1003 1961 1037
rect 1995 1003 2053 1037
rect 2087 1003 2116 1037
rect 0 972 2116 1003
rect 661 935 719 941
rect 661 901 673 935
rect 707 932 719 935
rect 799 935 857 941
rect 799 932 811 935
rect 707 904 811 932
rect 707 901 719 904
rect 661 895 719 901
rect 799 901 811 904
rect 845 901 857 935
rect 799 895 857 901
rect 431 867 489 873
rect 431 833 443 867
rect 477 864 489 867
rect 1351 867 1409 873
rect 1351 864 1363 867
rect 477 836 1363 864
rect 477 833 489 836
rect 431 827 489 833
rect 1351 833 1363 836
rect 1397 833 1409 867
rect 1351 827 1409 833
rect 201 799 259 805
rect 201 765 213 799
rect 247 796 259 799
rect 845 799 903 805
rect 845 796 857 799
rect 247 768 857 796
rect 247 765 259 768
rect 201 759 259 765
rect 845 765 857 768
rect 891 765 903 799
rect 845 759 903 765
rect 983 799 1041 805
rect 983 765 995 799
rect 1029 796 1041 799
rect 1581 799 1639 805
rect 1581 796 1593 799
rect 1029 768 1593 796
rect 1029 765 1041 768
rect 983 759 1041 765
rect 1581 765 1593 768
rect 1627 765 1639 799
rect 1581 759 1639 765
rect 293 731 351 737
rect 293 697 305 731
rect 339 728 351 731
rect 385 731 443 737
rect 385 728 397 731
rect 339 700 397 728
rect 339 697 351 700
rect 293 691 351 697
rect 385 697 397 700
rect 431 697 443 731
rect 385 691 443 697
rect 569 731 627 737
rect 569 697 581 731
rect 615 728 627 731
rect 1121 731 1179 737
rect 1121 728 1133 731
rect 615 700 1133 728
rect 615 697 627 700
rect 569 691 627 697
rect 1121 697 1133 700
rect 1167 697 1179 731
rect 1121 691 1179 697
rect 201 663 259 669
rect 201 629 213 663
rect 247 660 259 663
rect 477 663 535 669
rect 477 660 489 663
rect 247 632 489 660
rect 247 629 259 632
rect 201 623 259 629
rect 477 629 489 632
rect 523 660 535 663
rect 753 663 811 669
rect 753 660 765 663
rect 523 632 765 660
rect 523 629 535 632
rect 477 623 535 629
rect 753 629 765 632
rect 799 660 811 663
rect 1029 663 1087 669
rect 1029 660 1041 663
rect 799 632 1041 660
rect 799 629 811 632
rect 753 623 811 629
rect 1029 629 1041 632
rect 1075 629 1087 663
rect 1029 623 1087 629
rect 1443 663 1501 669
rect 1443 629 1455 663
rect 1489 660 1501 663
rect 1857 663 1915 669
rect 1857 660 1869 663
rect 1489 632 1869 660
rect 1489 629 1501 632
rect 1443 623 1501 629
rect 1857 629 1869 632
rect 1903 660 1915 663
rect 1949 663 2007 669
rect 1949 660 1961 663
rect 1903 632 1961 660
rect 1903 629 1915 632
rect 1857 623 1915 629
rect 1949 629 1961 632
rect 1995 629 2007 663
rect 1949 623 2007 629
rect 385 595 443 601
rect 385 561 397 595
rect 431 592 443 595
rect 661 595 719 601
rect 661 592 673 595
rect 431 564 673 592
rect 431 561 443 564
rect 385 555 443 561
rect 661 561 673 564
rect 707 561 719 595
rect 661 555 719 561
rect 1121 595 1179 601
rect 1121 561 1133 595
rect 1167 592 1179 595
rect 1765 595 1823 601
rect 1765 592 1777 595
rect 1167 564 1777 592
rect 1167 561 1179 564
rect 1121 555 1179 561
rect 1765 561 1777 564
rect 1811 561 1823 595
rect 1765 555 1823 561
rect 109 391 167 397
rect 109 357 121 391
rect 155 388 167 391
rect 661 391 719 397
rect 661 388 673 391
rect 155 360 673 388
rect 155 357 167 360
rect 109 351 167 357
rect 661 357 673 360
rect 707 388 719 391
rect 1259 391 1317 397
rect 1259 388 1271 391
rect 707 360 1271 388
rect 707 357 719 360
rect 661 351 719 357
rect 1259 357 1271 360
rect 1305 357 1317 391
rect 1259 351 1317 357
rect 1443 391 1501 397
rect 1443 357 1455 391
rect 1489 388 1501 391
rect 1857 391 1915 397
rect 1857 388 1869 391
rect 1489 360 1869 388
rect 1489 357 1501 360
rect 1443 351 1501 357
rect 1857 357 1869 360
rect 1903 357 1915 391
rect 1857 351 1915 357
rect 983 323 1041 329
rect 983 289 995 323
rect 1029 320 1041 323
rect 1351 323 1409 329
rect 1351 320 1363 323
rect 1029 292 1363 320
rect 1029 289 1041 292
rect 983 283 1041 289
rect 1351 289 1363 292
rect 1397 320 1409 323
rect 1535 323 1593 329
rect 1535 320 1547 323
rect 1397 292 1547 320
rect 1397 289 1409 292
rect 1351 283 1409 289
rect 1535 289 1547 292
rect 1581 289 1593 323
rect 1535 283 1593 289
rect 431 255 489 261
rect 431 221 443 255
rect 477 252 489 255
rect 1075 255 1133 261
rect 1075 252 1087 255
rect 477 224 1087 252
rect 477 221 489 224
rect 431 215 489 221
rect 1075 221 1087 224
rect 1121 221 1133 255
rect 1075 215 1133 221
rect 0 17 2116 48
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
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2116 17
rect 0 -48 2116 -17
<< labels >>
flabel locali 1685 425 1719 527 0 FreeSans 160 0 0 0 D
port 1 nsew signal input
flabel locali 213 425 247 527 0 FreeSans 160 0 0 0 GATE
port 2 nsew signal input
flabel locali 1961 425 1995 527 0 FreeSans 160 0 0 0 Q
port 3 nsew signal output
flabel locali 443 153 477 184 0 FreeSans 160 0 0 0 n0
flabel locali 259 153 293 323 0 FreeSans 160 0 0 0 n1
flabel locali 995 153 1029 323 0 FreeSans 160 0 0 0 n2
flabel locali 811 153 845 323 0 FreeSans 160 0 0 0 n3
flabel ndiff 521 151 577 319 0 FreeSans 160 0 0 0 w0
flabel ndiff 153 151 209 319 0 FreeSans 160 0 0 0 w1
flabel ndiff 1073 151 1129 319 0 FreeSans 160 0 0 0 w2
flabel ndiff 705 151 761 319 0 FreeSans 160 0 0 0 w3
flabel locali 1731 187 1765 323 0 FreeSans 160 0 0 0 da
flabel locali 1271 153 1305 323 0 FreeSans 160 0 0 0 dc
flabel locali 1455 187 1489 323 0 FreeSans 160 0 0 0 qb
flabel ndiff 1533 189 1589 319 0 FreeSans 160 0 0 0 s1
flabel pdiff 1533 845 1589 973 0 FreeSans 160 0 0 0 t1
flabel metal1 0 -48 2116 48 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 0 972 2116 1068 0 FreeSans 160 0 0 0 VPWR
port 7 nsew power bidirectional
flabel nwell 29 1003 63 1037 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
flabel pwell 29 0 63 17 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2116 1020
string generator generator/hcg.tcl
string LEFclass CORE
string LEFsite hcg15t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 2116 476
string MASKHINTS_PSDM 0 476 2116 1020
<< end >>
