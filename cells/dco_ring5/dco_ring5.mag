magic
tech sky130A
magscale 1 2
timestamp 1797717741
<< checkpaint >>
rect -1298 -1308 2862 1852
<< viali >>
rect 1317 357 1351 391
rect 121 221 155 255
rect 213 221 247 255
rect 397 221 431 255
rect 489 221 523 255
rect 673 221 707 255
rect 765 221 799 255
rect 949 221 983 255
rect 1041 221 1075 255
rect 1225 221 1259 255
<< metal1 >>
rect 0 496 1564 592
rect 115 391 1357 403
rect 115 357 1317 391
rect 1351 357 1357 391
rect 115 345 1357 357
rect 115 255 161 345
rect 115 221 121 255
rect 155 221 161 255
rect 115 209 161 221
rect 207 255 437 267
rect 207 221 213 255
rect 247 221 397 255
rect 431 221 437 255
rect 207 209 437 221
rect 483 255 713 267
rect 483 221 489 255
rect 523 221 673 255
rect 707 221 713 255
rect 483 209 713 221
rect 759 255 989 267
rect 759 221 765 255
rect 799 221 949 255
rect 983 221 989 255
rect 759 209 989 221
rect 1035 255 1265 267
rect 1035 221 1041 255
rect 1075 221 1225 255
rect 1259 221 1265 255
rect 1035 209 1265 221
rect 0 -48 1564 48
use dco_inv_1  dco_inv_1_0 ../dco_inv_1
array 0 4 276 0 0 544
timestamp 1766188800
transform 1 0 92 0 1 0
box -38 -48 314 592
use sky130_fd_sc_hd__tapvpwrvgnd_1  sky130_fd_sc_hd__tapvpwrvgnd_1_0 $PDKPATH/libs.ref/sky130_fd_sc_hd/mag
timestamp 1756970231
transform 1 0 0 0 1 0
box -38 -48 130 592
use sky130_fd_sc_hd__tapvpwrvgnd_1  sky130_fd_sc_hd__tapvpwrvgnd_1_1
timestamp 1756970231
transform 1 0 1472 0 1 0
box -38 -48 130 592
<< labels >>
rlabel metal1 644 345 678 403 0 osc_out
port 1 nsew signal output
rlabel metal1 644 496 678 592 0 VPWR
port 2 nsew power bidirectional
rlabel metal1 644 -48 678 48 0 VGND
port 3 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1564 544
string generator flow/magic/ring5.tcl
string LEFclass BLOCK
<< end >>
