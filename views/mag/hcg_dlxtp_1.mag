magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -38 476 2982 1058
<< pwell >>
rect 0 0 2944 408
<< scnmos >>
rect 123 47 153 131
rect 215 47 245 131
rect 583 47 613 131
rect 675 47 705 131
rect 767 47 797 131
rect 859 47 889 131
rect 951 47 981 131
rect 1043 47 1073 131
rect 1319 47 1349 131
rect 1411 47 1441 131
rect 1503 47 1533 131
rect 1595 47 1625 131
rect 1871 47 1901 131
rect 1963 47 1993 131
rect 2055 47 2085 131
rect 2331 47 2361 131
rect 2423 47 2453 131
rect 2515 47 2545 131
rect 2791 47 2821 177
<< scpmos >>
rect 123 889 153 973
rect 215 889 245 973
rect 583 889 613 973
rect 675 889 705 973
rect 767 889 797 973
rect 859 889 889 973
rect 951 889 981 973
rect 1043 889 1073 973
rect 1319 889 1349 973
rect 1411 889 1441 973
rect 1503 889 1533 973
rect 1595 889 1625 973
rect 1871 889 1901 973
rect 1963 889 1993 973
rect 2055 889 2085 973
rect 2331 889 2361 973
rect 2423 889 2453 973
rect 2515 889 2545 973
rect 2791 773 2821 973
<< ndiff >>
rect 2735 163 2791 177
rect 67 110 123 131
rect 67 76 75 110
rect 109 76 123 110
rect 67 47 123 76
rect 153 106 215 131
rect 153 72 167 106
rect 201 72 215 106
rect 153 47 215 72
rect 245 110 301 131
rect 245 76 259 110
rect 293 76 301 110
rect 245 47 301 76
rect 527 110 583 131
rect 527 76 535 110
rect 569 76 583 110
rect 527 47 583 76
rect 613 110 675 131
rect 613 76 627 110
rect 661 76 675 110
rect 613 47 675 76
rect 705 106 767 131
rect 705 72 719 106
rect 753 72 767 106
rect 705 47 767 72
rect 797 110 859 131
rect 797 76 811 110
rect 845 76 859 110
rect 797 47 859 76
rect 889 110 951 131
rect 889 76 903 110
rect 937 76 951 110
rect 889 47 951 76
rect 981 106 1043 131
rect 981 72 995 106
rect 1029 72 1043 106
rect 981 47 1043 72
rect 1073 110 1129 131
rect 1073 76 1087 110
rect 1121 76 1129 110
rect 1073 47 1129 76
rect 1263 106 1319 131
rect 1263 72 1271 106
rect 1305 72 1319 106
rect 1263 47 1319 72
rect 1349 110 1411 131
rect 1349 76 1363 110
rect 1397 76 1411 110
rect 1349 47 1411 76
rect 1441 110 1503 131
rect 1441 76 1455 110
rect 1489 76 1503 110
rect 1441 47 1503 76
rect 1533 106 1595 131
rect 1533 72 1547 106
rect 1581 72 1595 106
rect 1533 47 1595 72
rect 1625 110 1681 131
rect 1625 76 1639 110
rect 1673 76 1681 110
rect 1625 47 1681 76
rect 1815 110 1871 131
rect 1815 76 1823 110
rect 1857 76 1871 110
rect 1815 47 1871 76
rect 1901 106 1963 131
rect 1901 72 1915 106
rect 1949 72 1963 106
rect 1901 47 1963 72
rect 1993 110 2055 131
rect 1993 76 2007 110
rect 2041 76 2055 110
rect 1993 47 2055 76
rect 2085 110 2141 131
rect 2085 76 2099 110
rect 2133 76 2141 110
rect 2085 47 2141 76
rect 2275 110 2331 131
rect 2275 76 2283 110
rect 2317 76 2331 110
rect 2275 47 2331 76
rect 2361 106 2423 131
rect 2361 72 2375 106
rect 2409 72 2423 106
rect 2361 47 2423 72
rect 2453 47 2515 131
rect 2545 110 2601 131
rect 2545 76 2559 110
rect 2593 76 2601 110
rect 2545 47 2601 76
rect 2735 129 2743 163
rect 2777 129 2791 163
rect 2735 95 2791 129
rect 2735 61 2743 95
rect 2777 61 2791 95
rect 2735 47 2791 61
rect 2821 133 2877 177
rect 2821 99 2835 133
rect 2869 99 2877 133
rect 2821 47 2877 99
<< pdiff >>
rect 67 944 123 973
rect 67 910 75 944
rect 109 910 123 944
rect 67 889 123 910
rect 153 948 215 973
rect 153 914 167 948
rect 201 914 215 948
rect 153 889 215 914
rect 245 944 301 973
rect 245 910 259 944
rect 293 910 301 944
rect 245 889 301 910
rect 527 944 583 973
rect 527 910 535 944
rect 569 910 583 944
rect 527 889 583 910
rect 613 944 675 973
rect 613 910 627 944
rect 661 910 675 944
rect 613 889 675 910
rect 705 948 767 973
rect 705 914 719 948
rect 753 914 767 948
rect 705 889 767 914
rect 797 944 859 973
rect 797 910 811 944
rect 845 910 859 944
rect 797 889 859 910
rect 889 944 951 973
rect 889 910 903 944
rect 937 910 951 944
rect 889 889 951 910
rect 981 948 1043 973
rect 981 914 995 948
rect 1029 914 1043 948
rect 981 889 1043 914
rect 1073 944 1129 973
rect 1073 910 1087 944
rect 1121 910 1129 944
rect 1073 889 1129 910
rect 1263 948 1319 973
rect 1263 914 1271 948
rect 1305 914 1319 948
rect 1263 889 1319 914
rect 1349 944 1411 973
rect 1349 910 1363 944
rect 1397 910 1411 944
rect 1349 889 1411 910
rect 1441 944 1503 973
rect 1441 910 1455 944
rect 1489 910 1503 944
rect 1441 889 1503 910
rect 1533 948 1595 973
rect 1533 914 1547 948
rect 1581 914 1595 948
rect 1533 889 1595 914
rect 1625 944 1681 973
rect 1625 910 1639 944
rect 1673 910 1681 944
rect 1625 889 1681 910
rect 1815 944 1871 973
rect 1815 910 1823 944
rect 1857 910 1871 944
rect 1815 889 1871 910
rect 1901 948 1963 973
rect 1901 914 1915 948
rect 1949 914 1963 948
rect 1901 889 1963 914
rect 1993 944 2055 973
rect 1993 910 2007 944
rect 2041 910 2055 944
rect 1993 889 2055 910
rect 2085 944 2141 973
rect 2085 910 2099 944
rect 2133 910 2141 944
rect 2085 889 2141 910
rect 2275 944 2331 973
rect 2275 910 2283 944
rect 2317 910 2331 944
rect 2275 889 2331 910
rect 2361 948 2423 973
rect 2361 914 2375 948
rect 2409 914 2423 948
rect 2361 889 2423 914
rect 2453 889 2515 973
rect 2545 944 2601 973
rect 2545 910 2559 944
rect 2593 910 2601 944
rect 2545 889 2601 910
rect 2735 958 2791 973
rect 2735 924 2743 958
rect 2777 924 2791 958
rect 2735 890 2791 924
rect 2735 856 2743 890
rect 2777 856 2791 890
rect 2735 822 2791 856
rect 2735 788 2743 822
rect 2777 788 2791 822
rect 2735 773 2791 788
rect 2821 920 2877 973
rect 2821 886 2835 920
rect 2869 886 2877 920
rect 2821 852 2877 886
rect 2821 818 2835 852
rect 2869 818 2877 852
rect 2821 773 2877 818
<< ndiffc >>
rect 75 76 109 110
rect 167 72 201 106
rect 259 76 293 110
rect 535 76 569 110
rect 627 76 661 110
rect 719 72 753 106
rect 811 76 845 110
rect 903 76 937 110
rect 995 72 1029 106
rect 1087 76 1121 110
rect 1271 72 1305 106
rect 1363 76 1397 110
rect 1455 76 1489 110
rect 1547 72 1581 106
rect 1639 76 1673 110
rect 1823 76 1857 110
rect 1915 72 1949 106
rect 2007 76 2041 110
rect 2099 76 2133 110
rect 2283 76 2317 110
rect 2375 72 2409 106
rect 2559 76 2593 110
rect 2743 129 2777 163
rect 2743 61 2777 95
rect 2835 99 2869 133
<< pdiffc >>
rect 75 910 109 944
rect 167 914 201 948
rect 259 910 293 944
rect 535 910 569 944
rect 627 910 661 944
rect 719 914 753 948
rect 811 910 845 944
rect 903 910 937 944
rect 995 914 1029 948
rect 1087 910 1121 944
rect 1271 914 1305 948
rect 1363 910 1397 944
rect 1455 910 1489 944
rect 1547 914 1581 948
rect 1639 910 1673 944
rect 1823 910 1857 944
rect 1915 914 1949 948
rect 2007 910 2041 944
rect 2099 910 2133 944
rect 2283 910 2317 944
rect 2375 914 2409 948
rect 2559 910 2593 944
rect 2743 924 2777 958
rect 2743 856 2777 890
rect 2743 788 2777 822
rect 2835 886 2869 920
rect 2835 818 2869 852
<< poly >>
rect 123 973 153 999
rect 215 973 245 999
rect 583 973 613 999
rect 675 973 705 999
rect 767 973 797 999
rect 859 973 889 999
rect 951 973 981 999
rect 1043 973 1073 999
rect 1319 973 1349 999
rect 1411 973 1441 999
rect 1503 973 1533 999
rect 1595 973 1625 999
rect 1871 973 1901 999
rect 1963 973 1993 999
rect 2055 973 2085 999
rect 2331 973 2361 999
rect 2423 973 2453 999
rect 2515 973 2545 999
rect 2791 973 2821 999
rect 123 611 153 889
rect 111 595 165 611
rect 111 561 121 595
rect 155 561 165 595
rect 111 545 165 561
rect 123 131 153 545
rect 215 475 245 889
rect 583 747 613 889
rect 571 731 625 747
rect 571 697 581 731
rect 615 697 625 731
rect 571 681 625 697
rect 675 611 705 889
rect 663 595 717 611
rect 663 561 673 595
rect 707 561 717 595
rect 663 545 717 561
rect 203 459 257 475
rect 203 425 213 459
rect 247 425 257 459
rect 203 409 257 425
rect 215 131 245 409
rect 571 323 625 339
rect 571 289 581 323
rect 615 289 625 323
rect 571 273 625 289
rect 583 131 613 273
rect 675 131 705 545
rect 767 475 797 889
rect 859 679 889 889
rect 951 815 981 889
rect 1043 815 1073 889
rect 951 799 1085 815
rect 951 765 1041 799
rect 1075 765 1085 799
rect 951 749 1085 765
rect 847 663 901 679
rect 847 629 857 663
rect 891 629 901 663
rect 847 613 901 629
rect 755 459 809 475
rect 755 425 765 459
rect 799 425 809 459
rect 755 409 809 425
rect 767 131 797 409
rect 847 323 901 339
rect 847 289 857 323
rect 891 289 901 323
rect 847 273 901 289
rect 859 131 889 273
rect 951 131 981 749
rect 1043 131 1073 749
rect 1319 611 1349 889
rect 1411 815 1441 889
rect 1399 799 1453 815
rect 1399 765 1409 799
rect 1443 765 1453 799
rect 1399 749 1453 765
rect 1307 595 1361 611
rect 1307 561 1317 595
rect 1351 561 1361 595
rect 1307 545 1361 561
rect 1319 131 1349 545
rect 1503 475 1533 889
rect 1491 459 1545 475
rect 1491 425 1501 459
rect 1535 425 1545 459
rect 1491 409 1545 425
rect 1399 323 1453 339
rect 1399 289 1409 323
rect 1443 289 1453 323
rect 1399 273 1453 289
rect 1411 131 1441 273
rect 1503 131 1533 409
rect 1595 339 1625 889
rect 1871 339 1901 889
rect 1963 475 1993 889
rect 2055 611 2085 889
rect 2043 595 2097 611
rect 2043 561 2053 595
rect 2087 561 2097 595
rect 2043 545 2097 561
rect 1951 459 2005 475
rect 1951 425 1961 459
rect 1995 425 2005 459
rect 1951 409 2005 425
rect 1583 323 1637 339
rect 1583 289 1593 323
rect 1627 289 1637 323
rect 1583 273 1637 289
rect 1859 323 1913 339
rect 1859 289 1869 323
rect 1903 289 1913 323
rect 1859 273 1913 289
rect 1595 131 1625 273
rect 1871 131 1901 273
rect 1963 131 1993 409
rect 2331 339 2361 889
rect 2423 475 2453 889
rect 2515 611 2545 889
rect 2791 679 2821 773
rect 2779 663 2833 679
rect 2779 629 2789 663
rect 2823 629 2833 663
rect 2779 613 2833 629
rect 2503 595 2557 611
rect 2503 561 2513 595
rect 2547 561 2557 595
rect 2503 545 2557 561
rect 2411 459 2465 475
rect 2411 425 2421 459
rect 2455 425 2465 459
rect 2411 409 2465 425
rect 2043 323 2097 339
rect 2043 289 2053 323
rect 2087 289 2097 323
rect 2043 273 2097 289
rect 2319 323 2373 339
rect 2319 289 2329 323
rect 2363 289 2373 323
rect 2319 273 2373 289
rect 2055 131 2085 273
rect 2331 131 2361 273
rect 2423 131 2453 409
rect 2515 131 2545 545
rect 2791 177 2821 613
rect 123 21 153 47
rect 215 21 245 47
rect 583 21 613 47
rect 675 21 705 47
rect 767 21 797 47
rect 859 21 889 47
rect 951 21 981 47
rect 1043 21 1073 47
rect 1319 21 1349 47
rect 1411 21 1441 47
rect 1503 21 1533 47
rect 1595 21 1625 47
rect 1871 21 1901 47
rect 1963 21 1993 47
rect 2055 21 2085 47
rect 2331 21 2361 47
rect 2423 21 2453 47
rect 2515 21 2545 47
rect 2791 21 2821 47
<< polycont >>
rect 121 561 155 595
rect 581 697 615 731
rect 673 561 707 595
rect 213 425 247 459
rect 581 289 615 323
rect 1041 765 1075 799
rect 857 629 891 663
rect 765 425 799 459
rect 857 289 891 323
rect 1409 765 1443 799
rect 1317 561 1351 595
rect 1501 425 1535 459
rect 1409 289 1443 323
rect 2053 561 2087 595
rect 1961 425 1995 459
rect 1593 289 1627 323
rect 1869 289 1903 323
rect 2789 629 2823 663
rect 2513 561 2547 595
rect 2421 425 2455 459
rect 2053 289 2087 323
rect 2329 289 2363 323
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
rect 2363 1003 2421 1037
rect 2455 1003 2513 1037
rect 2547 1003 2605 1037
rect 2639 1003 2697 1037
rect 2731 1003 2789 1037
rect 2823 1003 2881 1037
rect 2915 1003 2944 1037
rect 75 944 109 960
rect 75 799 109 910
rect 167 948 201 1003
rect 167 898 201 914
rect 259 944 293 960
rect 535 944 569 960
rect 29 765 109 799
rect 259 799 293 910
rect 259 765 305 799
rect 29 731 63 765
rect 29 255 63 697
rect 105 561 121 595
rect 155 561 171 595
rect 121 323 155 561
rect 213 459 247 527
rect 197 425 213 459
rect 247 425 263 459
rect 305 391 339 765
rect 259 357 339 391
rect 397 391 431 901
rect 535 867 569 910
rect 627 944 661 960
rect 627 799 661 910
rect 719 948 753 1003
rect 719 898 753 914
rect 811 944 845 960
rect 811 799 845 910
rect 627 765 707 799
rect 565 697 581 731
rect 615 697 631 731
rect 673 663 707 765
rect 765 765 845 799
rect 903 944 937 960
rect 903 799 937 910
rect 995 948 1029 1003
rect 995 898 1029 914
rect 1087 944 1121 960
rect 1271 948 1305 1003
rect 1121 910 1213 935
rect 1087 901 1213 910
rect 1087 833 1121 901
rect 903 765 983 799
rect 1025 765 1041 799
rect 1075 765 1091 799
rect 765 595 799 765
rect 857 663 891 697
rect 841 629 857 663
rect 891 629 907 663
rect 657 561 673 595
rect 707 561 765 595
rect 29 221 109 255
rect 75 110 109 221
rect 75 60 109 76
rect 167 106 201 122
rect 167 17 201 72
rect 259 110 293 357
rect 489 255 523 561
rect 673 425 765 459
rect 799 425 815 459
rect 673 391 707 425
rect 565 289 581 323
rect 615 289 631 323
rect 673 255 707 357
rect 627 221 707 255
rect 765 255 799 357
rect 841 289 857 323
rect 891 289 907 323
rect 949 255 983 765
rect 1179 595 1213 901
rect 1271 898 1305 914
rect 1363 944 1397 960
rect 1363 867 1397 910
rect 1455 944 1489 960
rect 1455 833 1489 901
rect 1547 948 1581 1003
rect 1547 898 1581 914
rect 1639 944 1673 960
rect 1639 799 1673 910
rect 1823 944 1857 960
rect 1823 799 1857 910
rect 1915 948 1949 1003
rect 1915 898 1949 914
rect 2007 944 2041 960
rect 2007 799 2041 910
rect 1393 765 1409 799
rect 1443 765 1455 799
rect 1673 765 1719 799
rect 765 221 845 255
rect 259 60 293 76
rect 535 119 569 126
rect 535 60 569 76
rect 627 110 661 221
rect 627 60 661 76
rect 719 106 753 122
rect 719 17 753 72
rect 811 110 845 221
rect 811 60 845 76
rect 903 221 983 255
rect 1301 561 1317 595
rect 1351 561 1367 595
rect 903 187 937 221
rect 903 110 937 153
rect 903 60 937 76
rect 995 106 1029 122
rect 995 17 1029 72
rect 1087 110 1121 561
rect 1501 459 1535 561
rect 1317 425 1501 459
rect 1535 425 1551 459
rect 1317 391 1351 425
rect 1593 391 1627 629
rect 1535 357 1627 391
rect 1393 289 1409 323
rect 1443 289 1459 323
rect 1501 255 1535 357
rect 1577 289 1593 323
rect 1627 289 1643 323
rect 1685 255 1719 765
rect 1455 221 1535 255
rect 1639 221 1719 255
rect 1777 765 1857 799
rect 1961 765 2041 799
rect 2099 944 2133 960
rect 2099 799 2133 910
rect 2283 944 2317 960
rect 2283 799 2317 910
rect 2375 948 2409 1003
rect 2375 898 2409 914
rect 2559 944 2593 960
rect 2099 765 2179 799
rect 1777 663 1811 765
rect 1777 255 1811 629
rect 1961 595 1995 765
rect 2053 595 2087 629
rect 2037 561 2053 595
rect 2087 561 2103 595
rect 1945 425 1961 459
rect 1995 425 2011 459
rect 1961 391 1995 425
rect 1853 289 1869 323
rect 1903 289 1919 323
rect 2037 289 2053 323
rect 2087 289 2103 323
rect 2145 255 2179 765
rect 1777 221 1857 255
rect 1995 221 2041 255
rect 1087 60 1121 76
rect 1271 106 1305 122
rect 1271 17 1305 72
rect 1363 119 1397 187
rect 1363 60 1397 76
rect 1455 110 1489 221
rect 1455 60 1489 76
rect 1547 106 1581 122
rect 1547 17 1581 72
rect 1639 110 1673 221
rect 1639 60 1673 76
rect 1823 110 1857 221
rect 1823 60 1857 76
rect 1915 106 1949 122
rect 1915 17 1949 72
rect 2007 110 2041 221
rect 2007 60 2041 76
rect 2099 221 2179 255
rect 2237 765 2317 799
rect 2237 731 2271 765
rect 2467 731 2501 833
rect 2559 799 2593 910
rect 2743 958 2777 1003
rect 2743 890 2777 924
rect 2743 822 2777 856
rect 2559 765 2639 799
rect 2743 765 2777 788
rect 2835 920 2869 936
rect 2835 852 2869 886
rect 2237 255 2271 697
rect 2605 663 2639 765
rect 2835 731 2869 818
rect 2497 561 2513 595
rect 2547 561 2563 595
rect 2605 527 2639 629
rect 2559 493 2639 527
rect 2835 697 2915 731
rect 2405 425 2421 459
rect 2455 425 2471 459
rect 2313 289 2329 323
rect 2363 289 2379 323
rect 2421 255 2455 425
rect 2237 221 2317 255
rect 2099 187 2133 221
rect 2099 110 2133 153
rect 2099 60 2133 76
rect 2283 110 2317 221
rect 2283 60 2317 76
rect 2375 106 2409 122
rect 2375 17 2409 72
rect 2559 110 2593 493
rect 2697 459 2731 697
rect 2773 629 2789 663
rect 2823 629 2839 663
rect 2881 595 2915 697
rect 2835 561 2915 595
rect 2835 527 2869 561
rect 2651 425 2731 459
rect 2789 425 2869 527
rect 2651 119 2685 425
rect 2743 163 2777 187
rect 2743 95 2777 129
rect 2559 60 2593 76
rect 2835 133 2869 425
rect 2835 83 2869 99
rect 2743 17 2777 61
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
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2881 17
rect 2915 -17 2944 17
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
rect 2421 1003 2455 1037
rect 2513 1003 2547 1037
rect 2605 1003 2639 1037
rect 2697 1003 2731 1037
rect 2789 1003 2823 1037
rect 2881 1003 2915 1037
rect 397 901 431 935
rect 305 765 339 799
rect 29 697 63 731
rect 121 289 155 323
rect 535 833 569 867
rect 581 697 615 731
rect 673 629 707 663
rect 1041 765 1075 799
rect 857 697 891 731
rect 397 357 431 391
rect 489 561 523 595
rect 765 561 799 595
rect 673 357 707 391
rect 581 289 615 323
rect 489 221 523 255
rect 765 357 799 391
rect 857 289 891 323
rect 1363 833 1397 867
rect 1455 910 1489 935
rect 1455 901 1489 910
rect 1455 765 1489 799
rect 1639 765 1673 799
rect 1593 629 1627 663
rect 535 110 569 119
rect 535 85 569 110
rect 1087 561 1121 595
rect 1179 561 1213 595
rect 1317 561 1351 595
rect 1501 561 1535 595
rect 903 153 937 187
rect 1317 357 1351 391
rect 1501 357 1535 391
rect 1409 289 1443 323
rect 1593 289 1627 323
rect 1777 629 1811 663
rect 2053 629 2087 663
rect 1961 561 1995 595
rect 1961 357 1995 391
rect 1869 289 1903 323
rect 2053 289 2087 323
rect 1961 221 1995 255
rect 1363 110 1397 119
rect 1363 85 1397 110
rect 2467 833 2501 867
rect 2237 697 2271 731
rect 2467 697 2501 731
rect 2605 629 2639 663
rect 2513 561 2547 595
rect 2697 697 2731 731
rect 2329 289 2363 323
rect 2421 221 2455 255
rect 2099 153 2133 187
rect 2789 629 2823 663
rect 2651 85 2685 119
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
rect 2421 -17 2455 17
rect 2513 -17 2547 17
rect 2605 -17 2639 17
rect 2697 -17 2731 17
rect 2789 -17 2823 17
rect 2881 -17 2915 17
<< metal1 >>
rect 0 1037 2944 1068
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
rect 2363 1003 2421 1037
rect 2455 1003 2513 1037
rect 2547 1003 2605 1037
rect 2639 1003 2697 1037
rect 2731 1003 2789 1037
rect 2823 1003 2881 1037
rect 2915 1003 2944 1037
rect 0 972 2944 1003
rect 385 935 443 941
rect 385 901 397 935
rect 431 932 443 935
rect 1443 935 1501 941
rect 1443 932 1455 935
rect 431 904 1455 932
rect 431 901 443 904
rect 385 895 443 901
rect 1443 901 1455 904
rect 1489 901 1501 935
rect 1443 895 1501 901
rect 523 867 581 873
rect 523 833 535 867
rect 569 864 581 867
rect 1351 867 1409 873
rect 1351 864 1363 867
rect 569 836 1363 864
rect 569 833 581 836
rect 523 827 581 833
rect 1351 833 1363 836
rect 1397 864 1409 867
rect 2455 867 2513 873
rect 2455 864 2467 867
rect 1397 836 2467 864
rect 1397 833 1409 836
rect 1351 827 1409 833
rect 2455 833 2467 836
rect 2501 833 2513 867
rect 2455 827 2513 833
rect 293 799 351 805
rect 293 765 305 799
rect 339 796 351 799
rect 1029 799 1087 805
rect 1029 796 1041 799
rect 339 768 1041 796
rect 339 765 351 768
rect 293 759 351 765
rect 1029 765 1041 768
rect 1075 765 1087 799
rect 1029 759 1087 765
rect 1443 799 1501 805
rect 1443 765 1455 799
rect 1489 796 1501 799
rect 1627 799 1685 805
rect 1627 796 1639 799
rect 1489 768 1639 796
rect 1489 765 1501 768
rect 1443 759 1501 765
rect 1627 765 1639 768
rect 1673 765 1685 799
rect 1627 759 1685 765
rect 17 731 75 737
rect 17 697 29 731
rect 63 728 75 731
rect 569 731 627 737
rect 569 728 581 731
rect 63 700 581 728
rect 63 697 75 700
rect 17 691 75 697
rect 569 697 581 700
rect 615 697 627 731
rect 569 691 627 697
rect 845 731 903 737
rect 845 697 857 731
rect 891 728 903 731
rect 2225 731 2283 737
rect 2225 728 2237 731
rect 891 700 2237 728
rect 891 697 903 700
rect 845 691 903 697
rect 2225 697 2237 700
rect 2271 697 2283 731
rect 2225 691 2283 697
rect 2455 731 2513 737
rect 2455 697 2467 731
rect 2501 728 2513 731
rect 2685 731 2743 737
rect 2685 728 2697 731
rect 2501 700 2697 728
rect 2501 697 2513 700
rect 2455 691 2513 697
rect 2685 697 2697 700
rect 2731 697 2743 731
rect 2685 691 2743 697
rect 661 663 719 669
rect 661 629 673 663
rect 707 660 719 663
rect 1581 663 1639 669
rect 1581 660 1593 663
rect 707 632 1593 660
rect 707 629 719 632
rect 661 623 719 629
rect 1581 629 1593 632
rect 1627 629 1639 663
rect 1581 623 1639 629
rect 1765 663 1823 669
rect 1765 629 1777 663
rect 1811 660 1823 663
rect 2041 663 2099 669
rect 2041 660 2053 663
rect 1811 632 2053 660
rect 1811 629 1823 632
rect 1765 623 1823 629
rect 2041 629 2053 632
rect 2087 629 2099 663
rect 2041 623 2099 629
rect 2593 663 2651 669
rect 2593 629 2605 663
rect 2639 660 2651 663
rect 2777 663 2835 669
rect 2777 660 2789 663
rect 2639 632 2789 660
rect 2639 629 2651 632
rect 2593 623 2651 629
rect 2777 629 2789 632
rect 2823 629 2835 663
rect 2777 623 2835 629
rect 477 595 535 601
rect 477 561 489 595
rect 523 592 535 595
rect 753 595 811 601
rect 753 592 765 595
rect 523 564 765 592
rect 523 561 535 564
rect 477 555 535 561
rect 753 561 765 564
rect 799 561 811 595
rect 753 555 811 561
rect 1075 595 1133 601
rect 1075 561 1087 595
rect 1121 592 1133 595
rect 1167 595 1225 601
rect 1167 592 1179 595
rect 1121 564 1179 592
rect 1121 561 1133 564
rect 1075 555 1133 561
rect 1167 561 1179 564
rect 1213 592 1225 595
rect 1305 595 1363 601
rect 1305 592 1317 595
rect 1213 564 1317 592
rect 1213 561 1225 564
rect 1167 555 1225 561
rect 1305 561 1317 564
rect 1351 561 1363 595
rect 1305 555 1363 561
rect 1489 595 1547 601
rect 1489 561 1501 595
rect 1535 592 1547 595
rect 1949 595 2007 601
rect 1949 592 1961 595
rect 1535 564 1961 592
rect 1535 561 1547 564
rect 1489 555 1547 561
rect 1949 561 1961 564
rect 1995 592 2007 595
rect 2501 595 2559 601
rect 2501 592 2513 595
rect 1995 564 2513 592
rect 1995 561 2007 564
rect 1949 555 2007 561
rect 2501 561 2513 564
rect 2547 561 2559 595
rect 2501 555 2559 561
rect 385 391 443 397
rect 385 357 397 391
rect 431 388 443 391
rect 661 391 719 397
rect 661 388 673 391
rect 431 360 673 388
rect 431 357 443 360
rect 385 351 443 357
rect 661 357 673 360
rect 707 357 719 391
rect 661 351 719 357
rect 753 391 811 397
rect 753 357 765 391
rect 799 388 811 391
rect 1305 391 1363 397
rect 1305 388 1317 391
rect 799 360 1317 388
rect 799 357 811 360
rect 753 351 811 357
rect 1305 357 1317 360
rect 1351 357 1363 391
rect 1305 351 1363 357
rect 1489 391 1547 397
rect 1489 357 1501 391
rect 1535 388 1547 391
rect 1949 391 2007 397
rect 1949 388 1961 391
rect 1535 360 1961 388
rect 1535 357 1547 360
rect 1489 351 1547 357
rect 1949 357 1961 360
rect 1995 357 2007 391
rect 1949 351 2007 357
rect 109 323 167 329
rect 109 289 121 323
rect 155 320 167 323
rect 569 323 627 329
rect 569 320 581 323
rect 155 292 581 320
rect 155 289 167 292
rect 109 283 167 289
rect 569 289 581 292
rect 615 320 627 323
rect 845 323 903 329
rect 845 320 857 323
rect 615 292 857 320
rect 615 289 627 292
rect 569 283 627 289
rect 845 289 857 292
rect 891 320 903 323
rect 1397 323 1455 329
rect 1397 320 1409 323
rect 891 292 1409 320
rect 891 289 903 292
rect 845 283 903 289
rect 1397 289 1409 292
rect 1443 320 1455 323
rect 1581 323 1639 329
rect 1581 320 1593 323
rect 1443 292 1593 320
rect 1443 289 1455 292
rect 1397 283 1455 289
rect 1581 289 1593 292
rect 1627 320 1639 323
rect 1857 323 1915 329
rect 1857 320 1869 323
rect 1627 292 1869 320
rect 1627 289 1639 292
rect 1581 283 1639 289
rect 1857 289 1869 292
rect 1903 320 1915 323
rect 2041 323 2099 329
rect 2041 320 2053 323
rect 1903 292 2053 320
rect 1903 289 1915 292
rect 1857 283 1915 289
rect 2041 289 2053 292
rect 2087 320 2099 323
rect 2317 323 2375 329
rect 2317 320 2329 323
rect 2087 292 2329 320
rect 2087 289 2099 292
rect 2041 283 2099 289
rect 2317 289 2329 292
rect 2363 289 2375 323
rect 2317 283 2375 289
rect 477 255 535 261
rect 477 221 489 255
rect 523 252 535 255
rect 1949 255 2007 261
rect 1949 252 1961 255
rect 523 224 1961 252
rect 523 221 535 224
rect 477 215 535 221
rect 1949 221 1961 224
rect 1995 252 2007 255
rect 2409 255 2467 261
rect 2409 252 2421 255
rect 1995 224 2421 252
rect 1995 221 2007 224
rect 1949 215 2007 221
rect 2409 221 2421 224
rect 2455 221 2467 255
rect 2409 215 2467 221
rect 891 187 949 193
rect 891 153 903 187
rect 937 184 949 187
rect 2087 187 2145 193
rect 2087 184 2099 187
rect 937 156 2099 184
rect 937 153 949 156
rect 891 147 949 153
rect 2087 153 2099 156
rect 2133 153 2145 187
rect 2087 147 2145 153
rect 523 119 581 125
rect 523 85 535 119
rect 569 116 581 119
rect 1351 119 1409 125
rect 1351 116 1363 119
rect 569 88 1363 116
rect 569 85 581 88
rect 523 79 581 85
rect 1351 85 1363 88
rect 1397 116 1409 119
rect 2639 119 2697 125
rect 2639 116 2651 119
rect 1397 88 2651 116
rect 1397 85 1409 88
rect 1351 79 1409 85
rect 2639 85 2651 88
rect 2685 85 2697 119
rect 2639 79 2697 85
rect 0 17 2944 48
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
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2881 17
rect 2915 -17 2944 17
rect 0 -48 2944 -17
<< labels >>
flabel locali 213 425 247 527 0 FreeSans 160 0 0 0 D
port 1 nsew signal input
flabel locali 121 425 155 527 0 FreeSans 160 0 0 0 GATE
port 2 nsew signal input
flabel locali 2789 425 2823 527 0 FreeSans 160 0 0 0 Q
port 3 nsew signal output
flabel locali 2007 60 2041 126 0 FreeSans 160 0 0 0 n0
flabel locali 1455 60 1489 126 0 FreeSans 160 0 0 0 n1
flabel locali 811 60 845 126 0 FreeSans 160 0 0 0 n2
flabel locali 627 60 661 126 0 FreeSans 160 0 0 0 n3
flabel locali 2283 60 2317 126 0 FreeSans 160 0 0 0 g0
flabel locali 75 60 109 126 0 FreeSans 160 0 0 0 g1
flabel locali 1823 60 1857 126 0 FreeSans 160 0 0 0 g2
flabel locali 1639 60 1673 126 0 FreeSans 160 0 0 0 g3
flabel locali 259 60 293 126 0 FreeSans 160 0 0 0 da
flabel locali 1087 60 1121 126 0 FreeSans 160 0 0 0 dc
flabel locali 903 60 937 126 0 FreeSans 160 0 0 0 dt
flabel locali 535 60 569 76 0 FreeSans 160 0 0 0 db
flabel metal1 0 -48 2944 48 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 0 972 2944 1068 0 FreeSans 160 0 0 0 VPWR
port 7 nsew power bidirectional
flabel nwell 29 1003 63 1037 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
flabel pwell 29 0 63 17 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2944 1020
string generator generator/hcg.tcl
string LEFclass CORE
string LEFsite hcg15t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 2944 476
string MASKHINTS_PSDM 0 476 2944 1020
<< end >>
