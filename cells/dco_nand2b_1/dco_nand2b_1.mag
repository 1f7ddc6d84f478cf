magic
tech sky130A
magscale 1 2
timestamp 1766188800
<< nwell >>
rect -38 261 406 582
<< pwell >>
rect 0 0 368 203
<< ndiff >>
rect 27 47 335 177
<< pdiff >>
rect 27 297 335 497
<< scnmos >>
rect 80 47 110 177
rect 166 47 196 177
rect 252 47 282 177
<< scpmoshvt >>
rect 80 297 110 497
rect 166 297 196 497
rect 252 297 282 497
<< ndiffc >>
rect 35 131 69 165
rect 121 59 155 93
rect 293 59 327 93
rect 293 131 327 165
<< pdiffc >>
rect 35 315 69 349
rect 35 383 69 417
rect 35 451 69 485
rect 121 383 155 417
rect 121 451 155 485
rect 207 383 241 417
rect 207 451 241 485
rect 293 451 327 485
<< poly >>
rect 80 21 110 47
rect 80 177 110 297
rect 80 497 110 523
rect 166 21 196 47
rect 166 177 196 297
rect 166 497 196 523
rect 252 21 282 47
rect 252 177 282 297
rect 252 497 282 523
rect 56 199 110 265
rect 152 199 206 265
rect 252 199 342 265
<< polycont >>
rect 66 215 100 249
rect 162 215 196 249
rect 298 215 332 249
<< locali >>
rect 0 -17 368 17
rect 0 527 368 561
rect 105 17 171 93
rect 19 131 196 165
rect 162 131 196 333
rect 35 299 196 333
rect 35 299 69 485
rect 19 451 85 485
rect 121 367 155 527
rect 29 199 100 265
rect 298 199 343 265
rect 277 59 343 165
rect 230 131 343 165
rect 230 131 264 401
rect 207 367 241 485
rect 191 451 257 485
rect 293 435 327 527
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
<< metal1 >>
rect 0 -48 368 48
rect 0 496 368 592
<< labels >>
flabel locali s 29 221 63 255 0 FreeSans 200 0 0 0 A_N
port 1 nsew signal input
flabel locali s 305 221 339 255 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel metal1 s 0 -48 368 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 121 0 155 34 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 121 510 155 544 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 496 368 592 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 305 85 339 119 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 368 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 368 544
string MASKHINTS_NPC 0 195 368 269
string MASKHINTS_NSDM 0 -38 368 203
string MASKHINTS_PSDM 0 271 368 582
string MASKHINTS_STDCELL 0 0 368 544
<< end >>
