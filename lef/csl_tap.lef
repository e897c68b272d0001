# csl_tap.lef    written by zolin.lef from the generated layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO csl_tap
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN csl_tap 0 0 ;
  SIZE 3.84 BY 6.3 ;
  SYMMETRY X Y ;
  SITE zolin_site ;
  PIN VBP
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 5.57 3.84 5.87 ;
      LAYER Metal4 ;
        RECT 1.61 0 2.23 6.3 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.08 3.84 6.52 ;
        RECT 0.36 1.665 0.56 6.18 ;
        RECT 3.28 1.665 3.48 6.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.26 0 3.58 0.47 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.745 5.565 1.055 5.875 ;
    LAYER Metal3 ;
      RECT 1.57 5.57 2.27 5.87 ;
  END
END csl_tap

END LIBRARY
