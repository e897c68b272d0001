VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN two_cells ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 6300 ) ;
ROW ROW_0 zolin_site 0 0 N DO 20 BY 1 STEP 480 0 ;
COMPONENTS 2 ;
    - tap_0 csl_tap + FIXED ( 0 0 ) N ;
    - inv_0 csl_inv_x1 + PLACED ( 4800 0 ) N ;
END COMPONENTS
PINS 1 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 5760 360 ) N ;
END PINS
NETS 1 ;
    - A ( PIN A ) ( inv_0 A ) + USE SIGNAL
      + ROUTED Metal2 ( 5760 360 ) ( * 1080 )
      NEW Metal2 ( 5760 1080 ) Via1_XY ;
END NETS
END DESIGN
