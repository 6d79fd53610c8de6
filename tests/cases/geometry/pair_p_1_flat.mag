magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798062253
<< nwell >>
rect -284 -939 2700 819
<< hvpmos >>
rect 68 -119 268 81
rect 484 -119 684 81
rect 900 -119 1100 81
rect 1316 -119 1516 81
rect 1732 -119 1932 81
rect 2148 -119 2348 81
<< hvpdiff >>
rect 0 67 68 81
rect 0 -105 14 67
rect 46 -105 68 67
rect 0 -119 68 -105
rect 268 67 336 81
rect 268 -105 290 67
rect 322 -105 336 67
rect 268 -119 336 -105
rect 416 67 484 81
rect 416 -105 430 67
rect 462 -105 484 67
rect 416 -119 484 -105
rect 684 67 752 81
rect 684 -105 706 67
rect 738 -105 752 67
rect 684 -119 752 -105
rect 832 67 900 81
rect 832 -105 846 67
rect 878 -105 900 67
rect 832 -119 900 -105
rect 1100 67 1168 81
rect 1100 -105 1122 67
rect 1154 -105 1168 67
rect 1100 -119 1168 -105
rect 1248 67 1316 81
rect 1248 -105 1262 67
rect 1294 -105 1316 67
rect 1248 -119 1316 -105
rect 1516 67 1584 81
rect 1516 -105 1538 67
rect 1570 -105 1584 67
rect 1516 -119 1584 -105
rect 1664 67 1732 81
rect 1664 -105 1678 67
rect 1710 -105 1732 67
rect 1664 -119 1732 -105
rect 1932 67 2000 81
rect 1932 -105 1954 67
rect 1986 -105 2000 67
rect 1932 -119 2000 -105
rect 2080 67 2148 81
rect 2080 -105 2094 67
rect 2126 -105 2148 67
rect 2080 -119 2148 -105
rect 2348 67 2416 81
rect 2348 -105 2370 67
rect 2402 -105 2416 67
rect 2348 -119 2416 -105
<< hvpdiffc >>
rect 14 -105 46 67
rect 290 -105 322 67
rect 430 -105 462 67
rect 706 -105 738 67
rect 846 -105 878 67
rect 1122 -105 1154 67
rect 1262 -105 1294 67
rect 1538 -105 1570 67
rect 1678 -105 1710 67
rect 1954 -105 1986 67
rect 2094 -105 2126 67
rect 2370 -105 2402 67
<< hvnsubdiff >>
rect -160 681 2576 695
rect -160 649 -80 681
rect 2496 649 2576 681
rect -160 635 2576 649
rect -160 615 -100 635
rect -160 -735 -146 615
rect -114 -735 -100 615
rect 2516 615 2576 635
rect -160 -755 -100 -735
rect 2516 -735 2530 615
rect 2562 -735 2576 615
rect 2516 -755 2576 -735
rect -160 -769 2576 -755
rect -160 -801 -80 -769
rect 2496 -801 2576 -769
rect -160 -815 2576 -801
<< hvnsubdiffcont >>
rect -80 649 2496 681
rect -146 -735 -114 615
rect 2530 -735 2562 615
rect -80 -801 2496 -769
<< poly >>
rect 68 141 268 155
rect 68 109 82 141
rect 254 109 268 141
rect 68 81 268 109
rect 484 141 684 155
rect 484 109 498 141
rect 670 109 684 141
rect 484 81 684 109
rect 900 141 1100 155
rect 900 109 914 141
rect 1086 109 1100 141
rect 900 81 1100 109
rect 1316 141 1516 155
rect 1316 109 1330 141
rect 1502 109 1516 141
rect 1316 81 1516 109
rect 1732 141 1932 155
rect 1732 109 1746 141
rect 1918 109 1932 141
rect 1732 81 1932 109
rect 2148 141 2348 155
rect 2148 109 2162 141
rect 2334 109 2348 141
rect 2148 81 2348 109
rect 68 -155 268 -119
rect 484 -155 684 -119
rect 900 -155 1100 -119
rect 1316 -155 1516 -119
rect 1732 -155 1932 -119
rect 2148 -155 2348 -119
<< polycont >>
rect 82 109 254 141
rect 498 109 670 141
rect 914 109 1086 141
rect 1330 109 1502 141
rect 1746 109 1918 141
rect 2162 109 2334 141
<< metal1 >>
rect -160 681 2576 695
rect -160 649 -80 681
rect 2496 649 2576 681
rect -160 635 2576 649
rect -160 615 -100 635
rect -160 525 -146 615
rect -114 525 -100 615
rect 2516 615 2576 635
rect -160 485 -150 525
rect -110 485 -100 525
rect -160 -605 -146 485
rect -114 -605 -100 485
rect 146 525 190 535
rect 146 485 148 525
rect 188 485 190 525
rect 146 141 190 485
rect 2226 525 2270 535
rect 2226 485 2228 525
rect 2268 485 2270 525
rect 978 405 1022 415
rect 978 365 980 405
rect 1020 365 1022 405
rect 562 285 606 295
rect 562 245 564 285
rect 604 245 606 285
rect 562 141 606 245
rect 978 141 1022 365
rect 1394 405 1438 415
rect 1394 365 1396 405
rect 1436 365 1438 405
rect 1394 141 1438 365
rect 1810 285 1854 295
rect 1810 245 1812 285
rect 1852 245 1854 285
rect 1810 141 1854 245
rect 2226 141 2270 485
rect 2516 525 2530 615
rect 2562 525 2576 615
rect 2516 485 2526 525
rect 2566 485 2576 525
rect 72 109 82 141
rect 254 109 264 141
rect 488 109 498 141
rect 670 109 680 141
rect 904 109 914 141
rect 1086 109 1096 141
rect 1320 109 1330 141
rect 1502 109 1512 141
rect 1736 109 1746 141
rect 1918 109 1928 141
rect 2152 109 2162 141
rect 2334 109 2344 141
rect -160 -645 -150 -605
rect -110 -645 -100 -605
rect -160 -735 -146 -645
rect -114 -735 -100 -645
rect 4 -105 14 67
rect 46 -105 56 67
rect 4 -605 56 -105
rect 4 -645 10 -605
rect 50 -645 56 -605
rect 4 -655 56 -645
rect 280 -105 290 67
rect 322 -105 332 67
rect 280 -605 332 -105
rect 420 -105 430 67
rect 462 -105 472 67
rect 420 -245 472 -105
rect 420 -285 426 -245
rect 466 -285 472 -245
rect 420 -295 472 -285
rect 696 -105 706 67
rect 738 -105 748 67
rect 696 -365 748 -105
rect 836 -105 846 67
rect 878 -105 888 67
rect 836 -245 888 -105
rect 836 -285 842 -245
rect 882 -285 888 -245
rect 836 -295 888 -285
rect 1112 -105 1122 67
rect 1154 -105 1164 67
rect 696 -405 702 -365
rect 742 -405 748 -365
rect 696 -415 748 -405
rect 1112 -485 1164 -105
rect 1252 -105 1262 67
rect 1294 -105 1304 67
rect 1252 -245 1304 -105
rect 1252 -285 1258 -245
rect 1298 -285 1304 -245
rect 1252 -295 1304 -285
rect 1528 -105 1538 67
rect 1570 -105 1580 67
rect 1112 -525 1118 -485
rect 1158 -525 1164 -485
rect 1112 -535 1164 -525
rect 1528 -485 1580 -105
rect 1668 -105 1678 67
rect 1710 -105 1720 67
rect 1668 -245 1720 -105
rect 1668 -285 1674 -245
rect 1714 -285 1720 -245
rect 1668 -295 1720 -285
rect 1944 -105 1954 67
rect 1986 -105 1996 67
rect 1944 -365 1996 -105
rect 1944 -405 1950 -365
rect 1990 -405 1996 -365
rect 1944 -415 1996 -405
rect 2084 -105 2094 67
rect 2126 -105 2136 67
rect 1528 -525 1534 -485
rect 1574 -525 1580 -485
rect 1528 -535 1580 -525
rect 280 -645 286 -605
rect 326 -645 332 -605
rect 280 -655 332 -645
rect 2084 -605 2136 -105
rect 2084 -645 2090 -605
rect 2130 -645 2136 -605
rect 2084 -655 2136 -645
rect 2360 -105 2370 67
rect 2402 -105 2412 67
rect 2360 -605 2412 -105
rect 2360 -645 2366 -605
rect 2406 -645 2412 -605
rect 2360 -655 2412 -645
rect 2516 -605 2530 485
rect 2562 -605 2576 485
rect 2516 -645 2526 -605
rect 2566 -645 2576 -605
rect -160 -755 -100 -735
rect 2516 -735 2530 -645
rect 2562 -735 2576 -645
rect 2516 -755 2576 -735
rect -160 -769 2576 -755
rect -160 -801 -80 -769
rect 2496 -801 2576 -769
rect -160 -815 2576 -801
<< via1 >>
rect -150 485 -146 525
rect -146 485 -114 525
rect -114 485 -110 525
rect 148 485 188 525
rect 2228 485 2268 525
rect 980 365 1020 405
rect 564 245 604 285
rect 1396 365 1436 405
rect 1812 245 1852 285
rect 2526 485 2530 525
rect 2530 485 2562 525
rect 2562 485 2566 525
rect -150 -645 -146 -605
rect -146 -645 -114 -605
rect -114 -645 -110 -605
rect 10 -645 50 -605
rect 426 -285 466 -245
rect 842 -285 882 -245
rect 702 -405 742 -365
rect 1258 -285 1298 -245
rect 1118 -525 1158 -485
rect 1674 -285 1714 -245
rect 1950 -405 1990 -365
rect 1534 -525 1574 -485
rect 286 -645 326 -605
rect 2090 -645 2130 -605
rect 2366 -645 2406 -605
rect 2526 -645 2530 -605
rect 2530 -645 2562 -605
rect 2562 -645 2566 -605
<< metal2 >>
rect -152 525 2568 535
rect -152 485 -150 525
rect -110 485 148 525
rect 188 485 2228 525
rect 2268 485 2526 525
rect 2566 485 2568 525
rect -152 475 2568 485
rect 978 405 1438 415
rect 978 365 980 405
rect 1020 365 1396 405
rect 1436 365 1438 405
rect 978 355 1438 365
rect 562 285 1854 295
rect 562 245 564 285
rect 604 245 1812 285
rect 1852 245 1854 285
rect 562 235 1854 245
rect 424 -245 1716 -235
rect 424 -285 426 -245
rect 466 -285 842 -245
rect 882 -285 1258 -245
rect 1298 -285 1674 -245
rect 1714 -285 1716 -245
rect 424 -295 1716 -285
rect 700 -365 1992 -355
rect 700 -405 702 -365
rect 742 -405 1950 -365
rect 1990 -405 1992 -365
rect 700 -415 1992 -405
rect 1116 -485 1576 -475
rect 1116 -525 1118 -485
rect 1158 -525 1534 -485
rect 1574 -525 1576 -485
rect 1116 -535 1576 -525
rect -152 -605 2568 -595
rect -152 -645 -150 -605
rect -110 -645 10 -605
rect 50 -645 286 -605
rect 326 -645 2090 -605
rect 2130 -645 2366 -605
rect 2406 -645 2526 -605
rect 2566 -645 2568 -605
rect -152 -655 2568 -645
<< labels >>
rlabel metal2 424 -295 1716 -235 0 S
port 1 nsew default bidirectional
rlabel metal2 700 -415 1992 -355 0 DA
port 2 nsew default bidirectional
rlabel metal2 562 235 1854 295 0 GA
port 3 nsew default bidirectional
rlabel metal2 1116 -535 1576 -475 0 DB
port 4 nsew default bidirectional
rlabel metal2 978 355 1438 415 0 GB
port 5 nsew default bidirectional
rlabel metal1 -160 -755 -146 635 0 B
port 6 nsew default bidirectional
rlabel hvpdiffc 2110 -19 2110 -19 0 D2.D
rlabel hvpdiffc 2386 -19 2386 -19 0 D2.S
rlabel polycont 2248 125 2248 125 0 D2.G
rlabel hvpdiffc 30 -19 30 -19 0 D1.D
rlabel hvpdiffc 306 -19 306 -19 0 D1.S
rlabel polycont 168 125 168 125 0 D1.G
rlabel hvpdiffc 1278 -19 1278 -19 0 B2.D
rlabel hvpdiffc 1554 -19 1554 -19 0 B2.S
rlabel polycont 1416 125 1416 125 0 B2.G
rlabel hvpdiffc 862 -19 862 -19 0 B1.D
rlabel hvpdiffc 1138 -19 1138 -19 0 B1.S
rlabel polycont 1000 125 1000 125 0 B1.G
rlabel hvpdiffc 1694 -19 1694 -19 0 A2.D
rlabel hvpdiffc 1970 -19 1970 -19 0 A2.S
rlabel polycont 1832 125 1832 125 0 A2.G
rlabel hvpdiffc 446 -19 446 -19 0 A1.D
rlabel hvpdiffc 722 -19 722 -19 0 A1.S
rlabel polycont 584 125 584 125 0 A1.G
<< end >>
