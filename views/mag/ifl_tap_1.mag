magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -5 320 101 714
<< psubdiff >>
rect 31 32 65 57
rect 31 91 65 116
<< nsubdiff >>
rect 31 550 65 575
rect 31 609 65 634
<< psubdiffcont >>
rect 31 57 65 91
<< nsubdiffcont >>
rect 31 575 65 609
<< locali >>
rect 0 -17 31 17
rect 65 -17 96 17
rect 31 17 65 57
rect 31 91 65 107
rect 31 559 65 575
rect 31 609 65 649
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
string LEFclass CORE WELLTAP
string LEFsite ifl_hs
string LEFsymmetry X Y
string MASKHINTS_PSDM 0 0 96 244
string MASKHINTS_NSDM 0 396 96 666
<< end >>
