magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 320 134 714
<< locali >>
rect 0 -17 31 17
rect 65 -17 96 17
rect 0 649 31 683
rect 65 649 96 683
<< viali >>
rect 31 -17 65 17
rect 31 649 65 683
<< metal1 >>
rect 0 -48 96 -17
rect 0 -17 31 17
rect 65 -17 96 17
rect 0 17 96 48
rect 0 618 96 649
rect 0 649 31 683
rect 65 649 96 683
rect 0 683 96 714
<< labels >>
flabel metal1 s 0 -48 96 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 s 0 618 96 714 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 96 666
string LEFclass CORE SPACER
string LEFsite ifl_hs
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 96 320
string MASKHINTS_PSDM 0 320 96 704
<< end >>
