magic
tech ihp-sg13g2
timestamp 1798067263
<< metal5 >>
rect -422 2284 6822 2294
rect -422 2222 1249 2284
rect 1311 2222 2529 2284
rect 2591 2222 3809 2284
rect 3871 2222 5089 2284
rect 5151 2222 6822 2284
rect -422 2182 6822 2222
rect -422 1903 310 2182
rect -422 1841 -412 1903
rect -350 1841 310 1903
rect -422 1279 310 1841
rect -422 1217 -412 1279
rect -350 1217 310 1279
rect -422 655 310 1217
rect -422 593 -412 655
rect -350 593 310 655
rect -422 31 310 593
rect -422 -31 -412 31
rect -350 -31 310 31
rect -422 -310 310 -31
rect 970 -310 1590 2182
rect 2250 -310 2870 2182
rect 3530 -310 4150 2182
rect 4810 -310 5430 2182
rect 6090 1903 6822 2182
rect 6090 1841 6750 1903
rect 6812 1841 6822 1903
rect 6090 1279 6822 1841
rect 6090 1217 6750 1279
rect 6812 1217 6822 1279
rect 6090 655 6822 1217
rect 6090 593 6750 655
rect 6812 593 6822 655
rect 6090 31 6822 593
rect 6090 -31 6750 31
rect 6812 -31 6822 31
rect 6090 -310 6822 -31
rect -422 -350 6822 -310
rect -422 -412 1249 -350
rect 1311 -412 2529 -350
rect 2591 -412 3809 -350
rect 3871 -412 5089 -350
rect 5151 -412 6822 -350
rect -422 -422 6822 -412
<< via5 >>
rect 1249 2222 1311 2284
rect 2529 2222 2591 2284
rect 3809 2222 3871 2284
rect 5089 2222 5151 2284
rect -412 1841 -350 1903
rect -412 1217 -350 1279
rect -412 593 -350 655
rect -412 -31 -350 31
rect 6750 1841 6812 1903
rect 6750 1217 6812 1279
rect 6750 593 6812 655
rect 6750 -31 6812 31
rect 1249 -412 1311 -350
rect 2529 -412 2591 -350
rect 3809 -412 3871 -350
rect 5089 -412 5151 -350
<< mimcap >>
rect -250 2102 250 2122
rect -250 1642 -230 2102
rect 230 1642 250 2102
rect -250 1622 250 1642
rect 1030 2102 1530 2122
rect 1030 1642 1050 2102
rect 1510 1642 1530 2102
rect 1030 1622 1530 1642
rect 2310 2102 2810 2122
rect 2310 1642 2330 2102
rect 2790 1642 2810 2102
rect 2310 1622 2810 1642
rect 3590 2102 4090 2122
rect 3590 1642 3610 2102
rect 4070 1642 4090 2102
rect 3590 1622 4090 1642
rect 4870 2102 5370 2122
rect 4870 1642 4890 2102
rect 5350 1642 5370 2102
rect 4870 1622 5370 1642
rect 6150 2102 6650 2122
rect 6150 1642 6170 2102
rect 6630 1642 6650 2102
rect 6150 1622 6650 1642
rect -250 1478 250 1498
rect -250 1018 -230 1478
rect 230 1018 250 1478
rect -250 998 250 1018
rect 1030 1478 1530 1498
rect 1030 1018 1050 1478
rect 1510 1018 1530 1478
rect 1030 998 1530 1018
rect 2310 1478 2810 1498
rect 2310 1018 2330 1478
rect 2790 1018 2810 1478
rect 2310 998 2810 1018
rect 3590 1478 4090 1498
rect 3590 1018 3610 1478
rect 4070 1018 4090 1478
rect 3590 998 4090 1018
rect 4870 1478 5370 1498
rect 4870 1018 4890 1478
rect 5350 1018 5370 1478
rect 4870 998 5370 1018
rect 6150 1478 6650 1498
rect 6150 1018 6170 1478
rect 6630 1018 6650 1478
rect 6150 998 6650 1018
rect -250 854 250 874
rect -250 394 -230 854
rect 230 394 250 854
rect -250 374 250 394
rect 1030 854 1530 874
rect 1030 394 1050 854
rect 1510 394 1530 854
rect 1030 374 1530 394
rect 2310 854 2810 874
rect 2310 394 2330 854
rect 2790 394 2810 854
rect 2310 374 2810 394
rect 3590 854 4090 874
rect 3590 394 3610 854
rect 4070 394 4090 854
rect 3590 374 4090 394
rect 4870 854 5370 874
rect 4870 394 4890 854
rect 5350 394 5370 854
rect 4870 374 5370 394
rect 6150 854 6650 874
rect 6150 394 6170 854
rect 6630 394 6650 854
rect 6150 374 6650 394
rect -250 230 250 250
rect -250 -230 -230 230
rect 230 -230 250 230
rect -250 -250 250 -230
rect 1030 230 1530 250
rect 1030 -230 1050 230
rect 1510 -230 1530 230
rect 1030 -250 1530 -230
rect 2310 230 2810 250
rect 2310 -230 2330 230
rect 2790 -230 2810 230
rect 2310 -250 2810 -230
rect 3590 230 4090 250
rect 3590 -230 3610 230
rect 4070 -230 4090 230
rect 3590 -250 4090 -230
rect 4870 230 5370 250
rect 4870 -230 4890 230
rect 5350 -230 5370 230
rect 4870 -250 5370 -230
rect 6150 230 6650 250
rect 6150 -230 6170 230
rect 6630 -230 6650 230
rect 6150 -250 6650 -230
<< mimcapcontact >>
rect -230 1642 230 2102
rect 1050 1642 1510 2102
rect 2330 1642 2790 2102
rect 3610 1642 4070 2102
rect 4890 1642 5350 2102
rect 6170 1642 6630 2102
rect -230 1018 230 1478
rect 1050 1018 1510 1478
rect 2330 1018 2790 1478
rect 3610 1018 4070 1478
rect 4890 1018 5350 1478
rect 6170 1018 6630 1478
rect -230 394 230 854
rect 1050 394 1510 854
rect 2330 394 2790 854
rect 3610 394 4070 854
rect 4890 394 5350 854
rect 6170 394 6630 854
rect -230 -230 230 230
rect 1050 -230 1510 230
rect 2330 -230 2790 230
rect 3610 -230 4070 230
rect 4890 -230 5350 230
rect 6170 -230 6630 230
<< metal6 >>
rect 2002 2480 3446 2644
rect 1050 2284 1510 2316
rect 1050 2222 1249 2284
rect 1311 2222 1510 2284
rect 1050 2102 1510 2222
rect -444 1903 -230 2102
rect -444 1841 -412 1903
rect -350 1841 -230 1903
rect -444 1642 -230 1841
rect -444 1279 -230 1478
rect -444 1217 -412 1279
rect -350 1217 -230 1279
rect -444 1018 -230 1217
rect 1510 1018 1838 1478
rect 1674 854 1838 1018
rect -444 655 -230 854
rect -444 593 -412 655
rect -350 593 -230 655
rect -444 394 -230 593
rect 1510 394 1838 854
rect 2002 854 2166 2480
rect 2330 2284 2790 2316
rect 2330 2222 2529 2284
rect 2591 2222 2790 2284
rect 2330 2102 2790 2222
rect 3282 1478 3446 2480
rect 3610 2284 4070 2316
rect 3610 2222 3809 2284
rect 3871 2222 4070 2284
rect 3610 2102 4070 2222
rect 4890 2284 5350 2316
rect 4890 2222 5089 2284
rect 5151 2222 5350 2284
rect 4890 2102 5350 2222
rect 6630 1903 6844 2102
rect 6630 1841 6750 1903
rect 6812 1841 6844 1903
rect 6630 1642 6844 1841
rect 2790 1018 3118 1478
rect 3282 1018 3610 1478
rect 5350 1018 5678 1478
rect 6630 1279 6844 1478
rect 6630 1217 6750 1279
rect 6812 1217 6844 1279
rect 6630 1018 6844 1217
rect 2002 394 2330 854
rect -444 31 -230 230
rect -444 -31 -412 31
rect -350 -31 -230 31
rect -444 -230 -230 -31
rect 1050 -350 1510 -230
rect 1050 -412 1249 -350
rect 1311 -412 1510 -350
rect 1050 -444 1510 -412
rect 1674 -608 1838 394
rect 2330 -350 2790 -230
rect 2330 -412 2529 -350
rect 2591 -412 2790 -350
rect 2330 -444 2790 -412
rect 2954 -608 3118 1018
rect 5514 854 5678 1018
rect 4070 394 4398 854
rect 5350 394 5678 854
rect 6630 655 6844 854
rect 6630 593 6750 655
rect 6812 593 6844 655
rect 6630 394 6844 593
rect 3610 -350 4070 -230
rect 3610 -412 3809 -350
rect 3871 -412 4070 -350
rect 3610 -444 4070 -412
rect 4234 -608 4398 394
rect 4890 -350 5350 -230
rect 4890 -412 5089 -350
rect 5151 -412 5350 -350
rect 4890 -444 5350 -412
rect 5514 -608 5678 394
rect 6630 31 6844 230
rect 6630 -31 6750 31
rect 6812 -31 6844 31
rect 6630 -230 6844 -31
rect 1674 -772 5678 -608
<< labels >>
rlabel metal6 2002 2480 3446 2644 0 TA
port 1 nsew default bidirectional
rlabel metal6 1674 -772 5678 -608 0 TB
port 2 nsew default bidirectional
rlabel metal5 -422 2182 6822 2294 0 BOT
port 3 nsew default bidirectional
<< end >>
