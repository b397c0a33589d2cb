VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN toy_seq ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
COMPONENTS 9 ;
    - FILLER_0_0 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 4140 5440 ) N ;
    - TAP_TAPCELL_ROW_0_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 4600 5440 ) N ;
    - DECAP_0_1 sky130_fd_sc_hd__decap_3 + SOURCE DIST + PLACED ( 5060 5440 ) N ;
    - _1_ sky130_fd_sc_hd__nand2_1 + PLACED ( 6440 5440 ) N ;
    - _2_ sky130_fd_sc_hd__inv_1 + PLACED ( 7360 5440 ) N ;
    - _3_ sky130_fd_sc_hd__and2_1 + PLACED ( 8280 5440 ) N ;
    - clkload0 sky130_fd_sc_hd__clkinv_1 + PLACED ( 9660 5440 ) N ;
    - state\[0\]$_DFF_PN0_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 4140 8160 ) FS ;
    - tie_cell sky130_fd_sc_hd__conb_1 + PLACED ( 13340 8160 ) FS ;
END COMPONENTS
END DESIGN
