magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -36 333 516 704
<< pwell >>
rect 27 58 439 130
<< ndiff >>
rect 27 58 83 130
rect 113 58 175 130
rect 205 58 261 130
rect 291 58 347 130
rect 377 58 439 130
<< pdiff >>
rect 27 472 83 596
rect 113 472 175 596
rect 205 472 261 596
rect 291 472 347 596
rect 377 472 439 596
<< scnmos >>
rect 83 58 113 130
rect 175 58 205 130
rect 261 58 291 130
rect 347 58 377 130
<< scpmos >>
rect 83 472 113 596
rect 175 472 205 596
rect 261 472 291 596
rect 347 472 377 596
<< poly >>
rect 83 32 113 58
rect 83 130 113 472
rect 83 596 113 622
rect 175 32 205 58
rect 175 130 205 472
rect 175 596 205 622
rect 261 32 291 58
rect 261 130 291 472
rect 261 596 291 622
rect 347 32 377 58
rect 347 130 377 472
rect 347 596 377 622
rect 71 152 83 218
rect 113 152 125 218
rect 163 260 175 326
rect 205 260 217 326
rect 247 152 261 218
rect 291 152 301 218
rect 335 260 347 326
rect 377 260 389 326
<< ndiffc >>
rect 39 77 73 111
rect 215 77 249 111
rect 393 77 427 111
<< pdiffc >>
rect 39 481 73 515
rect 127 553 161 587
rect 215 481 249 515
rect 215 553 249 587
rect 301 481 335 515
rect 393 553 427 587
<< polycont >>
rect 81 168 115 202
rect 173 276 207 310
rect 257 168 291 202
rect 345 276 379 310
<< locali >>
rect 0 -17 480 17
rect 0 649 480 683
rect 23 17 89 111
rect 393 17 427 127
rect 111 553 177 649
rect 23 481 249 515
rect 215 465 249 615
rect 215 581 427 615
rect 393 537 427 581
rect 199 77 359 111
rect 325 111 359 161
rect 325 161 449 195
rect 415 195 449 465
rect 301 465 449 499
rect 301 499 335 531
rect 31 152 115 218
rect 31 218 65 424
rect 127 260 207 326
rect 127 326 161 424
rect 223 152 291 218
rect 241 218 275 390
rect 223 390 275 424
rect 319 242 353 424
rect 353 260 379 326
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
<< metal1 >>
rect 0 -48 480 48
rect 0 618 480 714
<< labels >>
flabel locali s 127 316 161 350 0 FreeSans 100 0 0 0 A1
port 1 nsew signal input
flabel locali s 31 242 65 276 0 FreeSans 100 0 0 0 A2
port 2 nsew signal input
flabel locali s 223 168 257 202 0 FreeSans 100 0 0 0 B1
port 3 nsew signal input
flabel locali s 319 316 353 350 0 FreeSans 100 0 0 0 B2
port 4 nsew signal input
flabel metal1 s 0 -48 480 48 0 FreeSans 100 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel pwell s 27 58 439 130 0 FreeSans 100 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell s 0 618 480 666 0 FreeSans 100 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 s 0 618 480 714 0 FreeSans 100 0 0 0 VPWR
port 8 nsew power bidirectional abutment
flabel locali s 415 316 449 350 0 FreeSans 100 0 0 0 Y
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 480 666
string LEFclass CORE
string LEFsite sutrack
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 480 333
string MASKHINTS_PSDM 0 333 480 704
<< end >>
