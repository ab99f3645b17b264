magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -36 333 132 704
<< pwell >>
rect 24 58 72 130
<< locali >>
rect 0 -17 96 17
rect 0 649 96 683
<< viali >>
rect 31 -17 65 17
rect 31 649 65 683
<< metal1 >>
rect 0 -48 96 48
rect 0 618 96 714
<< labels >>
flabel metal1 s 0 -48 96 48 0 FreeSans 100 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel pwell s 24 58 72 130 0 FreeSans 100 0 0 0 VNB
port 2 nsew ground bidirectional
flabel nwell s 0 618 96 666 0 FreeSans 100 0 0 0 VPB
port 3 nsew power bidirectional
flabel metal1 s 0 618 96 714 0 FreeSans 100 0 0 0 VPWR
port 4 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 96 666
string LEFclass CORE SPACER
string LEFsite sutrack
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 96 333
string MASKHINTS_PSDM 0 333 96 704
<< end >>
