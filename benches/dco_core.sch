v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DCO core: stage 0 NAND with the enable, four inverter stages, 15 trim inverters, output buffer and its load} 0 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -600 0 0 {name=p_dco_en_n lab=dco_en_n}
C {devices/ipin.sym} -200 -560 0 0 {name=p_trim0 lab=trim0}
C {devices/ipin.sym} -200 -520 0 0 {name=p_trim1 lab=trim1}
C {devices/ipin.sym} -200 -480 0 0 {name=p_trim2 lab=trim2}
C {devices/ipin.sym} -200 -440 0 0 {name=p_trim3 lab=trim3}
C {devices/iopin.sym} -200 -400 0 0 {name=p_VPWR lab=VPWR}
C {devices/iopin.sym} -200 -360 0 0 {name=p_VGND lab=VGND}
C {devices/opin.sym} -200 -320 0 0 {name=p_out lab=out}
C {dco_nand2b_1/dco_nand2b_1.sym} 0 0 0 0 {name=x0}
C {devices/lab_pin.sym} -60 0 0 0 {name=l1 lab=n4}
C {devices/lab_pin.sym} -60 -20 0 0 {name=l2 lab=dco_en_n}
C {devices/lab_pin.sym} 60 0 0 1 {name=l3 lab=n0}
C {devices/lab_pin.sym} -10 -50 0 1 {name=l4 lab=VPWR}
C {devices/lab_pin.sym} 10 -50 0 1 {name=l5 lab=VPWR}
C {devices/lab_pin.sym} -10 50 0 1 {name=l6 lab=VGND}
C {devices/lab_pin.sym} 10 50 0 1 {name=l7 lab=VGND}
C {dco_inv_1/dco_inv_1.sym} 300 0 0 0 {name=x1}
C {devices/lab_pin.sym} 240 0 0 0 {name=l8 lab=n0}
C {devices/lab_pin.sym} 360 0 0 1 {name=l9 lab=n1}
C {devices/lab_pin.sym} 290 -50 0 1 {name=l10 lab=VPWR}
C {devices/lab_pin.sym} 310 -50 0 1 {name=l11 lab=VPWR}
C {devices/lab_pin.sym} 290 50 0 1 {name=l12 lab=VGND}
C {devices/lab_pin.sym} 310 50 0 1 {name=l13 lab=VGND}
C {dco_inv_1/dco_inv_1.sym} 600 0 0 0 {name=x2}
C {devices/lab_pin.sym} 540 0 0 0 {name=l14 lab=n1}
C {devices/lab_pin.sym} 660 0 0 1 {name=l15 lab=n2}
C {devices/lab_pin.sym} 590 -50 0 1 {name=l16 lab=VPWR}
C {devices/lab_pin.sym} 610 -50 0 1 {name=l17 lab=VPWR}
C {devices/lab_pin.sym} 590 50 0 1 {name=l18 lab=VGND}
C {devices/lab_pin.sym} 610 50 0 1 {name=l19 lab=VGND}
C {dco_inv_1/dco_inv_1.sym} 900 0 0 0 {name=x3}
C {devices/lab_pin.sym} 840 0 0 0 {name=l20 lab=n2}
C {devices/lab_pin.sym} 960 0 0 1 {name=l21 lab=n3}
C {devices/lab_pin.sym} 890 -50 0 1 {name=l22 lab=VPWR}
C {devices/lab_pin.sym} 910 -50 0 1 {name=l23 lab=VPWR}
C {devices/lab_pin.sym} 890 50 0 1 {name=l24 lab=VGND}
C {devices/lab_pin.sym} 910 50 0 1 {name=l25 lab=VGND}
C {dco_inv_1/dco_inv_1.sym} 1200 0 0 0 {name=x4}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l26 lab=n3}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l27 lab=n4}
C {devices/lab_pin.sym} 1190 -50 0 1 {name=l28 lab=VPWR}
C {devices/lab_pin.sym} 1210 -50 0 1 {name=l29 lab=VPWR}
C {devices/lab_pin.sym} 1190 50 0 1 {name=l30 lab=VGND}
C {devices/lab_pin.sym} 1210 50 0 1 {name=l31 lab=VGND}
C {dco_inv_1/dco_inv_1.sym} 1500 0 0 0 {name=xbuf}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l32 lab=n4}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l33 lab=out}
C {devices/lab_pin.sym} 1490 -50 0 1 {name=l34 lab=VPWR}
C {devices/lab_pin.sym} 1510 -50 0 1 {name=l35 lab=VPWR}
C {devices/lab_pin.sym} 1490 50 0 1 {name=l36 lab=VGND}
C {devices/lab_pin.sym} 1510 50 0 1 {name=l37 lab=VGND}
C {devices/capa.sym} 1700 0 0 0 {name=Cload m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l38 lab=out}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l39 lab=VGND}
C {dco_tinv_1/dco_tinv_1.sym} 300 200 0 0 {name=xt1}
C {devices/lab_pin.sym} 240 200 0 0 {name=l40 lab=n1}
C {devices/lab_pin.sym} 240 180 0 0 {name=l41 lab=trim0}
C {devices/lab_pin.sym} 360 200 0 1 {name=l42 lab=n2}
C {devices/lab_pin.sym} 290 150 0 1 {name=l43 lab=VPWR}
C {devices/lab_pin.sym} 310 150 0 1 {name=l44 lab=VPWR}
C {devices/lab_pin.sym} 290 250 0 1 {name=l45 lab=VGND}
C {devices/lab_pin.sym} 310 250 0 1 {name=l46 lab=VGND}
C {dco_tinv_1/dco_tinv_1.sym} 600 200 0 0 {name=xt2}
C {devices/lab_pin.sym} 540 200 0 0 {name=l47 lab=n0}
C {devices/lab_pin.sym} 540 180 0 0 {name=l48 lab=trim1}
C {devices/lab_pin.sym} 660 200 0 1 {name=l49 lab=n1}
C {devices/lab_pin.sym} 590 150 0 1 {name=l50 lab=VPWR}
C {devices/lab_pin.sym} 610 150 0 1 {name=l51 lab=VPWR}
C {devices/lab_pin.sym} 590 250 0 1 {name=l52 lab=VGND}
C {devices/lab_pin.sym} 610 250 0 1 {name=l53 lab=VGND}
C {dco_tinv_1/dco_tinv_1.sym} 900 200 0 0 {name=xt3}
C {devices/lab_pin.sym} 840 200 0 0 {name=l54 lab=n2}
C {devices/lab_pin.sym} 840 180 0 0 {name=l55 lab=trim1}
C {devices/lab_pin.sym} 960 200 0 1 {name=l56 lab=n3}
C {devices/lab_pin.sym} 890 150 0 1 {name=l57 lab=VPWR}
C {devices/lab_pin.sym} 910 150 0 1 {name=l58 lab=VPWR}
C {devices/lab_pin.sym} 890 250 0 1 {name=l59 lab=VGND}
C {devices/lab_pin.sym} 910 250 0 1 {name=l60 lab=VGND}
C {dco_tinv_1/dco_tinv_1.sym} 1200 200 0 0 {name=xt4}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l61 lab=n0}
C {devices/lab_pin.sym} 1140 180 0 0 {name=l62 lab=trim2}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l63 lab=n1}
C {devices/lab_pin.sym} 1190 150 0 1 {name=l64 lab=VPWR}
C {devices/lab_pin.sym} 1210 150 0 1 {name=l65 lab=VPWR}
C {devices/lab_pin.sym} 1190 250 0 1 {name=l66 lab=VGND}
C {devices/lab_pin.sym} 1210 250 0 1 {name=l67 lab=VGND}
C {dco_tinv_1/dco_tinv_1.sym} 300 400 0 0 {name=xt5}
C {devices/lab_pin.sym} 240 400 0 0 {name=l68 lab=n1}
C {devices/lab_pin.sym} 240 380 0 0 {name=l69 lab=trim2}
C {devices/lab_pin.sym} 360 400 0 1 {name=l70 lab=n2}
C {devices/lab_pin.sym} 290 350 0 1 {name=l71 lab=VPWR}
C {devices/lab_pin.sym} 310 350 0 1 {name=l72 lab=VPWR}
C {devices/lab_pin.sym} 290 450 0 1 {name=l73 lab=VGND}
C {devices/lab_pin.sym} 310 450 0 1 {name=l74 lab=VGND}
C {dco_tinv_1/dco_tinv_1.sym} 600 400 0 0 {name=xt6}
C {devices/lab_pin.sym} 540 400 0 0 {name=l75 lab=n2}
C {devices/lab_pin.sym} 540 380 0 0 {name=l76 lab=trim2}
C {devices/lab_pin.sym} 660 400 0 1 {name=l77 lab=n3}
C {devices/lab_pin.sym} 590 350 0 1 {name=l78 lab=VPWR}
C {devices/lab_pin.sym} 610 350 0 1 {name=l79 lab=VPWR}
C {devices/lab_pin.sym} 590 450 0 1 {name=l80 lab=VGND}
C {devices/lab_pin.sym} 610 450 0 1 {name=l81 lab=VGND}
C {dco_tinv_1/dco_tinv_1.sym} 900 400 0 0 {name=xt7}
C {devices/lab_pin.sym} 840 400 0 0 {name=l82 lab=n3}
C {devices/lab_pin.sym} 840 380 0 0 {name=l83 lab=trim2}
C {devices/lab_pin.sym} 960 400 0 1 {name=l84 lab=n4}
C {devices/lab_pin.sym} 890 350 0 1 {name=l85 lab=VPWR}
C {devices/lab_pin.sym} 910 350 0 1 {name=l86 lab=VPWR}
C {devices/lab_pin.sym} 890 450 0 1 {name=l87 lab=VGND}
C {devices/lab_pin.sym} 910 450 0 1 {name=l88 lab=VGND}
C {dco_tinv_1/dco_tinv_1.sym} 1200 400 0 0 {name=xt8}
C {devices/lab_pin.sym} 1140 400 0 0 {name=l89 lab=n0}
C {devices/lab_pin.sym} 1140 380 0 0 {name=l90 lab=trim3}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l91 lab=n1}
C {devices/lab_pin.sym} 1190 350 0 1 {name=l92 lab=VPWR}
C {devices/lab_pin.sym} 1210 350 0 1 {name=l93 lab=VPWR}
C {devices/lab_pin.sym} 1190 450 0 1 {name=l94 lab=VGND}
C {devices/lab_pin.sym} 1210 450 0 1 {name=l95 lab=VGND}
C {dco_tinv_1/dco_tinv_1.sym} 300 600 0 0 {name=xt9}
C {devices/lab_pin.sym} 240 600 0 0 {name=l96 lab=n0}
C {devices/lab_pin.sym} 240 580 0 0 {name=l97 lab=trim3}
C {devices/lab_pin.sym} 360 600 0 1 {name=l98 lab=n1}
C {devices/lab_pin.sym} 290 550 0 1 {name=l99 lab=VPWR}
C {devices/lab_pin.sym} 310 550 0 1 {name=l100 lab=VPWR}
C {devices/lab_pin.sym} 290 650 0 1 {name=l101 lab=VGND}
C {devices/lab_pin.sym} 310 650 0 1 {name=l102 lab=VGND}
C {dco_tinv_1/dco_tinv_1.sym} 600 600 0 0 {name=xt10}
C {devices/lab_pin.sym} 540 600 0 0 {name=l103 lab=n1}
C {devices/lab_pin.sym} 540 580 0 0 {name=l104 lab=trim3}
C {devices/lab_pin.sym} 660 600 0 1 {name=l105 lab=n2}
C {devices/lab_pin.sym} 590 550 0 1 {name=l106 lab=VPWR}
C {devices/lab_pin.sym} 610 550 0 1 {name=l107 lab=VPWR}
C {devices/lab_pin.sym} 590 650 0 1 {name=l108 lab=VGND}
C {devices/lab_pin.sym} 610 650 0 1 {name=l109 lab=VGND}
C {dco_tinv_1/dco_tinv_1.sym} 900 600 0 0 {name=xt11}
C {devices/lab_pin.sym} 840 600 0 0 {name=l110 lab=n1}
C {devices/lab_pin.sym} 840 580 0 0 {name=l111 lab=trim3}
C {devices/lab_pin.sym} 960 600 0 1 {name=l112 lab=n2}
C {devices/lab_pin.sym} 890 550 0 1 {name=l113 lab=VPWR}
C {devices/lab_pin.sym} 910 550 0 1 {name=l114 lab=VPWR}
C {devices/lab_pin.sym} 890 650 0 1 {name=l115 lab=VGND}
C {devices/lab_pin.sym} 910 650 0 1 {name=l116 lab=VGND}
C {dco_tinv_1/dco_tinv_1.sym} 1200 600 0 0 {name=xt12}
C {devices/lab_pin.sym} 1140 600 0 0 {name=l117 lab=n2}
C {devices/lab_pin.sym} 1140 580 0 0 {name=l118 lab=trim3}
C {devices/lab_pin.sym} 1260 600 0 1 {name=l119 lab=n3}
C {devices/lab_pin.sym} 1190 550 0 1 {name=l120 lab=VPWR}
C {devices/lab_pin.sym} 1210 550 0 1 {name=l121 lab=VPWR}
C {devices/lab_pin.sym} 1190 650 0 1 {name=l122 lab=VGND}
C {devices/lab_pin.sym} 1210 650 0 1 {name=l123 lab=VGND}
C {dco_tinv_1/dco_tinv_1.sym} 300 800 0 0 {name=xt13}
C {devices/lab_pin.sym} 240 800 0 0 {name=l124 lab=n2}
C {devices/lab_pin.sym} 240 780 0 0 {name=l125 lab=trim3}
C {devices/lab_pin.sym} 360 800 0 1 {name=l126 lab=n3}
C {devices/lab_pin.sym} 290 750 0 1 {name=l127 lab=VPWR}
C {devices/lab_pin.sym} 310 750 0 1 {name=l128 lab=VPWR}
C {devices/lab_pin.sym} 290 850 0 1 {name=l129 lab=VGND}
C {devices/lab_pin.sym} 310 850 0 1 {name=l130 lab=VGND}
C {dco_tinv_1/dco_tinv_1.sym} 600 800 0 0 {name=xt14}
C {devices/lab_pin.sym} 540 800 0 0 {name=l131 lab=n3}
C {devices/lab_pin.sym} 540 780 0 0 {name=l132 lab=trim3}
C {devices/lab_pin.sym} 660 800 0 1 {name=l133 lab=n4}
C {devices/lab_pin.sym} 590 750 0 1 {name=l134 lab=VPWR}
C {devices/lab_pin.sym} 610 750 0 1 {name=l135 lab=VPWR}
C {devices/lab_pin.sym} 590 850 0 1 {name=l136 lab=VGND}
C {devices/lab_pin.sym} 610 850 0 1 {name=l137 lab=VGND}
C {dco_tinv_1/dco_tinv_1.sym} 900 800 0 0 {name=xt15}
C {devices/lab_pin.sym} 840 800 0 0 {name=l138 lab=n3}
C {devices/lab_pin.sym} 840 780 0 0 {name=l139 lab=trim3}
C {devices/lab_pin.sym} 960 800 0 1 {name=l140 lab=n4}
C {devices/lab_pin.sym} 890 750 0 1 {name=l141 lab=VPWR}
C {devices/lab_pin.sym} 910 750 0 1 {name=l142 lab=VPWR}
C {devices/lab_pin.sym} 890 850 0 1 {name=l143 lab=VGND}
C {devices/lab_pin.sym} 910 850 0 1 {name=l144 lab=VGND}
