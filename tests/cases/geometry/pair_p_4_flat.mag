magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798062253
<< nwell >>
rect -284 -1039 4364 919
<< hvpmos >>
rect 68 -219 268 181
rect 484 -219 684 181
rect 900 -219 1100 181
rect 1316 -219 1516 181
rect 1732 -219 1932 181
rect 2148 -219 2348 181
rect 2564 -219 2764 181
rect 2980 -219 3180 181
rect 3396 -219 3596 181
rect 3812 -219 4012 181
<< hvpdiff >>
rect 0 167 68 181
rect 0 -205 14 167
rect 46 -205 68 167
rect 0 -219 68 -205
rect 268 167 336 181
rect 268 -205 290 167
rect 322 -205 336 167
rect 268 -219 336 -205
rect 416 167 484 181
rect 416 -205 430 167
rect 462 -205 484 167
rect 416 -219 484 -205
rect 684 167 752 181
rect 684 -205 706 167
rect 738 -205 752 167
rect 684 -219 752 -205
rect 832 167 900 181
rect 832 -205 846 167
rect 878 -205 900 167
rect 832 -219 900 -205
rect 1100 167 1168 181
rect 1100 -205 1122 167
rect 1154 -205 1168 167
rect 1100 -219 1168 -205
rect 1248 167 1316 181
rect 1248 -205 1262 167
rect 1294 -205 1316 167
rect 1248 -219 1316 -205
rect 1516 167 1584 181
rect 1516 -205 1538 167
rect 1570 -205 1584 167
rect 1516 -219 1584 -205
rect 1664 167 1732 181
rect 1664 -205 1678 167
rect 1710 -205 1732 167
rect 1664 -219 1732 -205
rect 1932 167 2000 181
rect 1932 -205 1954 167
rect 1986 -205 2000 167
rect 1932 -219 2000 -205
rect 2080 167 2148 181
rect 2080 -205 2094 167
rect 2126 -205 2148 167
rect 2080 -219 2148 -205
rect 2348 167 2416 181
rect 2348 -205 2370 167
rect 2402 -205 2416 167
rect 2348 -219 2416 -205
rect 2496 167 2564 181
rect 2496 -205 2510 167
rect 2542 -205 2564 167
rect 2496 -219 2564 -205
rect 2764 167 2832 181
rect 2764 -205 2786 167
rect 2818 -205 2832 167
rect 2764 -219 2832 -205
rect 2912 167 2980 181
rect 2912 -205 2926 167
rect 2958 -205 2980 167
rect 2912 -219 2980 -205
rect 3180 167 3248 181
rect 3180 -205 3202 167
rect 3234 -205 3248 167
rect 3180 -219 3248 -205
rect 3328 167 3396 181
rect 3328 -205 3342 167
rect 3374 -205 3396 167
rect 3328 -219 3396 -205
rect 3596 167 3664 181
rect 3596 -205 3618 167
rect 3650 -205 3664 167
rect 3596 -219 3664 -205
rect 3744 167 3812 181
rect 3744 -205 3758 167
rect 3790 -205 3812 167
rect 3744 -219 3812 -205
rect 4012 167 4080 181
rect 4012 -205 4034 167
rect 4066 -205 4080 167
rect 4012 -219 4080 -205
<< hvpdiffc >>
rect 14 -205 46 167
rect 290 -205 322 167
rect 430 -205 462 167
rect 706 -205 738 167
rect 846 -205 878 167
rect 1122 -205 1154 167
rect 1262 -205 1294 167
rect 1538 -205 1570 167
rect 1678 -205 1710 167
rect 1954 -205 1986 167
rect 2094 -205 2126 167
rect 2370 -205 2402 167
rect 2510 -205 2542 167
rect 2786 -205 2818 167
rect 2926 -205 2958 167
rect 3202 -205 3234 167
rect 3342 -205 3374 167
rect 3618 -205 3650 167
rect 3758 -205 3790 167
rect 4034 -205 4066 167
<< hvnsubdiff >>
rect -160 781 4240 795
rect -160 749 -80 781
rect 4160 749 4240 781
rect -160 735 4240 749
rect -160 715 -100 735
rect -160 -835 -146 715
rect -114 -835 -100 715
rect 4180 715 4240 735
rect -160 -855 -100 -835
rect 4180 -835 4194 715
rect 4226 -835 4240 715
rect 4180 -855 4240 -835
rect -160 -869 4240 -855
rect -160 -901 -80 -869
rect 4160 -901 4240 -869
rect -160 -915 4240 -901
<< hvnsubdiffcont >>
rect -80 749 4160 781
rect -146 -835 -114 715
rect 4194 -835 4226 715
rect -80 -901 4160 -869
<< poly >>
rect 68 241 268 255
rect 68 209 82 241
rect 254 209 268 241
rect 68 181 268 209
rect 484 241 684 255
rect 484 209 498 241
rect 670 209 684 241
rect 484 181 684 209
rect 900 241 1100 255
rect 900 209 914 241
rect 1086 209 1100 241
rect 900 181 1100 209
rect 1316 241 1516 255
rect 1316 209 1330 241
rect 1502 209 1516 241
rect 1316 181 1516 209
rect 1732 241 1932 255
rect 1732 209 1746 241
rect 1918 209 1932 241
rect 1732 181 1932 209
rect 2148 241 2348 255
rect 2148 209 2162 241
rect 2334 209 2348 241
rect 2148 181 2348 209
rect 2564 241 2764 255
rect 2564 209 2578 241
rect 2750 209 2764 241
rect 2564 181 2764 209
rect 2980 241 3180 255
rect 2980 209 2994 241
rect 3166 209 3180 241
rect 2980 181 3180 209
rect 3396 241 3596 255
rect 3396 209 3410 241
rect 3582 209 3596 241
rect 3396 181 3596 209
rect 3812 241 4012 255
rect 3812 209 3826 241
rect 3998 209 4012 241
rect 3812 181 4012 209
rect 68 -255 268 -219
rect 484 -255 684 -219
rect 900 -255 1100 -219
rect 1316 -255 1516 -219
rect 1732 -255 1932 -219
rect 2148 -255 2348 -219
rect 2564 -255 2764 -219
rect 2980 -255 3180 -219
rect 3396 -255 3596 -219
rect 3812 -255 4012 -219
<< polycont >>
rect 82 209 254 241
rect 498 209 670 241
rect 914 209 1086 241
rect 1330 209 1502 241
rect 1746 209 1918 241
rect 2162 209 2334 241
rect 2578 209 2750 241
rect 2994 209 3166 241
rect 3410 209 3582 241
rect 3826 209 3998 241
<< metal1 >>
rect -160 781 4240 795
rect -160 749 -80 781
rect 4160 749 4240 781
rect -160 735 4240 749
rect -160 715 -100 735
rect -160 625 -146 715
rect -114 625 -100 715
rect 4180 715 4240 735
rect -160 585 -150 625
rect -110 585 -100 625
rect -160 -705 -146 585
rect -114 -705 -100 585
rect 146 625 190 635
rect 146 585 148 625
rect 188 585 190 625
rect 146 241 190 585
rect 3890 625 3934 635
rect 3890 585 3892 625
rect 3932 585 3934 625
rect 978 505 1022 515
rect 978 465 980 505
rect 1020 465 1022 505
rect 562 385 606 395
rect 562 345 564 385
rect 604 345 606 385
rect 562 241 606 345
rect 978 241 1022 465
rect 1394 505 1438 515
rect 1394 465 1396 505
rect 1436 465 1438 505
rect 1394 241 1438 465
rect 2642 505 2686 515
rect 2642 465 2644 505
rect 2684 465 2686 505
rect 1810 385 1854 395
rect 1810 345 1812 385
rect 1852 345 1854 385
rect 1810 241 1854 345
rect 2226 385 2270 395
rect 2226 345 2228 385
rect 2268 345 2270 385
rect 2226 241 2270 345
rect 2642 241 2686 465
rect 3058 505 3102 515
rect 3058 465 3060 505
rect 3100 465 3102 505
rect 3058 241 3102 465
rect 3474 385 3518 395
rect 3474 345 3476 385
rect 3516 345 3518 385
rect 3474 241 3518 345
rect 3890 241 3934 585
rect 4180 625 4194 715
rect 4226 625 4240 715
rect 4180 585 4190 625
rect 4230 585 4240 625
rect 72 209 82 241
rect 254 209 264 241
rect 488 209 498 241
rect 670 209 680 241
rect 904 209 914 241
rect 1086 209 1096 241
rect 1320 209 1330 241
rect 1502 209 1512 241
rect 1736 209 1746 241
rect 1918 209 1928 241
rect 2152 209 2162 241
rect 2334 209 2344 241
rect 2568 209 2578 241
rect 2750 209 2760 241
rect 2984 209 2994 241
rect 3166 209 3176 241
rect 3400 209 3410 241
rect 3582 209 3592 241
rect 3816 209 3826 241
rect 3998 209 4008 241
rect -160 -745 -150 -705
rect -110 -745 -100 -705
rect -160 -835 -146 -745
rect -114 -835 -100 -745
rect 4 -205 14 167
rect 46 -205 56 167
rect 4 -705 56 -205
rect 4 -745 10 -705
rect 50 -745 56 -705
rect 4 -755 56 -745
rect 280 -205 290 167
rect 322 -205 332 167
rect 280 -705 332 -205
rect 420 -205 430 167
rect 462 -205 472 167
rect 420 -345 472 -205
rect 420 -385 426 -345
rect 466 -385 472 -345
rect 420 -395 472 -385
rect 696 -205 706 167
rect 738 -205 748 167
rect 696 -465 748 -205
rect 836 -205 846 167
rect 878 -205 888 167
rect 836 -345 888 -205
rect 836 -385 842 -345
rect 882 -385 888 -345
rect 836 -395 888 -385
rect 1112 -205 1122 167
rect 1154 -205 1164 167
rect 696 -505 702 -465
rect 742 -505 748 -465
rect 696 -515 748 -505
rect 1112 -585 1164 -205
rect 1252 -205 1262 167
rect 1294 -205 1304 167
rect 1252 -345 1304 -205
rect 1252 -385 1258 -345
rect 1298 -385 1304 -345
rect 1252 -395 1304 -385
rect 1528 -205 1538 167
rect 1570 -205 1580 167
rect 1112 -625 1118 -585
rect 1158 -625 1164 -585
rect 1112 -635 1164 -625
rect 1528 -585 1580 -205
rect 1668 -205 1678 167
rect 1710 -205 1720 167
rect 1668 -345 1720 -205
rect 1668 -385 1674 -345
rect 1714 -385 1720 -345
rect 1668 -395 1720 -385
rect 1944 -205 1954 167
rect 1986 -205 1996 167
rect 1944 -465 1996 -205
rect 2084 -205 2094 167
rect 2126 -205 2136 167
rect 2084 -345 2136 -205
rect 2084 -385 2090 -345
rect 2130 -385 2136 -345
rect 2084 -395 2136 -385
rect 2360 -205 2370 167
rect 2402 -205 2412 167
rect 1944 -505 1950 -465
rect 1990 -505 1996 -465
rect 1944 -515 1996 -505
rect 2360 -465 2412 -205
rect 2500 -205 2510 167
rect 2542 -205 2552 167
rect 2500 -345 2552 -205
rect 2500 -385 2506 -345
rect 2546 -385 2552 -345
rect 2500 -395 2552 -385
rect 2776 -205 2786 167
rect 2818 -205 2828 167
rect 2360 -505 2366 -465
rect 2406 -505 2412 -465
rect 2360 -515 2412 -505
rect 1528 -625 1534 -585
rect 1574 -625 1580 -585
rect 1528 -635 1580 -625
rect 2776 -585 2828 -205
rect 2916 -205 2926 167
rect 2958 -205 2968 167
rect 2916 -345 2968 -205
rect 2916 -385 2922 -345
rect 2962 -385 2968 -345
rect 2916 -395 2968 -385
rect 3192 -205 3202 167
rect 3234 -205 3244 167
rect 2776 -625 2782 -585
rect 2822 -625 2828 -585
rect 2776 -635 2828 -625
rect 3192 -585 3244 -205
rect 3332 -205 3342 167
rect 3374 -205 3384 167
rect 3332 -345 3384 -205
rect 3332 -385 3338 -345
rect 3378 -385 3384 -345
rect 3332 -395 3384 -385
rect 3608 -205 3618 167
rect 3650 -205 3660 167
rect 3608 -465 3660 -205
rect 3608 -505 3614 -465
rect 3654 -505 3660 -465
rect 3608 -515 3660 -505
rect 3748 -205 3758 167
rect 3790 -205 3800 167
rect 3192 -625 3198 -585
rect 3238 -625 3244 -585
rect 3192 -635 3244 -625
rect 280 -745 286 -705
rect 326 -745 332 -705
rect 280 -755 332 -745
rect 3748 -705 3800 -205
rect 3748 -745 3754 -705
rect 3794 -745 3800 -705
rect 3748 -755 3800 -745
rect 4024 -205 4034 167
rect 4066 -205 4076 167
rect 4024 -705 4076 -205
rect 4024 -745 4030 -705
rect 4070 -745 4076 -705
rect 4024 -755 4076 -745
rect 4180 -705 4194 585
rect 4226 -705 4240 585
rect 4180 -745 4190 -705
rect 4230 -745 4240 -705
rect -160 -855 -100 -835
rect 4180 -835 4194 -745
rect 4226 -835 4240 -745
rect 4180 -855 4240 -835
rect -160 -869 4240 -855
rect -160 -901 -80 -869
rect 4160 -901 4240 -869
rect -160 -915 4240 -901
<< via1 >>
rect -150 585 -146 625
rect -146 585 -114 625
rect -114 585 -110 625
rect 148 585 188 625
rect 3892 585 3932 625
rect 980 465 1020 505
rect 564 345 604 385
rect 1396 465 1436 505
rect 2644 465 2684 505
rect 1812 345 1852 385
rect 2228 345 2268 385
rect 3060 465 3100 505
rect 3476 345 3516 385
rect 4190 585 4194 625
rect 4194 585 4226 625
rect 4226 585 4230 625
rect -150 -745 -146 -705
rect -146 -745 -114 -705
rect -114 -745 -110 -705
rect 10 -745 50 -705
rect 426 -385 466 -345
rect 842 -385 882 -345
rect 702 -505 742 -465
rect 1258 -385 1298 -345
rect 1118 -625 1158 -585
rect 1674 -385 1714 -345
rect 2090 -385 2130 -345
rect 1950 -505 1990 -465
rect 2506 -385 2546 -345
rect 2366 -505 2406 -465
rect 1534 -625 1574 -585
rect 2922 -385 2962 -345
rect 2782 -625 2822 -585
rect 3338 -385 3378 -345
rect 3614 -505 3654 -465
rect 3198 -625 3238 -585
rect 286 -745 326 -705
rect 3754 -745 3794 -705
rect 4030 -745 4070 -705
rect 4190 -745 4194 -705
rect 4194 -745 4226 -705
rect 4226 -745 4230 -705
<< metal2 >>
rect -152 625 4232 635
rect -152 585 -150 625
rect -110 585 148 625
rect 188 585 3892 625
rect 3932 585 4190 625
rect 4230 585 4232 625
rect -152 575 4232 585
rect 978 505 3102 515
rect 978 465 980 505
rect 1020 465 1396 505
rect 1436 465 2644 505
rect 2684 465 3060 505
rect 3100 465 3102 505
rect 978 455 3102 465
rect 562 385 3518 395
rect 562 345 564 385
rect 604 345 1812 385
rect 1852 345 2228 385
rect 2268 345 3476 385
rect 3516 345 3518 385
rect 562 335 3518 345
rect 424 -345 3380 -335
rect 424 -385 426 -345
rect 466 -385 842 -345
rect 882 -385 1258 -345
rect 1298 -385 1674 -345
rect 1714 -385 2090 -345
rect 2130 -385 2506 -345
rect 2546 -385 2922 -345
rect 2962 -385 3338 -345
rect 3378 -385 3380 -345
rect 424 -395 3380 -385
rect 700 -465 3656 -455
rect 700 -505 702 -465
rect 742 -505 1950 -465
rect 1990 -505 2366 -465
rect 2406 -505 3614 -465
rect 3654 -505 3656 -465
rect 700 -515 3656 -505
rect 1116 -585 3240 -575
rect 1116 -625 1118 -585
rect 1158 -625 1534 -585
rect 1574 -625 2782 -585
rect 2822 -625 3198 -585
rect 3238 -625 3240 -585
rect 1116 -635 3240 -625
rect -152 -705 4232 -695
rect -152 -745 -150 -705
rect -110 -745 10 -705
rect 50 -745 286 -705
rect 326 -745 3754 -705
rect 3794 -745 4030 -705
rect 4070 -745 4190 -705
rect 4230 -745 4232 -705
rect -152 -755 4232 -745
<< labels >>
rlabel metal2 424 -395 3380 -335 0 S
port 1 nsew default bidirectional
rlabel metal2 700 -515 3656 -455 0 DA
port 2 nsew default bidirectional
rlabel metal2 562 335 3518 395 0 GA
port 3 nsew default bidirectional
rlabel metal2 1116 -635 3240 -575 0 DB
port 4 nsew default bidirectional
rlabel metal2 978 455 3102 515 0 GB
port 5 nsew default bidirectional
rlabel metal1 -160 -855 -146 735 0 B
port 6 nsew default bidirectional
rlabel hvpdiffc 3774 -19 3774 -19 0 D2.D
rlabel hvpdiffc 4050 -19 4050 -19 0 D2.S
rlabel polycont 3912 225 3912 225 0 D2.G
rlabel hvpdiffc 30 -19 30 -19 0 D1.D
rlabel hvpdiffc 306 -19 306 -19 0 D1.S
rlabel polycont 168 225 168 225 0 D1.G
rlabel hvpdiffc 2942 -19 2942 -19 0 B4.D
rlabel hvpdiffc 3218 -19 3218 -19 0 B4.S
rlabel polycont 3080 225 3080 225 0 B4.G
rlabel hvpdiffc 2526 -19 2526 -19 0 B3.D
rlabel hvpdiffc 2802 -19 2802 -19 0 B3.S
rlabel polycont 2664 225 2664 225 0 B3.G
rlabel hvpdiffc 1278 -19 1278 -19 0 B2.D
rlabel hvpdiffc 1554 -19 1554 -19 0 B2.S
rlabel polycont 1416 225 1416 225 0 B2.G
rlabel hvpdiffc 862 -19 862 -19 0 B1.D
rlabel hvpdiffc 1138 -19 1138 -19 0 B1.S
rlabel polycont 1000 225 1000 225 0 B1.G
rlabel hvpdiffc 3358 -19 3358 -19 0 A4.D
rlabel hvpdiffc 3634 -19 3634 -19 0 A4.S
rlabel polycont 3496 225 3496 225 0 A4.G
rlabel hvpdiffc 2110 -19 2110 -19 0 A3.D
rlabel hvpdiffc 2386 -19 2386 -19 0 A3.S
rlabel polycont 2248 225 2248 225 0 A3.G
rlabel hvpdiffc 1694 -19 1694 -19 0 A2.D
rlabel hvpdiffc 1970 -19 1970 -19 0 A2.S
rlabel polycont 1832 225 1832 225 0 A2.G
rlabel hvpdiffc 446 -19 446 -19 0 A1.D
rlabel hvpdiffc 722 -19 722 -19 0 A1.S
rlabel polycont 584 225 584 225 0 A1.G
<< end >>
