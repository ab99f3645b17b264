magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -36 333 420 704
<< pwell >>
rect 27 58 357 130
<< ndiff >>
rect 27 58 79 130
rect 109 58 191 130
rect 221 58 275 130
rect 305 58 357 130
<< pdiff >>
rect 27 472 79 596
rect 109 472 191 596
rect 221 472 275 596
rect 305 472 357 596
<< scnmos >>
rect 79 58 109 130
rect 191 58 221 130
rect 275 58 305 130
<< scpmos >>
rect 79 472 109 596
rect 191 472 221 596
rect 275 472 305 596
<< poly >>
rect 79 32 109 58
rect 79 130 109 472
rect 79 596 109 622
rect 191 32 221 58
rect 191 130 221 472
rect 191 596 221 622
rect 275 32 305 58
rect 275 130 305 472
rect 275 596 305 622
rect 37 310 79 376
rect 179 264 233 330
rect 293 264 347 330
<< ndiffc >>
rect 35 77 69 111
rect 119 77 153 111
rect 231 77 265 111
rect 315 77 349 111
<< pdiffc >>
rect 35 517 69 551
rect 119 481 153 515
rect 119 553 153 587
rect 315 517 349 551
<< polycont >>
rect 47 326 81 360
rect 189 280 223 314
rect 303 280 337 314
<< locali >>
rect 0 -17 384 17
rect 0 649 384 683
rect 231 17 265 127
rect 31 501 69 649
rect 315 501 349 649
rect 119 61 153 161
rect 119 161 349 195
rect 315 61 349 161
rect 31 61 69 242
rect 31 242 153 276
rect 119 276 153 603
rect 31 310 85 431
rect 187 229 257 431
rect 303 229 353 431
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
flabel locali s 223 316 257 350 0 FreeSans 100 0 0 0 A1
port 1 nsew signal input
flabel locali s 319 316 353 350 0 FreeSans 100 0 0 0 A2
port 2 nsew signal input
flabel locali s 31 390 85 424 0 FreeSans 100 0 0 0 B1
port 3 nsew signal input
flabel metal1 s 0 -48 384 48 0 FreeSans 100 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 27 58 357 130 0 FreeSans 100 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 0 618 384 666 0 FreeSans 100 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 0 618 384 714 0 FreeSans 100 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 31 168 69 202 0 FreeSans 100 0 0 0 Y
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 384 666
string LEFclass CORE
string LEFsite sutrack
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 384 333
string MASKHINTS_PSDM 0 333 384 704
<< end >>
