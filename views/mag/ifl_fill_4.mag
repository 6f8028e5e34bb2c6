magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 320 422 714
<< locali >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 384 17
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 384 683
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
rect 0 -48 384 -17
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 384 17
rect 0 17 384 48
rect 0 618 384 649
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 384 683
rect 0 683 384 714
<< labels >>
flabel metal1 s 0 -48 384 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 s 0 618 384 714 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 384 666
string LEFclass CORE SPACER
string LEFsite ifl_hs
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 384 320
string MASKHINTS_PSDM 0 320 384 704
<< end >>
