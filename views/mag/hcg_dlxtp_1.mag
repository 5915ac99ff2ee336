magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -38 476 2430 1058
<< pwell >>
rect 0 0 2392 408
<< scnmos >>
rect 123 47 153 131
rect 215 47 245 131
rect 307 47 337 131
rect 399 47 429 131
rect 491 47 521 131
rect 767 47 797 131
rect 859 47 889 131
rect 951 47 981 131
rect 1043 47 1073 131
rect 1319 47 1349 131
rect 1411 47 1441 131
rect 1503 47 1533 131
rect 1779 47 1809 131
rect 1871 47 1901 131
rect 1963 47 1993 131
rect 2239 47 2269 177
<< scpmos >>
rect 123 889 153 973
rect 215 889 245 973
rect 307 889 337 973
rect 399 889 429 973
rect 491 889 521 973
rect 767 889 797 973
rect 859 889 889 973
rect 951 889 981 973
rect 1043 889 1073 973
rect 1319 889 1349 973
rect 1411 889 1441 973
rect 1503 889 1533 973
rect 1779 889 1809 973
rect 1871 889 1901 973
rect 1963 889 1993 973
rect 2239 773 2269 973
<< ndiff >>
rect 2183 163 2239 177
rect 67 110 123 131
rect 67 76 75 110
rect 109 76 123 110
rect 67 47 123 76
rect 153 106 215 131
rect 153 72 167 106
rect 201 72 215 106
rect 153 47 215 72
rect 245 110 307 131
rect 245 76 259 110
rect 293 76 307 110
rect 245 47 307 76
rect 337 110 399 131
rect 337 76 351 110
rect 385 76 399 110
rect 337 47 399 76
rect 429 106 491 131
rect 429 72 443 106
rect 477 72 491 106
rect 429 47 491 72
rect 521 110 577 131
rect 521 76 535 110
rect 569 76 577 110
rect 521 47 577 76
rect 711 110 767 131
rect 711 76 719 110
rect 753 76 767 110
rect 711 47 767 76
rect 797 110 859 131
rect 797 76 811 110
rect 845 76 859 110
rect 797 47 859 76
rect 889 106 951 131
rect 889 72 903 106
rect 937 72 951 106
rect 889 47 951 72
rect 981 110 1043 131
rect 981 76 995 110
rect 1029 76 1043 110
rect 981 47 1043 76
rect 1073 110 1129 131
rect 1073 76 1087 110
rect 1121 76 1129 110
rect 1073 47 1129 76
rect 1263 110 1319 131
rect 1263 76 1271 110
rect 1305 76 1319 110
rect 1263 47 1319 76
rect 1349 106 1411 131
rect 1349 72 1363 106
rect 1397 72 1411 106
rect 1349 47 1411 72
rect 1441 110 1503 131
rect 1441 76 1455 110
rect 1489 76 1503 110
rect 1441 47 1503 76
rect 1533 110 1589 131
rect 1533 76 1547 110
rect 1581 76 1589 110
rect 1533 47 1589 76
rect 1723 110 1779 131
rect 1723 76 1731 110
rect 1765 76 1779 110
rect 1723 47 1779 76
rect 1809 106 1871 131
rect 1809 72 1823 106
rect 1857 72 1871 106
rect 1809 47 1871 72
rect 1901 47 1963 131
rect 1993 110 2049 131
rect 1993 76 2007 110
rect 2041 76 2049 110
rect 1993 47 2049 76
rect 2183 129 2191 163
rect 2225 129 2239 163
rect 2183 95 2239 129
rect 2183 61 2191 95
rect 2225 61 2239 95
rect 2183 47 2239 61
rect 2269 133 2325 177
rect 2269 99 2283 133
rect 2317 99 2325 133
rect 2269 47 2325 99
<< pdiff >>
rect 67 944 123 973
rect 67 910 75 944
rect 109 910 123 944
rect 67 889 123 910
rect 153 948 215 973
rect 153 914 167 948
rect 201 914 215 948
rect 153 889 215 914
rect 245 944 307 973
rect 245 910 259 944
rect 293 910 307 944
rect 245 889 307 910
rect 337 944 399 973
rect 337 910 351 944
rect 385 910 399 944
rect 337 889 399 910
rect 429 948 491 973
rect 429 914 443 948
rect 477 914 491 948
rect 429 889 491 914
rect 521 944 577 973
rect 521 910 535 944
rect 569 910 577 944
rect 521 889 577 910
rect 711 944 767 973
rect 711 910 719 944
rect 753 910 767 944
rect 711 889 767 910
rect 797 944 859 973
rect 797 910 811 944
rect 845 910 859 944
rect 797 889 859 910
rect 889 948 951 973
rect 889 914 903 948
rect 937 914 951 948
rect 889 889 951 914
rect 981 944 1043 973
rect 981 910 995 944
rect 1029 910 1043 944
rect 981 889 1043 910
rect 1073 944 1129 973
rect 1073 910 1087 944
rect 1121 910 1129 944
rect 1073 889 1129 910
rect 1263 944 1319 973
rect 1263 910 1271 944
rect 1305 910 1319 944
rect 1263 889 1319 910
rect 1349 948 1411 973
rect 1349 914 1363 948
rect 1397 914 1411 948
rect 1349 889 1411 914
rect 1441 944 1503 973
rect 1441 910 1455 944
rect 1489 910 1503 944
rect 1441 889 1503 910
rect 1533 944 1589 973
rect 1533 910 1547 944
rect 1581 910 1589 944
rect 1533 889 1589 910
rect 1723 944 1779 973
rect 1723 910 1731 944
rect 1765 910 1779 944
rect 1723 889 1779 910
rect 1809 948 1871 973
rect 1809 914 1823 948
rect 1857 914 1871 948
rect 1809 889 1871 914
rect 1901 889 1963 973
rect 1993 944 2049 973
rect 1993 910 2007 944
rect 2041 910 2049 944
rect 1993 889 2049 910
rect 2183 958 2239 973
rect 2183 924 2191 958
rect 2225 924 2239 958
rect 2183 890 2239 924
rect 2183 856 2191 890
rect 2225 856 2239 890
rect 2183 822 2239 856
rect 2183 788 2191 822
rect 2225 788 2239 822
rect 2183 773 2239 788
rect 2269 920 2325 973
rect 2269 886 2283 920
rect 2317 886 2325 920
rect 2269 852 2325 886
rect 2269 818 2283 852
rect 2317 818 2325 852
rect 2269 773 2325 818
<< ndiffc >>
rect 75 76 109 110
rect 167 72 201 106
rect 259 76 293 110
rect 351 76 385 110
rect 443 72 477 106
rect 535 76 569 110
rect 719 76 753 110
rect 811 76 845 110
rect 903 72 937 106
rect 995 76 1029 110
rect 1087 76 1121 110
rect 1271 76 1305 110
rect 1363 72 1397 106
rect 1455 76 1489 110
rect 1547 76 1581 110
rect 1731 76 1765 110
rect 1823 72 1857 106
rect 2007 76 2041 110
rect 2191 129 2225 163
rect 2191 61 2225 95
rect 2283 99 2317 133
<< pdiffc >>
rect 75 910 109 944
rect 167 914 201 948
rect 259 910 293 944
rect 351 910 385 944
rect 443 914 477 948
rect 535 910 569 944
rect 719 910 753 944
rect 811 910 845 944
rect 903 914 937 948
rect 995 910 1029 944
rect 1087 910 1121 944
rect 1271 910 1305 944
rect 1363 914 1397 948
rect 1455 910 1489 944
rect 1547 910 1581 944
rect 1731 910 1765 944
rect 1823 914 1857 948
rect 2007 910 2041 944
rect 2191 924 2225 958
rect 2191 856 2225 890
rect 2191 788 2225 822
rect 2283 886 2317 920
rect 2283 818 2317 852
<< poly >>
rect 123 973 153 999
rect 215 973 245 999
rect 307 973 337 999
rect 399 973 429 999
rect 491 973 521 999
rect 767 973 797 999
rect 859 973 889 999
rect 951 973 981 999
rect 1043 973 1073 999
rect 1319 973 1349 999
rect 1411 973 1441 999
rect 1503 973 1533 999
rect 1779 973 1809 999
rect 1871 973 1901 999
rect 1963 973 1993 999
rect 2239 973 2269 999
rect 123 475 153 889
rect 111 459 165 475
rect 111 425 121 459
rect 155 425 165 459
rect 111 409 165 425
rect 123 131 153 409
rect 215 339 245 889
rect 307 679 337 889
rect 399 815 429 889
rect 387 799 441 815
rect 387 765 397 799
rect 431 765 441 799
rect 387 749 441 765
rect 295 663 349 679
rect 295 629 305 663
rect 339 629 349 663
rect 295 613 349 629
rect 295 459 349 475
rect 295 425 305 459
rect 339 425 349 459
rect 295 409 349 425
rect 203 323 257 339
rect 203 289 213 323
rect 247 289 257 323
rect 203 273 257 289
rect 215 131 245 273
rect 307 131 337 409
rect 399 131 429 749
rect 491 339 521 889
rect 767 611 797 889
rect 859 747 889 889
rect 847 731 901 747
rect 847 697 857 731
rect 891 697 901 731
rect 847 681 901 697
rect 755 595 809 611
rect 755 561 765 595
rect 799 561 809 595
rect 755 545 809 561
rect 479 323 533 339
rect 479 289 489 323
rect 523 289 533 323
rect 479 273 533 289
rect 755 323 809 339
rect 755 289 765 323
rect 799 289 809 323
rect 755 273 809 289
rect 491 131 521 273
rect 767 131 797 273
rect 859 131 889 681
rect 951 475 981 889
rect 1043 611 1073 889
rect 1031 595 1085 611
rect 1031 561 1041 595
rect 1075 561 1085 595
rect 1031 545 1085 561
rect 939 459 993 475
rect 939 425 949 459
rect 983 425 993 459
rect 939 409 993 425
rect 951 131 981 409
rect 1319 339 1349 889
rect 1411 747 1441 889
rect 1399 731 1453 747
rect 1399 697 1409 731
rect 1443 697 1453 731
rect 1399 681 1453 697
rect 1031 323 1085 339
rect 1031 289 1041 323
rect 1075 289 1085 323
rect 1031 273 1085 289
rect 1307 323 1361 339
rect 1307 289 1317 323
rect 1351 289 1361 323
rect 1307 273 1361 289
rect 1043 131 1073 273
rect 1319 131 1349 273
rect 1411 131 1441 681
rect 1503 611 1533 889
rect 1491 595 1545 611
rect 1491 561 1501 595
rect 1535 561 1545 595
rect 1491 545 1545 561
rect 1779 339 1809 889
rect 1871 475 1901 889
rect 1859 459 1913 475
rect 1859 425 1869 459
rect 1903 425 1913 459
rect 1859 409 1913 425
rect 1491 323 1545 339
rect 1491 289 1501 323
rect 1535 289 1545 323
rect 1491 273 1545 289
rect 1767 323 1821 339
rect 1767 289 1777 323
rect 1811 289 1821 323
rect 1767 273 1821 289
rect 1503 131 1533 273
rect 1779 131 1809 273
rect 1871 131 1901 409
rect 1963 339 1993 889
rect 2239 679 2269 773
rect 2227 663 2281 679
rect 2227 629 2237 663
rect 2271 629 2281 663
rect 2227 613 2281 629
rect 1951 323 2005 339
rect 1951 289 1961 323
rect 1995 289 2005 323
rect 1951 273 2005 289
rect 1963 131 1993 273
rect 2239 177 2269 613
rect 123 21 153 47
rect 215 21 245 47
rect 307 21 337 47
rect 399 21 429 47
rect 491 21 521 47
rect 767 21 797 47
rect 859 21 889 47
rect 951 21 981 47
rect 1043 21 1073 47
rect 1319 21 1349 47
rect 1411 21 1441 47
rect 1503 21 1533 47
rect 1779 21 1809 47
rect 1871 21 1901 47
rect 1963 21 1993 47
rect 2239 21 2269 47
<< polycont >>
rect 121 425 155 459
rect 397 765 431 799
rect 305 629 339 663
rect 305 425 339 459
rect 213 289 247 323
rect 857 697 891 731
rect 765 561 799 595
rect 489 289 523 323
rect 765 289 799 323
rect 1041 561 1075 595
rect 949 425 983 459
rect 1409 697 1443 731
rect 1041 289 1075 323
rect 1317 289 1351 323
rect 1501 561 1535 595
rect 1869 425 1903 459
rect 1501 289 1535 323
rect 1777 289 1811 323
rect 2237 629 2271 663
rect 1961 289 1995 323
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
rect 2087 1003 2145 1037
rect 2179 1003 2237 1037
rect 2271 1003 2329 1037
rect 2363 1003 2392 1037
rect 75 944 109 960
rect 75 799 109 910
rect 167 948 201 1003
rect 167 898 201 914
rect 259 944 293 960
rect 259 799 293 910
rect 351 944 385 960
rect 351 867 385 910
rect 443 948 477 1003
rect 443 898 477 914
rect 535 944 569 960
rect 719 944 753 960
rect 535 833 569 901
rect 627 799 661 901
rect 29 765 109 799
rect 213 765 293 799
rect 381 765 397 799
rect 431 765 447 799
rect 29 731 63 765
rect 29 255 63 697
rect 213 663 247 765
rect 397 731 431 765
rect 305 663 339 697
rect 289 629 305 663
rect 339 629 355 663
rect 489 595 523 765
rect 581 765 661 799
rect 719 867 753 910
rect 581 595 615 765
rect 719 731 753 833
rect 811 944 845 960
rect 811 799 845 910
rect 903 948 937 1003
rect 903 898 937 914
rect 995 944 1029 960
rect 995 731 1029 901
rect 1087 944 1121 960
rect 1087 867 1121 910
rect 1087 799 1121 833
rect 1271 944 1305 960
rect 1271 799 1305 910
rect 1363 948 1397 1003
rect 1363 898 1397 914
rect 1455 944 1489 960
rect 1455 799 1489 910
rect 1547 944 1581 960
rect 1731 944 1765 960
rect 1547 867 1581 910
rect 1087 765 1167 799
rect 121 459 155 527
rect 105 425 121 459
rect 155 425 171 459
rect 289 425 305 459
rect 339 425 355 459
rect 121 323 155 425
rect 213 323 247 357
rect 305 323 339 425
rect 197 289 213 323
rect 247 289 263 323
rect 397 255 431 561
rect 473 289 489 323
rect 523 289 539 323
rect 581 255 615 561
rect 29 221 109 255
rect 75 110 109 221
rect 259 221 431 255
rect 535 221 615 255
rect 673 697 753 731
rect 841 697 857 731
rect 891 697 1029 731
rect 1133 731 1167 765
rect 673 255 707 697
rect 749 561 765 595
rect 799 561 815 595
rect 903 459 937 629
rect 1041 595 1075 629
rect 1025 561 1041 595
rect 1075 561 1091 595
rect 857 425 949 459
rect 983 425 999 459
rect 749 289 765 323
rect 799 289 815 323
rect 857 255 891 425
rect 673 221 753 255
rect 75 60 109 76
rect 167 106 201 122
rect 167 17 201 72
rect 259 110 293 221
rect 259 60 293 76
rect 351 119 385 126
rect 351 60 385 76
rect 443 106 477 122
rect 443 17 477 72
rect 535 110 569 221
rect 535 60 569 76
rect 719 119 753 221
rect 719 60 753 76
rect 811 221 891 255
rect 949 255 983 357
rect 1025 289 1041 323
rect 1075 289 1091 323
rect 1133 255 1167 697
rect 949 221 1029 255
rect 811 110 845 221
rect 811 60 845 76
rect 903 106 937 122
rect 903 17 937 72
rect 995 110 1029 221
rect 995 60 1029 76
rect 1087 221 1167 255
rect 1225 765 1305 799
rect 1455 765 1535 799
rect 1225 595 1259 765
rect 1363 731 1397 765
rect 1363 697 1409 731
rect 1443 697 1459 731
rect 1501 663 1535 765
rect 1225 255 1259 561
rect 1409 629 1535 663
rect 1409 391 1443 629
rect 1639 595 1673 901
rect 1485 561 1501 595
rect 1535 561 1551 595
rect 1731 663 1765 910
rect 1823 948 1857 1003
rect 1823 898 1857 914
rect 2007 944 2041 960
rect 2007 799 2041 910
rect 2191 958 2225 1003
rect 2191 890 2225 924
rect 2191 822 2225 856
rect 2007 765 2087 799
rect 2191 765 2225 788
rect 2283 920 2317 936
rect 2283 852 2317 886
rect 1731 527 1765 629
rect 2053 663 2087 765
rect 2283 731 2317 818
rect 2283 697 2363 731
rect 2221 629 2237 663
rect 2271 629 2287 663
rect 1685 493 1765 527
rect 1301 289 1317 323
rect 1351 289 1367 323
rect 1485 289 1501 323
rect 1535 289 1551 323
rect 1685 255 1719 493
rect 1869 459 1903 561
rect 1853 425 1869 459
rect 1903 425 1919 459
rect 1761 289 1777 323
rect 1811 289 1827 323
rect 1869 255 1903 425
rect 1961 323 1995 357
rect 1945 289 1961 323
rect 1995 289 2011 323
rect 2053 255 2087 629
rect 2329 595 2363 697
rect 2283 561 2363 595
rect 2283 527 2317 561
rect 2237 425 2317 527
rect 1225 221 1305 255
rect 1685 221 1765 255
rect 1869 221 1949 255
rect 1087 119 1121 221
rect 1087 60 1121 76
rect 1271 110 1305 221
rect 1271 60 1305 76
rect 1363 106 1397 122
rect 1363 17 1397 72
rect 1455 110 1489 153
rect 1455 60 1489 76
rect 1547 119 1581 187
rect 1547 60 1581 76
rect 1731 110 1765 221
rect 1915 187 1949 221
rect 2007 221 2087 255
rect 1731 60 1765 76
rect 1823 106 1857 122
rect 1823 17 1857 72
rect 2007 110 2041 221
rect 2007 60 2041 76
rect 2191 163 2225 187
rect 2191 95 2225 129
rect 2283 133 2317 425
rect 2283 83 2317 99
rect 2191 17 2225 61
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
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2392 17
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
rect 2145 1003 2179 1037
rect 2237 1003 2271 1037
rect 2329 1003 2363 1037
rect 535 910 569 935
rect 535 901 569 910
rect 351 833 385 867
rect 627 901 661 935
rect 489 765 523 799
rect 29 697 63 731
rect 305 697 339 731
rect 397 697 431 731
rect 213 629 247 663
rect 397 561 431 595
rect 489 561 523 595
rect 719 833 753 867
rect 995 910 1029 935
rect 995 901 1029 910
rect 811 765 845 799
rect 1087 833 1121 867
rect 1547 833 1581 867
rect 1639 901 1673 935
rect 581 561 615 595
rect 213 357 247 391
rect 121 289 155 323
rect 305 289 339 323
rect 489 289 523 323
rect 1133 697 1167 731
rect 903 629 937 663
rect 765 561 799 595
rect 1041 629 1075 663
rect 765 289 799 323
rect 351 110 385 119
rect 351 85 385 110
rect 719 110 753 119
rect 719 85 753 110
rect 949 357 983 391
rect 1041 289 1075 323
rect 1363 765 1397 799
rect 1225 561 1259 595
rect 1501 561 1535 595
rect 1639 561 1673 595
rect 1731 629 1765 663
rect 2053 629 2087 663
rect 2237 629 2271 663
rect 1409 357 1443 391
rect 1869 561 1903 595
rect 1317 289 1351 323
rect 1501 289 1535 323
rect 1777 289 1811 323
rect 1961 357 1995 391
rect 1087 110 1121 119
rect 1087 85 1121 110
rect 1455 153 1489 187
rect 1547 110 1581 119
rect 1547 85 1581 110
rect 1915 153 1949 187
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
rect 2145 -17 2179 17
rect 2237 -17 2271 17
rect 2329 -17 2363 17
<< metal1 >>
rect 0 1037 2392 1068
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
rect 2087 1003 2145 1037
rect 2179 1003 2237 1037
rect 2271 1003 2329 1037
rect 2363 1003 2392 1037
rect 0 972 2392 1003
rect 523 935 581 941
rect 523 901 535 935
rect 569 932 581 935
rect 615 935 673 941
rect 615 932 627 935
rect 569 904 627 932
rect 569 901 581 904
rect 523 895 581 901
rect 615 901 627 904
rect 661 901 673 935
rect 615 895 673 901
rect 983 935 1041 941
rect 983 901 995 935
rect 1029 932 1041 935
rect 1627 935 1685 941
rect 1627 932 1639 935
rect 1029 904 1639 932
rect 1029 901 1041 904
rect 983 895 1041 901
rect 1627 901 1639 904
rect 1673 901 1685 935
rect 1627 895 1685 901
rect 339 867 397 873
rect 339 833 351 867
rect 385 864 397 867
rect 707 867 765 873
rect 707 864 719 867
rect 385 836 719 864
rect 385 833 397 836
rect 339 827 397 833
rect 707 833 719 836
rect 753 833 765 867
rect 707 827 765 833
rect 1075 867 1133 873
rect 1075 833 1087 867
rect 1121 864 1133 867
rect 1535 867 1593 873
rect 1535 864 1547 867
rect 1121 836 1547 864
rect 1121 833 1133 836
rect 1075 827 1133 833
rect 1535 833 1547 836
rect 1581 833 1593 867
rect 1535 827 1593 833
rect 477 799 535 805
rect 477 765 489 799
rect 523 796 535 799
rect 799 799 857 805
rect 799 796 811 799
rect 523 768 811 796
rect 523 765 535 768
rect 477 759 535 765
rect 799 765 811 768
rect 845 796 857 799
rect 1351 799 1409 805
rect 1351 796 1363 799
rect 845 768 1363 796
rect 845 765 857 768
rect 799 759 857 765
rect 1351 765 1363 768
rect 1397 765 1409 799
rect 1351 759 1409 765
rect 17 731 75 737
rect 17 697 29 731
rect 63 728 75 731
rect 293 731 351 737
rect 293 728 305 731
rect 63 700 305 728
rect 63 697 75 700
rect 17 691 75 697
rect 293 697 305 700
rect 339 697 351 731
rect 293 691 351 697
rect 385 731 443 737
rect 385 697 397 731
rect 431 728 443 731
rect 1121 731 1179 737
rect 1121 728 1133 731
rect 431 700 1133 728
rect 431 697 443 700
rect 385 691 443 697
rect 1121 697 1133 700
rect 1167 697 1179 731
rect 1121 691 1179 697
rect 201 663 259 669
rect 201 629 213 663
rect 247 660 259 663
rect 891 663 949 669
rect 891 660 903 663
rect 247 632 903 660
rect 247 629 259 632
rect 201 623 259 629
rect 891 629 903 632
rect 937 629 949 663
rect 891 623 949 629
rect 1029 663 1087 669
rect 1029 629 1041 663
rect 1075 660 1087 663
rect 1719 663 1777 669
rect 1719 660 1731 663
rect 1075 632 1731 660
rect 1075 629 1087 632
rect 1029 623 1087 629
rect 1719 629 1731 632
rect 1765 629 1777 663
rect 1719 623 1777 629
rect 2041 663 2099 669
rect 2041 629 2053 663
rect 2087 660 2099 663
rect 2225 663 2283 669
rect 2225 660 2237 663
rect 2087 632 2237 660
rect 2087 629 2099 632
rect 2041 623 2099 629
rect 2225 629 2237 632
rect 2271 629 2283 663
rect 2225 623 2283 629
rect 385 595 443 601
rect 385 561 397 595
rect 431 592 443 595
rect 477 595 535 601
rect 477 592 489 595
rect 431 564 489 592
rect 431 561 443 564
rect 385 555 443 561
rect 477 561 489 564
rect 523 561 535 595
rect 477 555 535 561
rect 569 595 627 601
rect 569 561 581 595
rect 615 592 627 595
rect 753 595 811 601
rect 753 592 765 595
rect 615 564 765 592
rect 615 561 627 564
rect 569 555 627 561
rect 753 561 765 564
rect 799 561 811 595
rect 753 555 811 561
rect 1213 595 1271 601
rect 1213 561 1225 595
rect 1259 592 1271 595
rect 1489 595 1547 601
rect 1489 592 1501 595
rect 1259 564 1501 592
rect 1259 561 1271 564
rect 1213 555 1271 561
rect 1489 561 1501 564
rect 1535 561 1547 595
rect 1489 555 1547 561
rect 1627 595 1685 601
rect 1627 561 1639 595
rect 1673 592 1685 595
rect 1857 595 1915 601
rect 1857 592 1869 595
rect 1673 564 1869 592
rect 1673 561 1685 564
rect 1627 555 1685 561
rect 1857 561 1869 564
rect 1903 561 1915 595
rect 1857 555 1915 561
rect 201 391 259 397
rect 201 357 213 391
rect 247 388 259 391
rect 937 391 995 397
rect 937 388 949 391
rect 247 360 949 388
rect 247 357 259 360
rect 201 351 259 357
rect 937 357 949 360
rect 983 388 995 391
rect 1397 391 1455 397
rect 1397 388 1409 391
rect 983 360 1409 388
rect 983 357 995 360
rect 937 351 995 357
rect 1397 357 1409 360
rect 1443 388 1455 391
rect 1949 391 2007 397
rect 1949 388 1961 391
rect 1443 360 1961 388
rect 1443 357 1455 360
rect 1397 351 1455 357
rect 1949 357 1961 360
rect 1995 357 2007 391
rect 1949 351 2007 357
rect 109 323 167 329
rect 109 289 121 323
rect 155 320 167 323
rect 293 323 351 329
rect 293 320 305 323
rect 155 292 305 320
rect 155 289 167 292
rect 109 283 167 289
rect 293 289 305 292
rect 339 320 351 323
rect 477 323 535 329
rect 477 320 489 323
rect 339 292 489 320
rect 339 289 351 292
rect 293 283 351 289
rect 477 289 489 292
rect 523 320 535 323
rect 753 323 811 329
rect 753 320 765 323
rect 523 292 765 320
rect 523 289 535 292
rect 477 283 535 289
rect 753 289 765 292
rect 799 320 811 323
rect 1029 323 1087 329
rect 1029 320 1041 323
rect 799 292 1041 320
rect 799 289 811 292
rect 753 283 811 289
rect 1029 289 1041 292
rect 1075 320 1087 323
rect 1305 323 1363 329
rect 1305 320 1317 323
rect 1075 292 1317 320
rect 1075 289 1087 292
rect 1029 283 1087 289
rect 1305 289 1317 292
rect 1351 320 1363 323
rect 1489 323 1547 329
rect 1489 320 1501 323
rect 1351 292 1501 320
rect 1351 289 1363 292
rect 1305 283 1363 289
rect 1489 289 1501 292
rect 1535 320 1547 323
rect 1765 323 1823 329
rect 1765 320 1777 323
rect 1535 292 1777 320
rect 1535 289 1547 292
rect 1489 283 1547 289
rect 1765 289 1777 292
rect 1811 289 1823 323
rect 1765 283 1823 289
rect 1443 187 1501 193
rect 1443 153 1455 187
rect 1489 184 1501 187
rect 1903 187 1961 193
rect 1903 184 1915 187
rect 1489 156 1915 184
rect 1489 153 1501 156
rect 1443 147 1501 153
rect 1903 153 1915 156
rect 1949 153 1961 187
rect 1903 147 1961 153
rect 339 119 397 125
rect 339 85 351 119
rect 385 116 397 119
rect 707 119 765 125
rect 707 116 719 119
rect 385 88 719 116
rect 385 85 397 88
rect 339 79 397 85
rect 707 85 719 88
rect 753 85 765 119
rect 707 79 765 85
rect 1075 119 1133 125
rect 1075 85 1087 119
rect 1121 116 1133 119
rect 1535 119 1593 125
rect 1535 116 1547 119
rect 1121 88 1547 116
rect 1121 85 1133 88
rect 1075 79 1133 85
rect 1535 85 1547 88
rect 1581 85 1593 119
rect 1535 79 1593 85
rect 0 17 2392 48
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
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2392 17
rect 0 -48 2392 -17
<< labels >>
flabel locali 1133 425 1167 527 0 FreeSans 160 0 0 0 D
port 1 nsew signal input
flabel locali 121 425 155 527 0 FreeSans 160 0 0 0 GATE
port 2 nsew signal input
flabel locali 2237 425 2271 527 0 FreeSans 160 0 0 0 Q
port 3 nsew signal output
flabel locali 1455 60 1489 126 0 FreeSans 160 0 0 0 n0
flabel locali 259 60 293 126 0 FreeSans 160 0 0 0 n1
flabel locali 995 60 1029 126 0 FreeSans 160 0 0 0 n2
flabel locali 811 60 845 126 0 FreeSans 160 0 0 0 n3
flabel metal1 0 -48 2392 48 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 0 972 2392 1068 0 FreeSans 160 0 0 0 VPWR
port 7 nsew power bidirectional
flabel nwell 29 1003 63 1037 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
flabel pwell 29 0 63 17 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2392 1020
string generator generator/hcg.tcl
string LEFclass CORE
string LEFsite hcg15t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 2392 476
string MASKHINTS_PSDM 0 476 2392 1020
<< end >>
