magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -36 333 420 704
<< pwell >>
rect 27 58 355 130
<< ndiff >>
rect 27 58 79 130
rect 109 58 189 130
rect 219 58 273 130
rect 303 58 355 130
<< pdiff >>
rect 27 472 79 596
rect 109 472 189 596
rect 219 472 273 596
rect 303 472 355 596
<< scnmos >>
rect 79 58 109 130
rect 189 58 219 130
rect 273 58 303 130
<< scpmos >>
rect 79 472 109 596
rect 189 472 219 596
rect 273 472 303 596
<< poly >>
rect 79 32 109 58
rect 79 130 109 472
rect 79 596 109 622
rect 189 32 219 58
rect 189 130 219 472
rect 189 596 219 622
rect 273 32 303 58
rect 273 130 303 472
rect 273 596 303 622
rect 37 210 79 276
rect 177 152 231 218
rect 261 260 315 326
<< ndiffc >>
rect 35 77 69 111
rect 119 77 153 111
rect 313 77 347 111
<< pdiffc >>
rect 35 517 69 551
rect 119 481 153 515
rect 119 553 153 587
rect 229 553 263 587
rect 313 517 347 551
<< polycont >>
rect 47 226 81 260
rect 187 168 221 202
rect 271 276 305 310
<< locali >>
rect 0 -17 384 17
rect 0 649 384 683
rect 35 17 69 127
rect 313 17 347 127
rect 213 553 279 649
rect 119 431 153 603
rect 313 431 347 567
rect 153 431 313 465
rect 31 363 69 583
rect 69 363 119 397
rect 119 61 153 397
rect 31 161 81 329
rect 187 51 257 218
rect 271 260 319 326
rect 319 161 353 397
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
<< metal1 >>
rect 0 -48 384 48
rect 0 618 384 714
<< labels >>
flabel locali s 187 168 257 202 0 FreeSans 100 0 0 0 A1
port 1 nsew signal input
flabel locali s 319 316 353 350 0 FreeSans 100 0 0 0 A2
port 2 nsew signal input
flabel locali s 31 242 81 276 0 FreeSans 100 0 0 0 B1
port 3 nsew signal input
flabel metal1 s 0 -48 384 48 0 FreeSans 100 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 27 58 355 130 0 FreeSans 100 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 0 618 384 666 0 FreeSans 100 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 0 618 384 714 0 FreeSans 100 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 31 464 69 498 0 FreeSans 100 0 0 0 Y
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 384 666
string LEFclass CORE
string LEFsite sutrack
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 384 333
string MASKHINTS_PSDM 0 333 384 704
<< end >>
