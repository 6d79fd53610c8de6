magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798068125
<< pwell >>
rect -656 3378 3280 3530
rect -656 2288 -504 3378
rect -211 2984 211 3070
rect -211 2958 -95 2984
tri -95 2958 -69 2984 nw
tri 69 2958 95 2984 ne
rect 95 2958 211 2984
rect 504 2288 808 3378
rect 1101 2984 1523 3070
rect 1101 2958 1217 2984
tri 1217 2958 1243 2984 nw
tri 1381 2958 1407 2984 ne
rect 1407 2958 1523 2984
rect 1816 2288 2120 3378
rect 2413 2984 2835 3070
rect 2413 2958 2529 2984
tri 2529 2958 2555 2984 nw
tri 2693 2958 2719 2984 ne
rect 2719 2958 2835 2984
rect 3128 2288 3280 3378
rect -656 1984 3280 2288
rect -656 894 -504 1984
rect -211 1590 211 1676
rect -211 1564 -95 1590
tri -95 1564 -69 1590 nw
tri 69 1564 95 1590 ne
rect 95 1564 211 1590
rect 504 894 808 1984
rect 1101 1590 1523 1676
rect 1101 1564 1217 1590
tri 1217 1564 1243 1590 nw
tri 1381 1564 1407 1590 ne
rect 1407 1564 1523 1590
rect 1816 894 2120 1984
rect 2413 1590 2835 1676
rect 2413 1564 2529 1590
tri 2529 1564 2555 1590 nw
tri 2693 1564 2719 1590 ne
rect 2719 1564 2835 1590
rect 3128 894 3280 1984
rect -656 590 3280 894
rect -656 -500 -504 590
rect -211 196 211 282
rect -211 170 -95 196
tri -95 170 -69 196 nw
tri 69 170 95 196 ne
rect 95 170 211 196
rect 504 -500 808 590
rect 1101 196 1523 282
rect 1101 170 1217 196
tri 1217 170 1243 196 nw
tri 1381 170 1407 196 ne
rect 1407 170 1523 196
rect 1816 -500 2120 590
rect 2413 196 2835 282
rect 2413 170 2529 196
tri 2529 170 2555 196 nw
tri 2693 170 2719 196 ne
rect 2719 170 2835 196
rect 3128 -500 3280 590
rect -656 -652 3280 -500
<< pbase >>
tri -95 2958 -69 2984 se
rect -69 2958 69 2984
tri 69 2958 95 2984 sw
tri -119 2934 -95 2958 se
rect -95 2934 95 2958
tri 95 2934 119 2958 sw
tri -203 2616 -119 2700 se
rect -119 2616 119 2934
tri 119 2616 203 2700 sw
rect -203 2294 203 2616
tri 1217 2958 1243 2984 se
rect 1243 2958 1381 2984
tri 1381 2958 1407 2984 sw
tri 1193 2934 1217 2958 se
rect 1217 2934 1407 2958
tri 1407 2934 1431 2958 sw
tri 1109 2616 1193 2700 se
rect 1193 2616 1431 2934
tri 1431 2616 1515 2700 sw
rect 1109 2294 1515 2616
tri 2529 2958 2555 2984 se
rect 2555 2958 2693 2984
tri 2693 2958 2719 2984 sw
tri 2505 2934 2529 2958 se
rect 2529 2934 2719 2958
tri 2719 2934 2743 2958 sw
tri 2421 2616 2505 2700 se
rect 2505 2616 2743 2934
tri 2743 2616 2827 2700 sw
rect 2421 2294 2827 2616
tri -95 1564 -69 1590 se
rect -69 1564 69 1590
tri 69 1564 95 1590 sw
tri -119 1540 -95 1564 se
rect -95 1540 95 1564
tri 95 1540 119 1564 sw
tri -203 1222 -119 1306 se
rect -119 1222 119 1540
tri 119 1222 203 1306 sw
rect -203 900 203 1222
tri 1217 1564 1243 1590 se
rect 1243 1564 1381 1590
tri 1381 1564 1407 1590 sw
tri 1193 1540 1217 1564 se
rect 1217 1540 1407 1564
tri 1407 1540 1431 1564 sw
tri 1109 1222 1193 1306 se
rect 1193 1222 1431 1540
tri 1431 1222 1515 1306 sw
rect 1109 900 1515 1222
tri 2529 1564 2555 1590 se
rect 2555 1564 2693 1590
tri 2693 1564 2719 1590 sw
tri 2505 1540 2529 1564 se
rect 2529 1540 2719 1564
tri 2719 1540 2743 1564 sw
tri 2421 1222 2505 1306 se
rect 2505 1222 2743 1540
tri 2743 1222 2827 1306 sw
rect 2421 900 2827 1222
tri -95 170 -69 196 se
rect -69 170 69 196
tri 69 170 95 196 sw
tri -119 146 -95 170 se
rect -95 146 95 170
tri 95 146 119 170 sw
tri -203 -172 -119 -88 se
rect -119 -172 119 146
tri 119 -172 203 -88 sw
rect -203 -494 203 -172
tri 1217 170 1243 196 se
rect 1243 170 1381 196
tri 1381 170 1407 196 sw
tri 1193 146 1217 170 se
rect 1217 146 1407 170
tri 1407 146 1431 170 sw
tri 1109 -172 1193 -88 se
rect 1193 -172 1431 146
tri 1431 -172 1515 -88 sw
rect 1109 -494 1515 -172
tri 2529 170 2555 196 se
rect 2555 170 2693 196
tri 2693 170 2719 196 sw
tri 2505 146 2529 170 se
rect 2529 146 2719 170
tri 2719 146 2743 170 sw
tri 2421 -172 2505 -88 se
rect 2505 -172 2743 146
tri 2743 -172 2827 -88 sw
rect 2421 -494 2827 -172
<< ndiff >>
rect -185 3030 185 3044
rect -185 2998 -165 3030
rect 165 2998 185 3030
rect -185 2984 185 2998
rect 1127 3030 1497 3044
rect 1127 2998 1147 3030
rect 1477 2998 1497 3030
rect 1127 2984 1497 2998
rect 2439 3030 2809 3044
rect 2439 2998 2459 3030
rect 2789 2998 2809 3030
rect 2439 2984 2809 2998
rect -185 1636 185 1650
rect -185 1604 -165 1636
rect 165 1604 185 1636
rect -185 1590 185 1604
rect 1127 1636 1497 1650
rect 1127 1604 1147 1636
rect 1477 1604 1497 1636
rect 1127 1590 1497 1604
rect 2439 1636 2809 1650
rect 2439 1604 2459 1636
rect 2789 1604 2809 1636
rect 2439 1590 2809 1604
rect -185 242 185 256
rect -185 210 -165 242
rect 165 210 185 242
rect -185 196 185 210
rect 1127 242 1497 256
rect 1127 210 1147 242
rect 1477 210 1497 242
rect 1127 196 1497 210
rect 2439 242 2809 256
rect 2439 210 2459 242
rect 2789 210 2809 242
rect 2439 196 2809 210
<< pbasec >>
rect -152 2544 152 2576
rect 1160 2544 1464 2576
rect 2472 2544 2776 2576
rect -152 1150 152 1182
rect 1160 1150 1464 1182
rect 2472 1150 2776 1182
rect -152 -244 152 -212
rect 1160 -244 1464 -212
rect 2472 -244 2776 -212
<< nemitter >>
rect -185 2878 185 2984
rect -185 2698 -7 2878
rect 7 2698 185 2878
rect -185 2664 185 2698
tri -89 2622 -47 2664 ne
rect -47 2622 47 2664
tri 47 2622 89 2664 nw
rect 1127 2878 1497 2984
rect 1127 2698 1305 2878
rect 1319 2698 1497 2878
rect 1127 2664 1497 2698
tri 1223 2622 1265 2664 ne
rect 1265 2622 1359 2664
tri 1359 2622 1401 2664 nw
rect 2439 2878 2809 2984
rect 2439 2698 2617 2878
rect 2631 2698 2809 2878
rect 2439 2664 2809 2698
tri 2535 2622 2577 2664 ne
rect 2577 2622 2671 2664
tri 2671 2622 2713 2664 nw
rect -185 1484 185 1590
rect -185 1304 -7 1484
rect 7 1304 185 1484
rect -185 1270 185 1304
tri -89 1228 -47 1270 ne
rect -47 1228 47 1270
tri 47 1228 89 1270 nw
rect 1127 1484 1497 1590
rect 1127 1304 1305 1484
rect 1319 1304 1497 1484
rect 1127 1270 1497 1304
tri 1223 1228 1265 1270 ne
rect 1265 1228 1359 1270
tri 1359 1228 1401 1270 nw
rect 2439 1484 2809 1590
rect 2439 1304 2617 1484
rect 2631 1304 2809 1484
rect 2439 1270 2809 1304
tri 2535 1228 2577 1270 ne
rect 2577 1228 2671 1270
tri 2671 1228 2713 1270 nw
rect -185 90 185 196
rect -185 -90 -7 90
rect 7 -90 185 90
rect -185 -124 185 -90
tri -89 -166 -47 -124 ne
rect -47 -166 47 -124
tri 47 -166 89 -124 nw
rect 1127 90 1497 196
rect 1127 -90 1305 90
rect 1319 -90 1497 90
rect 1127 -124 1497 -90
tri 1223 -166 1265 -124 ne
rect 1265 -166 1359 -124
tri 1359 -166 1401 -124 nw
rect 2439 90 2809 196
rect 2439 -90 2617 90
rect 2631 -90 2809 90
rect 2439 -124 2809 -90
tri 2535 -166 2577 -124 ne
rect 2577 -166 2671 -124
tri 2671 -166 2713 -124 nw
<< gemitterc >>
rect -7 2698 7 2878
rect 1305 2698 1319 2878
rect 2617 2698 2631 2878
rect -7 1304 7 1484
rect 1305 1304 1319 1484
rect 2617 1304 2631 1484
rect -7 -90 7 90
rect 1305 -90 1319 90
rect 2617 -90 2631 90
<< ndiffc >>
rect -165 2998 165 3030
rect 1147 2998 1477 3030
rect 2459 2998 2789 3030
rect -165 1604 165 1636
rect 1147 1604 1477 1636
rect 2459 1604 2789 1636
rect -165 210 165 242
rect 1147 210 1477 242
rect 2459 210 2789 242
<< psubdiff >>
rect -630 3404 630 3504
rect -630 2262 -530 3404
rect 530 2262 630 3404
rect -630 2162 630 2262
rect 682 3404 1942 3504
rect 682 2262 782 3404
rect 1842 2262 1942 3404
rect 682 2162 1942 2262
rect 1994 3404 3254 3504
rect 1994 2262 2094 3404
rect 3154 2262 3254 3404
rect 1994 2162 3254 2262
rect -630 2010 630 2110
rect -630 868 -530 2010
rect 530 868 630 2010
rect -630 768 630 868
rect 682 2010 1942 2110
rect 682 868 782 2010
rect 1842 868 1942 2010
rect 682 768 1942 868
rect 1994 2010 3254 2110
rect 1994 868 2094 2010
rect 3154 868 3254 2010
rect 1994 768 3254 868
rect -630 616 630 716
rect -630 -526 -530 616
rect 530 -526 630 616
rect -630 -626 630 -526
rect 682 616 1942 716
rect 682 -526 782 616
rect 1842 -526 1942 616
rect 682 -626 1942 -526
rect 1994 616 3254 716
rect 1994 -526 2094 616
rect 3154 -526 3254 616
rect 1994 -626 3254 -526
<< hvpsubdiff >>
rect -1104 3700 3848 3718
rect -1104 3668 -1016 3700
rect 3760 3668 3848 3700
rect -1104 3650 3848 3668
rect -1104 3630 -1036 3650
rect -1104 -752 -1086 3630
rect -1054 -752 -1036 3630
rect 3780 3630 3848 3650
rect -1104 -772 -1036 -752
rect 3780 -752 3798 3630
rect 3830 -752 3848 3630
rect 3780 -772 3848 -752
rect -1104 -790 3848 -772
rect -1104 -822 -1016 -790
rect 3760 -822 3848 -790
rect -1104 -840 3848 -822
<< hvpsubdiffcont >>
rect -1016 3668 3760 3700
rect -1086 -752 -1054 3630
rect 3798 -752 3830 3630
rect -1016 -822 3760 -790
<< metal1 >>
rect -1104 3700 3848 3718
rect -1104 3668 -1016 3700
rect 3760 3668 3848 3700
rect -1104 3650 3848 3668
rect -1104 3630 -1036 3650
rect -1104 -752 -1086 3630
rect -1054 -752 -1036 3630
rect 3780 3630 3848 3650
rect -22 3140 22 3150
rect -22 3100 -20 3140
rect 20 3100 22 3140
rect -22 3038 22 3100
rect 1290 3140 1334 3150
rect 1290 3100 1292 3140
rect 1332 3100 1334 3140
rect 1290 3038 1334 3100
rect 2602 3140 2646 3150
rect 2602 3100 2604 3140
rect 2644 3100 2646 3140
rect 2602 3038 2646 3100
rect 3360 3140 3420 3180
rect 3360 3100 3370 3140
rect 3410 3100 3420 3140
rect -185 3030 185 3038
rect -185 2998 -165 3030
rect 165 2998 185 3030
rect -185 2990 185 2998
rect 1127 3030 1497 3038
rect 1127 2998 1147 3030
rect 1477 2998 1497 3030
rect 1127 2990 1497 2998
rect 2439 3030 2809 3038
rect 2439 2998 2459 3030
rect 2789 2998 2809 3030
rect 2439 2990 2809 2998
rect -70 2929 70 2942
rect -70 2643 -61 2929
rect 61 2643 70 2929
rect -70 2631 70 2643
rect 1242 2929 1382 2942
rect 1242 2643 1251 2929
rect 1373 2643 1382 2929
rect 1242 2631 1382 2643
rect 2554 2929 2694 2942
rect 2554 2643 2563 2929
rect 2685 2643 2694 2929
rect 2554 2631 2694 2643
rect -195 2536 195 2584
rect 1117 2536 1507 2584
rect 2429 2536 2819 2584
rect -22 2466 22 2536
rect -22 2426 -20 2466
rect 20 2426 22 2466
rect -22 2416 22 2426
rect 1290 2466 1334 2536
rect 1290 2426 1292 2466
rect 1332 2426 1334 2466
rect 1290 2416 1334 2426
rect 2602 2466 2646 2536
rect 2602 2426 2604 2466
rect 2644 2426 2646 2466
rect 2602 2416 2646 2426
rect 1290 1866 1334 1876
rect 1290 1826 1292 1866
rect 1332 1826 1334 1866
rect -22 1746 22 1756
rect -22 1706 -20 1746
rect 20 1706 22 1746
rect -22 1644 22 1706
rect 1290 1644 1334 1826
rect 2602 1746 2646 1756
rect 2602 1706 2604 1746
rect 2644 1706 2646 1746
rect 2602 1644 2646 1706
rect 3360 1746 3420 3100
rect 3600 2466 3660 2506
rect 3600 2426 3610 2466
rect 3650 2426 3660 2466
rect 3480 1866 3540 1906
rect 3480 1826 3490 1866
rect 3530 1826 3540 1866
rect 3480 1786 3540 1826
rect 3360 1706 3370 1746
rect 3410 1706 3420 1746
rect -185 1636 185 1644
rect -185 1604 -165 1636
rect 165 1604 185 1636
rect -185 1596 185 1604
rect 1127 1636 1497 1644
rect 1127 1604 1147 1636
rect 1477 1604 1497 1636
rect 1127 1596 1497 1604
rect 2439 1636 2809 1644
rect 2439 1604 2459 1636
rect 2789 1604 2809 1636
rect 2439 1596 2809 1604
rect -70 1535 70 1548
rect -70 1249 -61 1535
rect 61 1249 70 1535
rect -70 1237 70 1249
rect 1242 1535 1382 1548
rect 1242 1249 1251 1535
rect 1373 1249 1382 1535
rect 1242 1237 1382 1249
rect 2554 1535 2694 1548
rect 2554 1249 2563 1535
rect 2685 1249 2694 1535
rect 2554 1237 2694 1249
rect -195 1142 195 1190
rect 1117 1142 1507 1190
rect 2429 1142 2819 1190
rect -22 1072 22 1142
rect -22 1032 -20 1072
rect 20 1032 22 1072
rect -22 1022 22 1032
rect 1290 1072 1334 1142
rect 1290 1032 1292 1072
rect 1332 1032 1334 1072
rect 1290 1022 1334 1032
rect 2602 1072 2646 1142
rect 2602 1032 2604 1072
rect 2644 1032 2646 1072
rect 2602 1022 2646 1032
rect -22 352 22 362
rect -22 312 -20 352
rect 20 312 22 352
rect -22 250 22 312
rect 1290 352 1334 362
rect 1290 312 1292 352
rect 1332 312 1334 352
rect 1290 250 1334 312
rect 2602 352 2646 362
rect 2602 312 2604 352
rect 2644 312 2646 352
rect 2602 250 2646 312
rect 3360 352 3420 1706
rect 3360 312 3370 352
rect 3410 312 3420 352
rect 3360 272 3420 312
rect 3600 1072 3660 2426
rect 3600 1032 3610 1072
rect 3650 1032 3660 1072
rect -185 242 185 250
rect -185 210 -165 242
rect 165 210 185 242
rect -185 202 185 210
rect 1127 242 1497 250
rect 1127 210 1147 242
rect 1477 210 1497 242
rect 1127 202 1497 210
rect 2439 242 2809 250
rect 2439 210 2459 242
rect 2789 210 2809 242
rect 2439 202 2809 210
rect -70 141 70 154
rect -70 -145 -61 141
rect 61 -145 70 141
rect -70 -157 70 -145
rect 1242 141 1382 154
rect 1242 -145 1251 141
rect 1373 -145 1382 141
rect 1242 -157 1382 -145
rect 2554 141 2694 154
rect 2554 -145 2563 141
rect 2685 -145 2694 141
rect 2554 -157 2694 -145
rect -195 -252 195 -204
rect 1117 -252 1507 -204
rect 2429 -252 2819 -204
rect -22 -322 22 -252
rect -22 -362 -20 -322
rect 20 -362 22 -322
rect -22 -372 22 -362
rect 1290 -322 1334 -252
rect 1290 -362 1292 -322
rect 1332 -362 1334 -322
rect 1290 -372 1334 -362
rect 2602 -322 2646 -252
rect 2602 -362 2604 -322
rect 2644 -362 2646 -322
rect 2602 -372 2646 -362
rect 3600 -322 3660 1032
rect 3600 -362 3610 -322
rect 3650 -362 3660 -322
rect 3600 -402 3660 -362
rect -1104 -772 -1036 -752
rect 3780 -752 3798 3630
rect 3830 -752 3848 3630
rect 3780 -772 3848 -752
rect -1104 -790 3848 -772
rect -1104 -822 -1016 -790
rect 3760 -822 3848 -790
rect -1104 -840 3848 -822
<< via1 >>
rect -20 3100 20 3140
rect 1292 3100 1332 3140
rect 2604 3100 2644 3140
rect 3370 3100 3410 3140
rect -61 2643 61 2929
rect 1251 2643 1373 2929
rect 2563 2643 2685 2929
rect -20 2426 20 2466
rect 1292 2426 1332 2466
rect 2604 2426 2644 2466
rect 1292 1826 1332 1866
rect -20 1706 20 1746
rect 2604 1706 2644 1746
rect 3610 2426 3650 2466
rect 3490 1826 3530 1866
rect 3370 1706 3410 1746
rect -61 1249 61 1535
rect 1251 1249 1373 1535
rect 2563 1249 2685 1535
rect -20 1032 20 1072
rect 1292 1032 1332 1072
rect 2604 1032 2644 1072
rect -20 312 20 352
rect 1292 312 1332 352
rect 2604 312 2644 352
rect 3370 312 3410 352
rect 3610 1032 3650 1072
rect -61 -145 61 141
rect 1251 -145 1373 141
rect 2563 -145 2685 141
rect -20 -362 20 -322
rect 1292 -362 1332 -322
rect 2604 -362 2644 -322
rect 3610 -362 3650 -322
<< metal2 >>
rect -22 3140 3412 3150
rect -22 3100 -20 3140
rect 20 3100 1292 3140
rect 1332 3100 2604 3140
rect 2644 3100 3370 3140
rect 3410 3100 3412 3140
rect -22 3090 3412 3100
rect -185 2929 185 2942
rect -796 2806 -736 2846
rect -796 2766 -786 2806
rect -746 2766 -736 2806
rect -916 1458 -856 1498
rect -916 1418 -906 1458
rect -866 1418 -856 1458
rect -916 1378 -856 1418
rect -796 1366 -736 2766
rect -185 2643 -61 2929
rect 61 2643 185 2929
rect -185 2631 185 2643
rect 1127 2929 1497 2942
rect 1127 2643 1251 2929
rect 1373 2643 1497 2929
rect 1127 2631 1497 2643
rect 2439 2929 2809 2942
rect 2439 2643 2563 2929
rect 2685 2643 2809 2929
rect 2439 2631 2809 2643
rect -22 2466 3652 2476
rect -22 2426 -20 2466
rect 20 2426 1292 2466
rect 1332 2426 2604 2466
rect 2644 2426 3610 2466
rect 3650 2426 3652 2466
rect -22 2416 3652 2426
rect 1290 1866 3532 1876
rect 1290 1826 1292 1866
rect 1332 1826 3490 1866
rect 3530 1826 3532 1866
rect 1290 1816 3532 1826
rect -22 1746 3412 1756
rect -22 1706 -20 1746
rect 20 1706 2604 1746
rect 2644 1706 3370 1746
rect 3410 1706 3412 1746
rect -22 1696 3412 1706
rect -796 1326 -786 1366
rect -746 1326 -736 1366
rect -796 18 -736 1326
rect -185 1535 185 1548
rect -185 1249 -61 1535
rect 61 1249 185 1535
rect -185 1237 185 1249
rect 1127 1535 1497 1548
rect 1127 1249 1251 1535
rect 1373 1249 1497 1535
rect 1127 1237 1497 1249
rect 2439 1535 2809 1548
rect 2439 1249 2563 1535
rect 2685 1249 2809 1535
rect 2439 1237 2809 1249
rect -22 1072 3652 1082
rect -22 1032 -20 1072
rect 20 1032 1292 1072
rect 1332 1032 2604 1072
rect 2644 1032 3610 1072
rect 3650 1032 3652 1072
rect -22 1022 3652 1032
rect -22 352 3412 362
rect -22 312 -20 352
rect 20 312 1292 352
rect 1332 312 2604 352
rect 2644 312 3370 352
rect 3410 312 3412 352
rect -22 302 3412 312
rect -796 -22 -786 18
rect -746 -22 -736 18
rect -796 -62 -736 -22
rect -185 141 185 154
rect -185 -145 -61 141
rect 61 -145 185 141
rect -185 -157 185 -145
rect 1127 141 1497 154
rect 1127 -145 1251 141
rect 1373 -145 1497 141
rect 1127 -157 1497 -145
rect 2439 141 2809 154
rect 2439 -145 2563 141
rect 2685 -145 2809 141
rect 2439 -157 2809 -145
rect -22 -322 3652 -312
rect -22 -362 -20 -322
rect 20 -362 1292 -322
rect 1332 -362 2604 -322
rect 2644 -362 3610 -322
rect 3650 -362 3652 -322
rect -22 -372 3652 -362
<< via2 >>
rect -786 2766 -746 2806
rect -906 1418 -866 1458
rect -20 2766 20 2806
rect 1292 2766 1332 2806
rect 2604 2766 2644 2806
rect -786 1326 -746 1366
rect -20 1326 20 1366
rect 1292 1418 1332 1458
rect 2604 1326 2644 1366
rect -786 -22 -746 18
rect -20 -22 20 18
rect 1292 -22 1332 18
rect 2604 -22 2644 18
<< metal3 >>
rect -796 2806 2654 2808
rect -796 2766 -786 2806
rect -746 2766 -20 2806
rect 20 2766 1292 2806
rect 1332 2766 2604 2806
rect 2644 2766 2654 2806
rect -796 2764 2654 2766
rect -916 1458 1342 1460
rect -916 1418 -906 1458
rect -866 1418 1292 1458
rect 1332 1418 1342 1458
rect -916 1416 1342 1418
rect -796 1366 2654 1368
rect -796 1326 -786 1366
rect -746 1326 -20 1366
rect 20 1326 2604 1366
rect 2644 1326 2654 1366
rect -796 1324 2654 1326
rect -796 18 2654 20
rect -796 -22 -786 18
rect -746 -22 -20 18
rect 20 -22 1292 18
rect 1332 -22 2604 18
rect 2644 -22 2654 18
rect -796 -24 2654 -22
<< labels >>
rlabel metal1 3360 272 3420 3180 0 C8
port 1 nsew default bidirectional
rlabel metal1 3480 1786 3540 1906 0 C1
port 2 nsew default bidirectional
rlabel metal1 3600 -402 3660 2506 0 B
port 3 nsew default bidirectional
rlabel metal2 -796 -62 -736 2846 0 E8
port 4 nsew default bidirectional
rlabel metal2 -916 1378 -856 1498 0 E1
port 5 nsew default bidirectional
rlabel metal1 -1104 -772 -1036 3650 0 SUB
port 6 nsew default bidirectional
flabel comment 2229 2279 2229 2279 2 FreeSans 700 90 0 0 Q8_8.Ae=1*1*0.07*0.90
flabel comment 2624 2787 2624 2787 0 FreeSans 1490 0 0 0 Q8_8.E
flabel comment 2625 2560 2625 2560 0 FreeSans 240 0 0 0 Q8_8.B
flabel comment 2625 3014 2625 3014 0 FreeSans 240 0 0 0 Q8_8.C
flabel comment 917 2279 917 2279 2 FreeSans 700 90 0 0 Q8_7.Ae=1*1*0.07*0.90
flabel comment 1312 2787 1312 2787 0 FreeSans 1490 0 0 0 Q8_7.E
flabel comment 1313 2560 1313 2560 0 FreeSans 240 0 0 0 Q8_7.B
flabel comment 1313 3014 1313 3014 0 FreeSans 240 0 0 0 Q8_7.C
flabel comment -395 2279 -395 2279 2 FreeSans 700 90 0 0 Q8_6.Ae=1*1*0.07*0.90
flabel comment 0 2787 0 2787 0 FreeSans 1490 0 0 0 Q8_6.E
flabel comment 1 2560 1 2560 0 FreeSans 240 0 0 0 Q8_6.B
flabel comment 1 3014 1 3014 0 FreeSans 240 0 0 0 Q8_6.C
flabel comment 2229 885 2229 885 2 FreeSans 700 90 0 0 Q8_5.Ae=1*1*0.07*0.90
flabel comment 2624 1393 2624 1393 0 FreeSans 1490 0 0 0 Q8_5.E
flabel comment 2625 1166 2625 1166 0 FreeSans 240 0 0 0 Q8_5.B
flabel comment 2625 1620 2625 1620 0 FreeSans 240 0 0 0 Q8_5.C
flabel comment -395 885 -395 885 2 FreeSans 700 90 0 0 Q8_4.Ae=1*1*0.07*0.90
flabel comment 0 1393 0 1393 0 FreeSans 1490 0 0 0 Q8_4.E
flabel comment 1 1166 1 1166 0 FreeSans 240 0 0 0 Q8_4.B
flabel comment 1 1620 1 1620 0 FreeSans 240 0 0 0 Q8_4.C
flabel comment 2229 -509 2229 -509 2 FreeSans 700 90 0 0 Q8_3.Ae=1*1*0.07*0.90
flabel comment 2624 -1 2624 -1 0 FreeSans 1490 0 0 0 Q8_3.E
flabel comment 2625 -228 2625 -228 0 FreeSans 240 0 0 0 Q8_3.B
flabel comment 2625 226 2625 226 0 FreeSans 240 0 0 0 Q8_3.C
flabel comment 917 -509 917 -509 2 FreeSans 700 90 0 0 Q8_2.Ae=1*1*0.07*0.90
flabel comment 1312 -1 1312 -1 0 FreeSans 1490 0 0 0 Q8_2.E
flabel comment 1313 -228 1313 -228 0 FreeSans 240 0 0 0 Q8_2.B
flabel comment 1313 226 1313 226 0 FreeSans 240 0 0 0 Q8_2.C
flabel comment -395 -509 -395 -509 2 FreeSans 700 90 0 0 Q8_1.Ae=1*1*0.07*0.90
flabel comment 0 -1 0 -1 0 FreeSans 1490 0 0 0 Q8_1.E
flabel comment 1 -228 1 -228 0 FreeSans 240 0 0 0 Q8_1.B
flabel comment 1 226 1 226 0 FreeSans 240 0 0 0 Q8_1.C
flabel comment 917 885 917 885 2 FreeSans 700 90 0 0 Q1_1.Ae=1*1*0.07*0.90
flabel comment 1312 1393 1312 1393 0 FreeSans 1490 0 0 0 Q1_1.E
flabel comment 1313 1166 1313 1166 0 FreeSans 240 0 0 0 Q1_1.B
flabel comment 1313 1620 1313 1620 0 FreeSans 240 0 0 0 Q1_1.C
<< properties >>
string MASKHINTS_CONTBAR -165 2998 165 3030 1147 2998 1477 3030 2459 2998 2789 3030 -165 1604 165 1636 1147 1604 1477 1636 2459 1604 2789 1636 -165 210 165 242 1147 210 1477 242 2459 210 2789 242
<< end >>
