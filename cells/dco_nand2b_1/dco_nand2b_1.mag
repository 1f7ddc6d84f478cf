magic
tech sky130A
magscale 1 2
timestamp 1766188800
<< nwell >>
rect -38 261 498 582
<< pwell >>
rect 0 0 460 203
<< ndiff >>
rect 27 47 140 131
rect 140 47 380 177
<< pdiff >>
rect 27 413 140 497
rect 140 297 380 497
<< scnmos >>
rect 80 47 110 131
rect 201 47 231 177
rect 297 47 327 177
<< scpmos >>
rect 80 413 110 497
rect 201 297 231 497
rect 297 297 327 497
<< ndiffc >>
rect 35 72 69 106
rect 150 59 184 93
rect 338 59 372 93
rect 338 131 372 165
<< pdiffc >>
rect 35 438 69 472
rect 150 315 184 349
rect 150 383 184 417
rect 150 451 184 485
rect 242 315 276 349
rect 242 383 276 417
rect 242 451 276 485
rect 338 315 372 349
rect 338 383 372 417
rect 338 451 372 485
<< poly >>
rect 80 21 110 47
rect 80 131 110 413
rect 80 497 110 523
rect 201 21 231 47
rect 201 177 231 297
rect 201 497 231 523
rect 297 21 327 47
rect 297 177 327 297
rect 297 497 327 523
rect 93 199 147 265
rect 189 199 243 265
rect 297 199 379 265
<< polycont >>
rect 103 215 137 249
rect 199 215 233 249
rect 335 215 369 249
<< locali >>
rect 0 -17 460 17
rect 0 527 460 561
rect 35 56 69 488
rect 35 131 233 165
rect 199 131 233 265
rect 103 199 155 265
rect 134 17 200 93
rect 150 299 184 527
rect 338 299 372 527
rect 226 315 301 485
rect 267 85 301 315
rect 267 85 388 165
rect 322 59 388 165
rect 335 199 431 265
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
<< metal1 >>
rect 0 -48 460 48
rect 0 496 460 592
<< labels >>
flabel locali s 121 221 155 255 0 FreeSans 200 0 0 0 A_N
port 1 nsew signal input
flabel locali s 397 221 431 255 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel metal1 s 0 -48 460 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 121 0 155 34 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 121 510 155 544 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 496 460 592 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 305 85 339 119 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 460 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NPC 0 195 460 279
string MASKHINTS_NSDM 0 -38 460 203
string MASKHINTS_PSDM 0 271 460 582
string MASKHINTS_STDCELL 0 0 460 544
<< end >>
