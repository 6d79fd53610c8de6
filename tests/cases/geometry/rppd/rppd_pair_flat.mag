magic
tech ihp-sg13g2
timestamp 1798067546
<< hvpsubdiff >>
rect -164 456 1496 465
rect -164 440 -120 456
rect 1452 440 1496 456
rect -164 431 1496 440
rect -164 421 -130 431
rect -164 -461 -155 421
rect -139 -461 -130 421
rect 1462 421 1496 431
rect -164 -471 -130 -461
rect 1462 -461 1471 421
rect 1487 -461 1496 421
rect 1462 -471 1496 -461
rect -164 -480 1496 -471
rect -164 -496 -120 -480
rect 1452 -496 1496 -480
rect -164 -505 1496 -496
<< hvpsubdiffcont >>
rect -120 440 1452 456
rect -155 -461 -139 421
rect 1471 -461 1487 421
rect -120 -496 1452 -480
<< poly >>
rect -50 236 50 243
rect -50 220 -43 236
rect 43 220 50 236
rect -50 200 50 220
rect -50 -220 50 -200
rect -50 -236 -43 -220
rect 43 -236 50 -220
rect -50 -243 50 -236
rect 98 236 198 243
rect 98 220 105 236
rect 191 220 198 236
rect 98 200 198 220
rect 98 -220 198 -200
rect 98 -236 105 -220
rect 191 -236 198 -220
rect 98 -243 198 -236
rect 246 236 346 243
rect 246 220 253 236
rect 339 220 346 236
rect 246 200 346 220
rect 246 -220 346 -200
rect 246 -236 253 -220
rect 339 -236 346 -220
rect 246 -243 346 -236
rect 394 236 494 243
rect 394 220 401 236
rect 487 220 494 236
rect 394 200 494 220
rect 394 -220 494 -200
rect 394 -236 401 -220
rect 487 -236 494 -220
rect 394 -243 494 -236
rect 542 236 642 243
rect 542 220 549 236
rect 635 220 642 236
rect 542 200 642 220
rect 542 -220 642 -200
rect 542 -236 549 -220
rect 635 -236 642 -220
rect 542 -243 642 -236
rect 690 236 790 243
rect 690 220 697 236
rect 783 220 790 236
rect 690 200 790 220
rect 690 -220 790 -200
rect 690 -236 697 -220
rect 783 -236 790 -220
rect 690 -243 790 -236
rect 838 236 938 243
rect 838 220 845 236
rect 931 220 938 236
rect 838 200 938 220
rect 838 -220 938 -200
rect 838 -236 845 -220
rect 931 -236 938 -220
rect 838 -243 938 -236
rect 986 236 1086 243
rect 986 220 993 236
rect 1079 220 1086 236
rect 986 200 1086 220
rect 986 -220 1086 -200
rect 986 -236 993 -220
rect 1079 -236 1086 -220
rect 986 -243 1086 -236
rect 1134 236 1234 243
rect 1134 220 1141 236
rect 1227 220 1234 236
rect 1134 200 1234 220
rect 1134 -220 1234 -200
rect 1134 -236 1141 -220
rect 1227 -236 1234 -220
rect 1134 -243 1234 -236
rect 1282 236 1382 243
rect 1282 220 1289 236
rect 1375 220 1382 236
rect 1282 200 1382 220
rect 1282 -220 1382 -200
rect 1282 -236 1289 -220
rect 1375 -236 1382 -220
rect 1282 -243 1382 -236
<< polycont >>
rect -43 220 43 236
rect -43 -236 43 -220
rect 105 220 191 236
rect 105 -236 191 -220
rect 253 220 339 236
rect 253 -236 339 -220
rect 401 220 487 236
rect 401 -236 487 -220
rect 549 220 635 236
rect 549 -236 635 -220
rect 697 220 783 236
rect 697 -236 783 -220
rect 845 220 931 236
rect 845 -236 931 -220
rect 993 220 1079 236
rect 993 -236 1079 -220
rect 1141 220 1227 236
rect 1141 -236 1227 -220
rect 1289 220 1375 236
rect 1289 -236 1375 -220
<< ppolyres >>
rect -50 -200 50 200
rect 98 -200 198 200
rect 246 -200 346 200
rect 394 -200 494 200
rect 542 -200 642 200
rect 690 -200 790 200
rect 838 -200 938 200
rect 986 -200 1086 200
rect 1134 -200 1234 200
rect 1282 -200 1382 200
<< metal1 >>
rect -164 456 1496 465
rect -164 440 -120 456
rect 1452 440 1496 456
rect -164 431 1496 440
rect -164 421 -130 431
rect -164 -461 -155 421
rect -139 236 -130 421
rect 1462 421 1496 431
rect 137 326 603 356
rect 137 236 159 326
rect 285 266 455 296
rect 285 236 307 266
rect 433 236 455 266
rect 581 236 603 326
rect 729 326 1195 356
rect 729 236 751 326
rect 877 266 1047 296
rect 877 236 899 266
rect 1025 236 1047 266
rect 1173 236 1195 326
rect 1462 236 1471 421
rect -139 220 -43 236
rect 43 220 48 236
rect 100 220 105 236
rect 191 220 196 236
rect 248 220 253 236
rect 339 220 344 236
rect 396 220 401 236
rect 487 220 492 236
rect 544 220 549 236
rect 635 220 640 236
rect 692 220 697 236
rect 783 220 788 236
rect 840 220 845 236
rect 931 220 936 236
rect 988 220 993 236
rect 1079 220 1084 236
rect 1136 220 1141 236
rect 1227 220 1232 236
rect 1284 220 1289 236
rect 1375 220 1471 236
rect -139 -220 -130 220
rect 1462 -220 1471 220
rect -139 -236 -43 -220
rect 43 -236 48 -220
rect 100 -236 105 -220
rect 191 -236 196 -220
rect 248 -236 253 -220
rect 339 -236 344 -220
rect 396 -236 401 -220
rect 487 -236 492 -220
rect 544 -236 549 -220
rect 635 -236 640 -220
rect 692 -236 697 -220
rect 783 -236 788 -220
rect 840 -236 845 -220
rect 931 -236 936 -220
rect 988 -236 993 -220
rect 1079 -236 1084 -220
rect 1136 -236 1141 -220
rect 1227 -236 1232 -220
rect 1284 -236 1289 -220
rect 1375 -236 1471 -220
rect -139 -461 -130 -236
rect 133 -426 163 -236
rect 281 -426 311 -236
rect 433 -326 455 -236
rect 581 -266 603 -236
rect 729 -266 751 -236
rect 581 -296 751 -266
rect 877 -326 899 -236
rect 433 -356 899 -326
rect 1021 -426 1051 -236
rect 1169 -426 1199 -236
rect -164 -471 -130 -461
rect 1462 -461 1471 -236
rect 1487 -461 1496 421
rect 1462 -471 1496 -461
rect -164 -480 1496 -471
rect -164 -496 -120 -480
rect 1452 -496 1496 -480
rect -164 -505 1496 -496
<< labels >>
rlabel metal1 133 -426 163 -386 0 R1A
port 1 nsew default bidirectional
rlabel metal1 1169 -426 1199 -386 0 R1B
port 2 nsew default bidirectional
rlabel metal1 281 -426 311 -386 0 R2A
port 3 nsew default bidirectional
rlabel metal1 1021 -426 1051 -386 0 R2B
port 4 nsew default bidirectional
rlabel metal1 -164 -471 -130 431 0 SUB
port 5 nsew default bidirectional
<< end >>
