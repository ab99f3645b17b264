magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -36 333 324 704
<< pwell >>
rect 27 58 253 130
<< ndiff >>
rect 27 58 83 130
rect 113 58 167 130
rect 197 58 253 130
<< pdiff >>
rect 27 472 83 596
rect 113 472 167 596
rect 197 472 253 596
<< scnmos >>
rect 83 58 113 130
rect 167 58 197 130
<< scpmos >>
rect 83 472 113 596
rect 167 472 197 596
<< poly >>
rect 83 32 113 58
rect 83 130 113 472
rect 83 596 113 622
rect 167 32 197 58
rect 167 130 197 472
rect 167 596 197 622
rect 37 226 83 292
rect 197 226 251 292
<< ndiffc >>
rect 39 77 73 111
rect 123 77 157 111
rect 207 77 241 111
<< pdiffc >>
rect 39 481 73 515
rect 39 553 73 587
rect 207 481 241 515
rect 207 553 241 587
<< polycont >>
rect 47 242 81 276
rect 207 242 241 276
<< locali >>
rect 0 -17 288 17
rect 0 649 288 683
rect 31 17 73 127
rect 203 17 245 127
rect 31 465 73 649
rect 119 61 161 465
rect 119 465 245 499
rect 203 499 245 603
rect 31 161 85 431
rect 203 195 257 431
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
<< metal1 >>
rect 0 -48 288 48
rect 0 618 288 714
<< labels >>
flabel locali s 31 242 85 276 0 FreeSans 100 0 0 0 A
port 1 nsew signal input
flabel locali s 203 316 257 350 0 FreeSans 100 0 0 0 B
port 2 nsew signal input
flabel metal1 s 0 -48 288 48 0 FreeSans 100 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 27 58 253 130 0 FreeSans 100 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 0 618 288 666 0 FreeSans 100 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 618 288 714 0 FreeSans 100 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 119 316 161 350 0 FreeSans 100 0 0 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 288 666
string LEFclass CORE
string LEFsite sutrack
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 288 333
string MASKHINTS_PSDM 0 333 288 704
<< end >>
