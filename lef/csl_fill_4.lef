# csl_fill_4.lef    written by zolin.lef from the generated layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO csl_fill_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN csl_fill_4 0 0 ;
  SIZE 1.92 BY 6.3 ;
  SYMMETRY X Y ;
  SITE zolin_site ;
  PIN VBC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 5.05 1.92 5.35 ;
    END
  END VBC
  PIN VBP
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 5.57 1.92 5.87 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.08 1.92 6.52 ;
        RECT 0.155 1.67 0.355 6.18 ;
        RECT 1.565 1.67 1.765 6.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.805 5.565 1.115 5.875 ;
    LAYER Via1 ;
      RECT 0.865 5.625 1.055 5.815 ;
  END
END csl_fill_4

END LIBRARY
