# csl_tap.lef    written by zolin.lef from the generated layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO csl_tap
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN csl_tap 0 0 ;
  SIZE 4.8 BY 6.3 ;
  SYMMETRY X ;
  SITE zolin_site ;
  PIN VBC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 5.05 4.8 5.35 ;
      LAYER Metal4 ;
        RECT 2.99 0 3.25 6.3 ;
    END
  END VBC
  PIN VBP
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 5.57 4.8 5.87 ;
      LAYER Metal4 ;
        RECT 1.55 0 1.81 6.3 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.08 4.8 6.52 ;
        RECT 0.36 1.58 0.56 6.18 ;
        RECT 2.34 1.58 2.54 6.18 ;
        RECT 2.85 1.67 3.05 6.18 ;
        RECT 4.24 1.67 4.44 6.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.4 0 4.4 0.47 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.295 5.045 1.605 5.355 ;
      RECT 3.49 5.565 3.8 5.875 ;
    LAYER Via1 ;
      RECT 1.355 5.105 1.545 5.295 ;
      RECT 3.55 5.625 3.74 5.815 ;
    LAYER Via2 ;
      RECT 1.38 5.625 1.57 5.815 ;
      RECT 1.79 5.625 1.98 5.815 ;
      RECT 2.82 5.105 3.01 5.295 ;
      RECT 3.23 5.105 3.42 5.295 ;
    LAYER Metal3 ;
      RECT 1.33 5.37 2.03 6.07 ;
      RECT 2.77 4.85 3.47 5.55 ;
    LAYER Via3 ;
      RECT 1.585 5.42 1.775 5.61 ;
      RECT 1.585 5.83 1.775 6.02 ;
      RECT 3.025 4.9 3.215 5.09 ;
      RECT 3.025 5.31 3.215 5.5 ;
  END
END csl_tap

END LIBRARY
