VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN chain ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 640000 30000 ) ;
ROW ROW_0 unithd 10120 10880 N DO 1347 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 10120 13600 FS DO 1347 BY 1 STEP 460 0 ;
ROW ROW_2 unithd 10120 16320 N DO 1347 BY 1 STEP 460 0 ;
TRACKS X 230 DO 1391 STEP 460 LAYER li1 ;
TRACKS Y 170 DO 88 STEP 340 LAYER li1 ;
TRACKS X 170 DO 1882 STEP 340 LAYER met1 ;
TRACKS Y 170 DO 88 STEP 340 LAYER met1 ;
TRACKS X 230 DO 1391 STEP 460 LAYER met2 ;
TRACKS Y 230 DO 65 STEP 460 LAYER met2 ;
TRACKS X 340 DO 941 STEP 680 LAYER met3 ;
TRACKS Y 340 DO 44 STEP 680 LAYER met3 ;
TRACKS X 460 DO 695 STEP 920 LAYER met4 ;
TRACKS Y 460 DO 32 STEP 920 LAYER met4 ;
TRACKS X 1700 DO 188 STEP 3400 LAYER met5 ;
TRACKS Y 1700 DO 9 STEP 3400 LAYER met5 ;
GCELLGRID X 0 DO 92 STEP 6900 ;
GCELLGRID Y 0 DO 4 STEP 6900 ;
COMPONENTS 6 ;
    - u1 sky130_fd_sc_hd__buf_8 + FIXED ( 20240 13600 ) FS ;
    - u2 sky130_fd_sc_hd__a221oi_1 + FIXED ( 28520 13600 ) FS ;
    - u3 sky130_fd_sc_hd__mux2i_2 + FIXED ( 35880 13600 ) FS ;
    - u4 sky130_fd_sc_hd__fa_1 + FIXED ( 45080 13600 ) FS ;
    - u5 sky130_fd_sc_hd__nor3_4 + FIXED ( 56120 13600 ) FS ;
    - u6 sky130_fd_sc_hd__o2bb2ai_1 + FIXED ( 602140 13600 ) FS ;
END COMPONENTS
PINS 15 ;
    - in + NET in + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -500 ) ( 70 500 )
        + FIXED ( 19550 29500 ) N ;
    - out + NET out + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -500 ) ( 70 500 )
        + FIXED ( 605130 29500 ) N ;
    - u2_a1 + NET u2_a1 + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -500 ) ( 70 500 )
        + FIXED ( 28750 29500 ) N ;
    - u2_a2 + NET u2_a2 + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -500 ) ( 70 500 )
        + FIXED ( 29670 29500 ) N ;
    - u2_b1 + NET u2_b1 + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -500 ) ( 70 500 )
        + FIXED ( 30590 29500 ) N ;
    - u2_c1 + NET u2_c1 + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -500 ) ( 70 500 )
        + FIXED ( 31510 29500 ) N ;
    - u3_a0 + NET u3_a0 + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -500 ) ( 70 500 )
        + FIXED ( 36110 29500 ) N ;
    - u3_a1 + NET u3_a1 + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -500 ) ( 70 500 )
        + FIXED ( 37030 29500 ) N ;
    - u4_a + NET u4_a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -500 ) ( 70 500 )
        + FIXED ( 46230 29500 ) N ;
    - u4_b + NET u4_b + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -500 ) ( 70 500 )
        + FIXED ( 47150 29500 ) N ;
    - u5_a + NET u5_a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -500 ) ( 70 500 )
        + FIXED ( 57270 29500 ) N ;
    - u5_c + NET u5_c + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -500 ) ( 70 500 )
        + FIXED ( 58190 29500 ) N ;
    - u6_a2_n + NET u6_a2_n + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -500 ) ( 70 500 )
        + FIXED ( 602370 29500 ) N ;
    - u6_b1 + NET u6_b1 + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -500 ) ( 70 500 )
        + FIXED ( 603290 29500 ) N ;
    - u6_b2 + NET u6_b2 + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -500 ) ( 70 500 )
        + FIXED ( 604210 29500 ) N ;
