VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN divider ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
COMPONENTS 7 ;
    - FILLER_0_0 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 5520 5440 ) N ;
    - TAP_TAPCELL_ROW_0_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 5980 5440 ) N ;
    - DECAP_0_1 sky130_fd_sc_hd__decap_3
      + SOURCE DIST + PLACED ( 6440 5440 ) N ;
    - _1_ sky130_fd_sc_hd__conb_1 + PLACED ( 7820 5440 ) N ;
    - _2_ sky130_fd_sc_hd__inv_1 + PLACED ( 9200 5440 ) N ;
    - state\$_DFF_PP0_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 5520 8160 ) FS ;
    - _3_ sky130_fd_sc_hd__and2_1 + PLACED ( 10580 5440 ) N ;
END COMPONENTS
END DESIGN
