magic
tech sky130A
magscale 1 2
timestamp 1766188800
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 0 0 276 203
<< ndiff >>
rect 27 47 249 147
<< pdiff >>
rect 27 297 249 497
<< scnmos >>
rect 80 47 110 147
rect 166 47 196 147
<< scpmoshvt >>
rect 80 297 110 497
rect 166 297 196 497
<< ndiffc >>
rect 35 80 69 114
rect 121 80 155 114
rect 207 80 241 114
<< pdiffc >>
rect 35 315 69 349
rect 35 383 69 417
rect 35 451 69 485
rect 121 315 155 349
rect 121 383 155 417
rect 121 451 155 485
rect 207 315 241 349
rect 207 383 241 417
rect 207 451 241 485
<< poly >>
rect 80 21 110 47
rect 166 21 196 47
rect 80 147 110 297
rect 166 147 196 297
rect 80 497 110 523
rect 166 497 196 523
rect 21 199 196 265
<< polycont >>
rect 37 215 71 249
<< locali >>
rect 0 -17 276 17
rect 0 527 276 561
rect 35 17 69 130
rect 207 17 241 130
rect 35 299 69 527
rect 207 299 241 527
rect 105 72 171 493
rect 21 199 71 265
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
<< metal1 >>
rect 0 -48 276 48
rect 0 496 276 592
<< labels >>
flabel locali s 29 221 63 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal1 s 0 -48 276 48 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell s 121 0 155 34 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 121 510 155 544 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 0 496 276 592 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali s 121 221 155 255 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 276 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 276 544
string MASKHINTS_NPC 0 195 276 269
string MASKHINTS_NSDM 0 -38 276 203
string MASKHINTS_PSDM 0 271 276 582
string MASKHINTS_STDCELL 0 0 276 544
<< end >>
