# csl_fill_8.lef    written by zolin.lef from the generated layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO csl_fill_8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN csl_fill_8 0 0 ;
  SIZE 3.84 BY 6.3 ;
  SYMMETRY X Y ;
  SITE zolin_site ;
  PIN VBC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 5.05 3.84 5.35 ;
    END
  END VBC
  PIN VBP
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 5.57 3.84 5.87 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.08 3.84 6.52 ;
        RECT 0.155 1.58 0.355 6.18 ;
        RECT 1.395 1.58 1.595 6.18 ;
        RECT 3.485 1.58 3.685 6.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.72 5.045 1.03 5.355 ;
      RECT 2.385 5.565 2.695 5.875 ;
    LAYER Via1 ;
      RECT 0.78 5.105 0.97 5.295 ;
      RECT 2.445 5.625 2.635 5.815 ;
  END
END csl_fill_8

END LIBRARY
