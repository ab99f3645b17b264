magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -36 333 1476 704
<< pwell >>
rect 27 47 529 215
<< ndiff >>
rect 27 47 579 215
rect 579 58 594 130
rect 594 58 1190 130
rect 1244 58 1412 130
<< pdiff >>
rect 27 491 415 615
rect 529 491 1216 615
rect 1270 491 1412 615
<< scnmos >>
rect 79 47 109 215
rect 163 47 193 215
rect 247 47 277 215
rect 331 47 361 215
rect 415 47 445 215
rect 499 47 529 215
rect 594 58 624 130
rect 678 58 708 130
rect 762 58 792 130
rect 898 58 928 130
rect 1024 58 1054 130
rect 1108 58 1138 130
rect 1330 58 1360 130
<< scpmos >>
rect 163 491 193 615
rect 331 491 361 615
rect 594 491 624 615
rect 678 491 708 615
rect 762 491 792 615
rect 898 491 928 615
rect 1024 491 1054 615
rect 1108 491 1138 615
rect 1330 491 1360 615
<< poly >>
rect 79 21 109 47
rect 163 21 193 47
rect 247 21 277 47
rect 331 21 361 47
rect 415 21 445 47
rect 499 21 529 47
rect 79 215 109 260
rect 247 215 277 260
rect 415 215 445 260
rect 499 215 529 260
rect 163 215 193 491
rect 163 615 193 641
rect 331 215 361 491
rect 331 615 361 641
rect 79 230 277 260
rect 331 230 529 260
rect 594 32 624 58
rect 678 32 708 58
rect 762 32 792 58
rect 898 32 928 58
rect 1024 32 1054 58
rect 1108 32 1138 58
rect 1330 32 1360 58
rect 163 615 193 641
rect 331 615 361 641
rect 594 615 624 641
rect 678 615 708 641
rect 762 615 792 641
rect 898 615 928 641
rect 1024 615 1054 641
rect 1108 615 1138 641
rect 1330 615 1360 641
rect 594 130 624 491
rect 678 130 708 491
rect 762 130 792 491
rect 1024 130 1054 491
rect 1108 130 1138 491
rect 1330 130 1360 491
rect 898 130 928 220
rect 898 277 928 491
rect 109 250 163 316
rect 487 237 541 303
rect 571 345 636 411
rect 666 226 720 292
rect 750 374 804 440
rect 886 154 940 220
rect 886 277 940 343
rect 1012 374 1066 440
rect 1108 154 1176 220
rect 1286 300 1360 366
<< ndiffc >>
rect 35 169 69 203
rect 119 55 153 89
rect 203 173 237 207
rect 287 55 321 89
rect 287 139 321 173
rect 371 55 405 89
rect 455 139 489 173
rect 539 70 573 104
rect 634 70 668 104
rect 718 77 752 111
rect 964 70 998 104
rect 1064 77 1098 111
rect 1148 70 1182 104
rect 1286 77 1320 111
rect 1370 77 1404 111
<< pdiffc >>
rect 35 503 69 537
rect 119 503 153 537
rect 245 503 279 537
rect 371 503 405 537
rect 539 538 573 572
rect 634 503 668 537
rect 828 503 862 537
rect 938 503 972 537
rect 1174 538 1208 572
rect 1280 503 1314 537
rect 1370 503 1404 537
<< polycont >>
rect 119 266 153 300
rect 497 253 531 287
rect 592 361 626 395
rect 676 242 710 276
rect 760 390 794 424
rect 896 170 930 204
rect 896 293 930 327
rect 1022 390 1056 424
rect 1132 170 1166 204
rect 1296 316 1330 350
<< locali >>
rect 0 -17 1440 17
rect 0 649 1440 683
rect 371 17 405 105
rect 539 17 573 120
rect 1286 17 1320 127
rect 35 487 69 649
rect 119 487 153 649
rect 371 487 405 649
rect 634 487 668 649
rect 938 487 972 649
rect 1280 487 1314 649
rect 103 55 337 89
rect 287 55 321 173
rect 271 139 505 173
rect 19 157 237 207
rect 203 157 237 355
rect 245 321 279 553
rect 203 321 626 355
rect 592 321 626 411
rect 896 277 930 355
rect 481 253 573 287
rect 539 162 573 287
rect 539 162 862 196
rect 718 61 752 196
rect 828 162 862 553
rect 119 242 161 429
rect 760 374 794 504
rect 1022 374 1056 504
rect 607 242 737 276
rect 896 154 930 220
rect 1132 154 1166 220
rect 1370 61 1420 553
rect 539 522 573 588
rect 1064 61 1098 288
rect 1064 254 1208 288
rect 1174 254 1208 588
rect 1174 316 1330 350
rect 1296 300 1330 366
rect 634 54 668 120
rect 964 54 998 120
rect 1148 54 1182 120
<< viali >>
rect 31 -17 65 17
rect 31 649 65 683
rect 127 -17 161 17
rect 127 649 161 683
rect 223 -17 257 17
rect 223 649 257 683
rect 319 -17 353 17
rect 319 649 353 683
rect 415 -17 449 17
rect 415 649 449 683
rect 511 -17 545 17
rect 511 649 545 683
rect 607 -17 641 17
rect 607 649 641 683
rect 703 -17 737 17
rect 703 649 737 683
rect 799 -17 833 17
rect 799 649 833 683
rect 895 -17 929 17
rect 895 649 929 683
rect 991 -17 1025 17
rect 991 649 1025 683
rect 1087 -17 1121 17
rect 1087 649 1121 683
rect 1183 -17 1217 17
rect 1183 649 1217 683
rect 1279 -17 1313 17
rect 1279 649 1313 683
rect 1375 -17 1409 17
rect 1375 649 1409 683
rect 634 86 668 120
rect 964 86 998 120
rect 1148 86 1182 120
rect 896 170 930 204
rect 1132 170 1166 204
rect 1375 170 1409 204
rect 592 321 626 355
rect 896 321 930 355
rect 127 395 161 429
rect 760 464 794 498
rect 1022 464 1056 498
rect 539 538 573 572
rect 1174 538 1208 572
<< metal1 >>
rect 0 -48 1440 48
rect 0 618 1440 714
rect 622 80 1194 126
rect 884 164 1421 210
rect 569 315 942 361
rect 115 389 173 435
rect 115 389 446 435
rect 400 389 446 504
rect 748 458 1068 504
rect 400 458 771 504
rect 527 532 1220 578
<< labels >>
flabel locali s 119 242 161 429 0 FreeSans 100 0 0 0 CLK
port 1 nsew signal input
flabel locali s 607 242 737 276 0 FreeSans 100 0 0 0 D
port 2 nsew signal input
flabel locali s 1370 61 1420 553 0 FreeSans 100 0 0 0 Q
port 3 nsew signal output
flabel metal1 s 0 -48 1440 48 0 FreeSans 100 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 27 47 529 215 0 FreeSans 100 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 0 618 1440 666 0 FreeSans 100 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 0 618 1440 714 0 FreeSans 100 0 0 0 VPWR
port 7 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1440 666
string LEFclass CORE
string LEFsite sutrack
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1440 333
string MASKHINTS_PSDM 0 333 1440 704
<< end >>
