# csl_inv_x1.lef    written by zolin.lef from the generated layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO csl_inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN csl_inv_x1 0 0 ;
  SIZE 4.8 BY 6.3 ;
  SYMMETRY X Y ;
  SITE zolin_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 0.835 1.09 1.34 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.415 0.445 1.615 1.145 ;
        RECT 1.415 0.835 4.605 1.145 ;
        RECT 3.905 0.835 4.165 2.47 ;
        RECT 4.405 0.49 4.605 1.145 ;
    END
  END Y
  PIN VBC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 5.05 4.8 5.35 ;
    END
  END VBC
  PIN VBP
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 5.57 4.8 5.87 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.08 4.8 6.52 ;
        RECT 0.155 1.67 0.355 6.18 ;
        RECT 2.915 2.03 3.115 6.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.155 0.12 0.355 0.65 ;
        RECT 2.675 0.12 2.875 0.65 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.48 5.565 1.79 5.875 ;
      RECT 1.535 1.52 1.735 5.28 ;
      RECT 1.535 1.52 3.625 1.72 ;
      RECT 3.425 1.52 3.625 2.85 ;
      RECT 3.425 2.65 4.645 2.85 ;
      RECT 3.88 5.045 4.19 5.355 ;
      RECT 4.445 1.52 4.645 2.85 ;
    LAYER Via1 ;
      RECT 1.54 5.625 1.73 5.815 ;
      RECT 3.94 5.105 4.13 5.295 ;
  END
END csl_inv_x1

END LIBRARY