END PINS
NETS 21 ;
    - in ( PIN in ) ( u1 A ) + USE SIGNAL
      + ROUTED met2 ( 19550 29580 0 ) ( 20470 * ) ( * 15130 ) M1M2_PR L1M1_PR_MR ;
    - n1 ( u2 B2 ) ( u1 X ) + USE SIGNAL
      + ROUTED li1 ( 24610 15470 ) L1M1_PR_MR ( 29210 * ) ( * 15130 ) L1M1_PR_MR ;
    - n2 ( u3 S ) ( u2 Y ) + USE SIGNAL
      + ROUTED li1 ( 31510 14790 ) L1M1_PR_MR ( * 15130 ) ( 36570 * ) L1M1_PR_MR ;
    - n3 ( u4 CIN ) ( u3 Y ) + USE SIGNAL
      + ROUTED li1 ( 40710 14450 ) L1M1_PR_MR ( 50370 * ) L1M1_PR_MR ;
    - n4 ( u5 B ) ( u4 SUM ) + USE SIGNAL
      + ROUTED li1 ( 52210 14790 ) L1M1_PR_MR ( 58650 * ) ( * 15130 ) L1M1_PR_MR ;
    - n5 ( u6 A1_N ) ( u5 Y ) + USE SIGNAL
      + ROUTED li1 ( 61870 14790 ) L1M1_PR_MR ( 579600 * ) ( * 15130 ) ( 602370 * ) L1M1_PR_MR ;
    - out ( PIN out ) ( u6 Y ) + USE SIGNAL
      + ROUTED li1 ( 604210 14450 ) L1M1_PR_MR ( 605590 * ) M1M2_PR ( * 29580 ) ( 605130 * 0 ) ;
    - u2_a1 ( PIN u2_a1 ) ( u2 A1 ) + USE SIGNAL
      + ROUTED met2 ( 28750 29580 0 ) ( 28290 * ) ( * 14790 ) M1M2_PR ( 30590 * ) ( * 15130 ) L1M1_PR_MR ;
    - u2_a2 ( PIN u2_a2 ) ( u2 A2 ) + USE SIGNAL
      + ROUTED met2 ( 29670 29580 0 ) ( 29210 * ) ( * 15810 ) M1M2_PR ( 31050 * ) ( * 15130 ) L1M1_PR_MR ;
    - u2_b1 ( PIN u2_b1 ) ( u2 B1 ) + USE SIGNAL
      + ROUTED met2 ( 30590 29580 0 ) ( 30130 * ) ( * 15470 ) M1M2_PR L1M1_PR_MR ;
    - u2_c1 ( PIN u2_c1 ) ( u2 C1 ) + USE SIGNAL
      + ROUTED met2 ( 31510 29580 0 ) ( 31050 * ) ( * 20570 ) M1M2_PR ( 28750 * ) M1M2_PR ( * 15130 )
     M1M2_PR L1M1_PR_MR ;
    - u3_a0 ( PIN u3_a0 ) ( u3 A0 ) + USE SIGNAL
      + ROUTED met2 ( 36110 29580 0 ) ( 35650 * ) ( * 14790 ) M1M2_PR ( 37030 * ) ( * 15130 ) ( 38410 * )
     L1M1_PR_MR ;
    - u3_a1 ( PIN u3_a1 ) ( u3 A1 ) + USE SIGNAL
      + ROUTED met2 ( 37030 29580 0 ) ( 37490 * ) ( * 14790 ) M1M2_PR ( 40250 * ) L1M1_PR_MR ;
    - u4_a ( PIN u4_a ) ( u4 A ) + USE SIGNAL
      + ROUTED met2 ( 46230 29580 0 ) ( 45770 * ) ( * 15130 ) M1M2_PR ( 46230 * 0 ) ;
    - u4_b ( PIN u4_b ) ( u4 B ) + USE SIGNAL
      + ROUTED met2 ( 47150 29580 0 ) ( 47610 * ) ( * 29750 ) M1M2_PR ( 48530 * ) M1M2_PR ( * 14790 )
     M1M2_PR ;
    - u4_cout ( u4 COUT ) + USE SIGNAL ;
    - u5_a ( PIN u5_a ) ( u5 A ) + USE SIGNAL
      + ROUTED met2 ( 57270 29580 0 ) ( 56810 * ) ( * 15130 ) M1M2_PR L1M1_PR_MR ;
    - u5_c ( PIN u5_c ) ( u5 C ) + USE SIGNAL
      + ROUTED met2 ( 58190 29580 0 ) ( 59110 * ) ( * 15130 ) M1M2_PR ( 60490 * ) L1M1_PR_MR ;
    - u6_a2_n ( PIN u6_a2_n ) ( u6 A2_N ) + USE SIGNAL
      + ROUTED met2 ( 602370 29580 0 ) ( 602830 * ) ( * 15810 ) M1M2_PR L1M1_PR_MR ;
    - u6_b1 ( PIN u6_b1 ) ( u6 B1 ) + USE SIGNAL
      + ROUTED met2 ( 603290 29580 0 ) ( 603750 * ) ( * 15470 ) M1M2_PR ( 605130 * ) ( * 15130 ) L1M1_PR_MR ;
    - u6_b2 ( PIN u6_b2 ) ( u6 B2 ) + USE SIGNAL
      + ROUTED met2 ( 604210 29580 0 ) ( 604670 * ) ( * 15130 ) M1M2_PR L1M1_PR_MR ;
END NETS
END DESIGN
