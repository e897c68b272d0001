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
        RECT 0.83 0.835 1.09 2.94 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.3 0.44 1.5 1.145 ;
        RECT 1.3 0.835 3.035 1.145 ;
        RECT 2.75 0.835 3.01 5.365 ;
    END
  END Y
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
        RECT 1.4 1.665 1.6 6.18 ;
        RECT 4.16 1.665 4.36 6.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.42 0.12 0.62 0.645 ;
        RECT 4.18 0.12 4.38 0.645 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.725 5.565 3.035 5.875 ;
  END
END csl_inv_x1

END LIBRARY
