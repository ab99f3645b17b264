magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -36 333 228 704
<< pwell >>
rect 27 58 165 130
<< ndiff >>
rect 27 58 83 130
rect 113 58 165 130
<< pdiff >>
rect 27 472 83 596
rect 113 472 165 596
<< scnmos >>
rect 83 58 113 130
<< scpmos >>
rect 83 472 113 596
<< poly >>
rect 83 32 113 58
rect 83 130 113 472
rect 83 596 113 622
rect 37 226 83 292
<< ndiffc >>
rect 39 77 73 111
rect 123 77 157 111
<< pdiffc >>
rect 39 481 73 515
rect 39 553 73 587
rect 123 517 157 551
<< polycont >>
rect 47 242 81 276
<< locali >>
rect 0 -17 192 17
rect 0 649 192 683
rect 31 17 73 127
rect 123 465 165 649
rect 31 226 85 603
rect 123 61 165 431
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 31 649 65 683
rect 127 649 161 683
<< metal1 >>
rect 0 -48 192 48
rect 0 618 192 714
<< labels >>
flabel locali s 123 316 165 350 0 FreeSans 100 0 0 0 LO
port 1 nsew signal output
flabel metal1 s 0 -48 192 48 0 FreeSans 100 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell s 27 58 165 130 0 FreeSans 100 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 0 618 192 666 0 FreeSans 100 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 0 618 192 714 0 FreeSans 100 0 0 0 VPWR
port 5 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 192 666
string LEFclass CORE
string LEFsite sutrack
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 192 333
string MASKHINTS_PSDM 0 333 192 704
<< end >>
