magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -36 333 1668 704
<< pwell >>
rect 27 58 1605 130
<< ndiff >>
rect 27 58 1101 130
rect 1165 58 1409 130
rect 1463 58 1605 130
<< pdiff >>
rect 27 472 1101 596
rect 1165 472 1409 596
rect 1463 472 1605 596
<< scnmos >>
rect 83 58 113 130
rect 193 58 223 130
rect 329 58 359 130
rect 465 58 495 130
rect 549 58 579 130
rect 659 58 689 130
rect 795 58 825 130
rect 931 58 961 130
rect 1015 58 1045 130
rect 1221 58 1251 130
rect 1305 58 1335 130
rect 1519 58 1549 130
<< scpmos >>
rect 83 472 113 596
rect 193 472 223 596
rect 329 472 359 596
rect 465 472 495 596
rect 549 472 579 596
rect 659 472 689 596
rect 795 472 825 596
rect 931 472 961 596
rect 1015 472 1045 596
rect 1221 472 1251 596
rect 1305 472 1335 596
rect 1519 472 1549 596
<< poly >>
rect 83 32 113 58
rect 83 596 113 622
rect 83 130 113 472
rect 549 32 579 58
rect 549 596 579 622
rect 549 130 579 472
rect 1015 32 1045 58
rect 1015 596 1045 622
rect 1015 130 1045 472
rect 1221 32 1251 58
rect 1221 596 1251 622
rect 1221 130 1251 472
rect 1305 32 1335 58
rect 1305 596 1335 622
rect 1305 130 1335 472
rect 1519 32 1549 58
rect 1519 596 1549 622
rect 1519 130 1549 472
rect 193 32 223 58
rect 193 596 223 622
rect 193 130 223 221
rect 193 371 223 472
rect 175 167 241 221
rect 175 371 241 425
rect 329 32 359 58
rect 329 596 359 622
rect 329 130 359 221
rect 329 371 359 472
rect 311 167 377 221
rect 311 371 377 425
rect 659 32 689 58
rect 659 596 689 622
rect 659 130 689 221
rect 659 371 689 472
rect 641 167 707 221
rect 641 371 707 425
rect 795 32 825 58
rect 795 596 825 622
rect 795 130 825 221
rect 795 371 825 472
rect 777 167 843 221
rect 777 371 843 425
rect 465 32 495 58
rect 465 596 495 622
rect 465 130 495 227
rect 465 365 495 472
rect 453 161 507 227
rect 453 365 507 431
rect 931 32 961 58
rect 931 596 961 622
rect 931 130 961 227
rect 931 365 961 472
rect 919 161 973 227
rect 919 365 973 431
rect 37 226 83 292
rect 1549 226 1595 292
rect 309 281 549 311
rect 243 269 309 323
rect 775 281 1015 311
rect 709 269 775 323
rect 1141 281 1221 311
rect 1087 263 1141 329
rect 1293 161 1347 227
<< ndiffc >>
rect 39 77 73 111
rect 123 77 157 111
rect 259 77 293 111
rect 395 77 429 111
rect 505 77 539 111
rect 589 77 623 111
rect 725 77 759 111
rect 861 77 895 111
rect 971 77 1005 111
rect 1055 77 1089 111
rect 1177 77 1211 111
rect 1261 77 1295 111
rect 1363 77 1397 111
rect 1475 77 1509 111
rect 1559 77 1593 111
<< pdiffc >>
rect 39 481 73 515
rect 39 553 73 587
rect 123 481 157 515
rect 123 553 157 587
rect 259 481 293 515
rect 259 553 293 587
rect 395 481 429 515
rect 395 553 429 587
rect 505 481 539 515
rect 505 553 539 587
rect 589 481 623 515
rect 589 553 623 587
rect 725 481 759 515
rect 725 553 759 587
rect 861 481 895 515
rect 861 553 895 587
rect 971 481 1005 515
rect 971 553 1005 587
rect 1055 481 1089 515
rect 1055 553 1089 587
rect 1177 481 1211 515
rect 1177 553 1211 587
rect 1261 481 1295 515
rect 1261 553 1295 587
rect 1363 481 1397 515
rect 1363 553 1397 587
rect 1475 481 1509 515
rect 1475 553 1509 587
rect 1559 481 1593 515
rect 1559 553 1593 587
<< polycont >>
rect 191 177 225 211
rect 191 381 225 415
rect 327 177 361 211
rect 327 381 361 415
rect 657 177 691 211
rect 657 381 691 415
rect 793 177 827 211
rect 793 381 827 415
rect 463 177 497 211
rect 463 381 497 415
rect 929 177 963 211
rect 929 381 963 415
rect 47 242 81 276
rect 1551 242 1585 276
rect 259 279 293 313
rect 725 279 759 313
rect 1097 279 1131 313
rect 1303 177 1337 211
<< locali >>
rect 31 17 73 127
rect 31 465 73 649
rect 123 61 157 603
rect 259 61 293 603
rect 395 61 429 603
rect 505 17 539 127
rect 505 465 539 649
rect 589 61 623 603
rect 725 61 759 603
rect 861 61 895 603
rect 971 17 1005 127
rect 971 465 1005 649
rect 1055 61 1089 603
rect 1177 61 1211 603
rect 1261 17 1295 127
rect 1261 465 1295 649
rect 1363 61 1405 127
rect 1363 465 1405 603
rect 1475 61 1509 603
rect 1559 17 1601 127
rect 1559 465 1601 649
rect 0 -17 1632 17
rect 0 649 1632 683
rect 31 161 85 431
rect 1547 161 1601 431
rect 1055 263 1131 329
rect 463 161 623 227
rect 463 365 623 431
rect 929 161 1089 227
rect 929 365 1089 431
rect 1177 61 1217 603
rect 191 94 225 227
rect 191 365 225 498
rect 793 94 827 227
rect 793 365 827 498
rect 327 161 361 251
rect 327 341 361 431
rect 657 161 691 251
rect 657 341 691 431
rect 1371 127 1405 465
rect 1303 161 1337 251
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
rect 1471 -17 1505 17
rect 1471 649 1505 683
rect 1567 -17 1601 17
rect 1567 649 1601 683
rect 191 94 225 128
rect 191 464 225 498
rect 793 94 827 128
rect 793 464 827 498
rect 327 217 361 251
rect 327 341 361 375
rect 657 217 691 251
rect 657 341 691 375
rect 1303 217 1337 251
rect 1371 430 1405 464
rect 1475 128 1509 162
<< metal1 >>
rect 0 -48 1632 48
rect 0 618 1632 714
rect 185 97 1515 125
rect 185 467 1411 495
rect 185 82 231 140
rect 185 452 231 510
rect 787 82 833 140
rect 787 452 833 510
rect 321 205 367 263
rect 321 329 367 387
rect 265 97 293 387
rect 265 329 344 387
rect 395 205 423 495
rect 344 205 423 263
rect 651 205 697 263
rect 651 329 697 387
rect 725 97 753 387
rect 674 329 753 387
rect 595 205 623 495
rect 595 205 674 263
rect 1297 205 1343 263
rect 1306 97 1334 217
rect 1365 418 1411 476
rect 1469 116 1515 174
<< labels >>
flabel locali s 1547 242 1601 276 0 FreeSans 100 0 0 0 CLK
port 1 nsew signal input
flabel locali s 31 242 85 276 0 FreeSans 100 0 0 0 D
port 2 nsew signal input
flabel locali s 1177 316 1217 350 0 FreeSans 100 0 0 0 Q
port 3 nsew signal output
flabel metal1 s 0 -48 1632 48 0 FreeSans 100 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 27 58 1605 130 0 FreeSans 100 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 0 618 1632 666 0 FreeSans 100 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 0 618 1632 714 0 FreeSans 100 0 0 0 VPWR
port 7 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1632 666
string LEFclass CORE
string LEFsite sutrack
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1632 333
string MASKHINTS_PSDM 0 333 1632 704
<< end >>
