VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rails ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 14720 10880 ) ;
ROW ROW_0 unithd 0 0 N DO 32 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 0 2720 FS DO 32 BY 1 STEP 460 0 ;
ROW ROW_2 unithd 0 5440 N DO 32 BY 1 STEP 460 0 ;
ROW ROW_3 unithd 0 8160 FS DO 32 BY 1 STEP 460 0 ;
ROW DBL_0 ugard_dbl 0 0 N DO 32 BY 1 STEP 460 0 ;
ROW DBL_1 ugard_dbl 0 5440 N DO 32 BY 1 STEP 460 0 ;
COMPONENTS 11 ;
- tap_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 0 0 ) N ;
- tap_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 0 2720 ) FS ;
- tap_2 sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 0 8160 ) S ;
- latch_0 ug_latp_1 + PLACED ( 920 0 ) N ;
- latch_1 ug_latp_1 + PLACED ( 6440 5440 ) FS ;
- latch_2 ug_latp_1 + PLACED ( 6440 0 ) S ;
- latch_3 ug_latp_1 + PLACED ( 920 5440 ) FN ;
- inv_0 sky130_fd_sc_hd__inv_1 + PLACED ( 4600 2720 ) FS ;
- inv_1 sky130_fd_sc_hd__inv_1 + PLACED ( 10120 8160 ) FS ;
- inv_2 sky130_fd_sc_hd__inv_1 + PLACED ( 4600 0 ) FN ;
- inv_free sky130_fd_sc_hd__inv_1 ;
END COMPONENTS
SPECIALNETS 2 ;
- VDD ( * VPWR ) ( * VPB ) + USE POWER
  + ROUTED met4 1600 + SHAPE STRIPE ( 3000 0 ) ( 3000 10880 ) ;
- VSS ( * VGND ) ( * VNB ) + USE GROUND
  + ROUTED met4 1600 + SHAPE STRIPE ( 7000 0 ) ( 7000 10880 ) ;
END SPECIALNETS
END DESIGN
