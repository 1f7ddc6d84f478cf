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
<< scpmos >>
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
