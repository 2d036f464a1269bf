VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 7000 3000 ) ;
ROW ROW_0 coresite 540 540 FS DO 100 BY 1 STEP 54 0 ;
ROW ROW_1 coresite 540 810 N DO 100 BY 1 STEP 54 0 ;
TRACKS X 0 DO 194 STEP 36 LAYER M1 ;
VIAS 0 ;
END VIAS
COMPONENTS 1 ;
    - u1 INVx1 + PLACED ( 1O80 540 ) FS ;
END COMPONENTS
PINS 1 ;
    - out + NET n1 + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER M2 ( -12 -12 ) ( 12 12 )
        + PLACED ( 7000 2000 ) N ;
END PINS
NETS 1 ;
    - n1 ( PIN out ) ( u1 Y ) + USE SIGNAL
      + ROUTED M2 ( 1000 2000 ) ( 5000 * ) VIA12 ;
END NETS
END DESIGN
