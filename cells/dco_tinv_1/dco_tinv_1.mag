magic
tech sky130A
magscale 1 2
timestamp 1766188800
<< nwell >>
rect -38 261 498 582
<< pwell >>
rect 0 0 460 203
<< ndiff >>
rect 27 47 124 131
rect 124 47 428 177
<< pdiff >>
rect 27 413 124 497
rect 124 297 428 497
<< scnmos >>
rect 79 47 109 131
rect 174 47 204 177
rect 342 47 372 177
<< scpmoshvt >>
rect 79 413 109 497
rect 256 297 286 497
rect 342 297 372 497
<< ndiffc >>
rect 35 72 69 106
rect 119 55 153 89
rect 382 59 416 93
rect 382 127 416 161
<< pdiffc >>
rect 35 438 69 472
rect 119 455 153 489
rect 212 455 246 489
rect 382 315 416 349
rect 382 383 416 417
rect 382 451 416 485
<< poly >>
rect 79 21 109 47
rect 79 131 109 413
rect 79 497 109 523
rect 79 192 204 259
rect 174 21 204 47
rect 174 177 204 192
rect 246 199 300 265
rect 256 265 286 297
rect 256 497 286 523
rect 342 21 372 47
rect 342 177 372 199
rect 342 199 439 265
rect 342 265 372 297
rect 342 497 372 523
<< polycont >>
rect 125 215 159 249
rect 256 215 290 249
rect 395 215 429 249
<< locali >>
rect 0 -17 460 17
rect 0 527 460 561
rect 103 17 169 97
rect 103 447 262 527
rect 17 56 69 165
rect 17 131 290 165
rect 256 131 290 413
rect 17 379 290 413
rect 17 379 69 488
rect 29 207 205 257
rect 392 199 443 265
rect 324 59 432 165
rect 324 165 358 299
rect 324 299 432 489
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 121 -17 155 17
rect 121 527 155 561
rect 213 -17 247 17
rect 213 527 247 561
rect 305 -17 339 17
rect 305 527 339 561
rect 397 -17 431 17
rect 397 527 431 561
<< metal1 >>
rect 0 -48 460 48
rect 0 496 460 592
<< labels >>
flabel locali s 397 221 431 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 121 221 155 255 0 FreeSans 200 0 0 0 EN
port 2 nsew signal input
flabel metal1 s 0 -48 460 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 213 0 247 34 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 213 510 247 544 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 496 460 592 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 397 85 431 119 0 FreeSans 200 0 0 0 Z
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 460 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 460 544
string MASKHINTS_NPC 0 195 460 269
string MASKHINTS_NSDM 0 -38 460 203
string MASKHINTS_PSDM 0 271 460 582
string MASKHINTS_STDCELL 0 0 460 544
<< end >>
