VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN clkmon ;
UNITS DISTANCE MICRONS 1000 ;
PROPERTYDEFINITIONS
    DESIGN stage STRING "3_place" ;
    DESIGN odb_sha1 STRING "5c3a9e0d2b7f41a68e0c9d3f7a2b1e4c6d8f0a13" ;
END PROPERTYDEFINITIONS
DIEAREA ( 0 0 ) ( 103040 21760 ) ;
ROW ROW_0 unithd 5520 5440 N DO 200 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 5520 8160 FS DO 200 BY 1 STEP 460 0 ;
ROW ROW_2 unithd 5520 10880 N DO 200 BY 1 STEP 460 0 ;
ROW ROW_3 unithd 5520 13600 FS DO 200 BY 1 STEP 460 0 ;
TRACKS X 230 DO 224 STEP 460 LAYER li1 ;
COMPONENTS 28 ;
    - TAP_TAPCELL_ROW_0_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 5520 5440 ) N ;
    - core/en_inv sky130_fd_sc_hd__inv_1 + FIXED ( 5980 5440 ) N ;
    - core/stage0 dco_nand2b_1 + FIXED ( 7360 5440 ) N ;
    - core/stage1 dco_inv_1 + FIXED ( 9200 5440 ) N ;
    - core/trim0 dco_tinv_1 + FIXED ( 10580 5440 ) N ;
    - core/tap_buf0 tdc_buf_1 + FIXED ( 12880 5440 ) N ;
    - core\/sampler0 tdc_dff_1 + FIXED ( 14260 5440 ) N ;
    - dco_tap_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 20240 5440 ) N ;
    - FILLER_0 sky130_fd_sc_hd__fill_2 + SOURCE DIST + PLACED ( 20700 5440 ) N ;
    - DECAP_0 sky130_fd_sc_hd__decap_3 + SOURCE DIST + PLACED ( 21620 5440 ) N ;
    - count0 sky130_fd_sc_hd__dfrtp_1 + PLACED ( 5520 8160 ) FS ;
    - count1 sky130_fd_sc_hd__dfrtp_1 + PLACED ( 14720 8160 ) FS ;
    - count2 sky130_fd_sc_hd__dfrtp_1 + PLACED ( 23920 8160 ) FS ;
    - count3 sky130_fd_sc_hd__dfrtp_1 + PLACED ( 33120 8160 ) FS ;
    - count4 sky130_fd_sc_hd__dfrtp_1 + PLACED ( 42320 8160 ) FS ;
    - count5 sky130_fd_sc_hd__dfrtp_1 + PLACED ( 51520 8160 ) FS ;
    - count6 sky130_fd_sc_hd__dfrtp_1 + PLACED ( 5520 10880 ) N ;
    - count7 sky130_fd_sc_hd__dfrtp_1 + PLACED ( 14720 10880 ) N ;
    - count8 sky130_fd_sc_hd__dfrtp_1 + PLACED ( 23920 10880 ) N ;
    - count9 sky130_fd_sc_hd__dfrtp_1 + PLACED ( 33120 10880 ) N ;
    - count10 sky130_fd_sc_hd__dfrtp_1 + PLACED ( 42320 10880 ) N ;
    - count11 sky130_fd_sc_hd__dfrtp_1 + PLACED ( 51520 10880 ) N ;
    - count12 sky130_fd_sc_hd__dfrtp_1 + PLACED ( 5520 13600 ) FS ;
    - count13 sky130_fd_sc_hd__dfrtp_1 + PLACED ( 14720 13600 ) FS ;
    - count14 sky130_fd_sc_hd__dfrtp_1 + PLACED ( 23920 13600 ) FS ;
    - count15 sky130_fd_sc_hd__dfrtp_1 + PLACED ( 33120 13600 ) FS ;
    - count16 sky130_fd_sc_hd__dfrtp_1 + PLACED ( 42320 13600 ) FS ;
    - clock_inv sky130_fd_sc_hd__clkinv_2 + PLACED ( 51520 13600 ) FS ;
END COMPONENTS
PINS 1 ;
    - ref_clk + NET ref_clk + DIRECTION INPUT + USE SIGNAL ;
END PINS
END DESIGN
