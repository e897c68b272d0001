# csl2cmos_x1.lef    written by zolin.lef from the generated layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO csl2cmos_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN csl2cmos_x1 0 0 ;
  SIZE 15.84 BY 6.3 ;
  SYMMETRY X Y ;
  SITE zolin_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 0.835 1.09 1.34 ;
      LAYER Metal2 ;
        RECT 0.815 0.89 10.705 1.09 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.26 0.445 15.46 2.47 ;
    END
  END Y
  PIN VBC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 5.05 15.84 5.35 ;
    END
  END VBC
  PIN VBP
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 5.57 15.84 5.87 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.08 15.84 6.52 ;
        RECT 0.155 1.67 0.355 6.18 ;
        RECT 2.915 2.03 3.115 6.18 ;
        RECT 4.955 1.67 5.155 6.18 ;
        RECT 7.715 2.03 7.915 6.18 ;
        RECT 9.755 1.67 9.955 6.18 ;
        RECT 12.515 2.03 12.715 6.18 ;
        RECT 14.75 1.53 14.95 6.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 15.84 0.22 ;
        RECT 0.155 0.12 0.355 0.65 ;
        RECT 2.675 0.12 2.875 0.65 ;
        RECT 4.955 0.12 5.155 0.65 ;
        RECT 7.475 0.12 7.675 0.65 ;
        RECT 9.755 0.12 9.955 0.65 ;
        RECT 12.275 0.12 12.475 0.65 ;
        RECT 14.75 0.12 14.95 0.65 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.415 0.445 1.615 1.145 ;
      RECT 1.415 0.835 4.605 1.145 ;
      RECT 1.48 5.565 1.79 5.875 ;
      RECT 1.535 1.52 1.735 5.28 ;
      RECT 1.535 1.52 3.625 1.72 ;
      RECT 3.425 1.52 3.625 2.85 ;
      RECT 3.425 2.65 4.645 2.85 ;
      RECT 3.88 5.045 4.19 5.355 ;
      RECT 3.905 0.835 4.165 2.47 ;
      RECT 4.405 0.49 4.605 1.145 ;
      RECT 4.445 1.52 4.645 2.85 ;
      RECT 5.63 0.835 5.89 1.34 ;
      RECT 5.63 0.99 5.89 1.745 ;
      RECT 6.215 0.445 6.415 1.145 ;
      RECT 6.215 0.835 9.405 1.145 ;
      RECT 6.28 5.565 6.59 5.875 ;
      RECT 6.335 1.52 6.535 5.28 ;
      RECT 6.335 1.52 8.425 1.72 ;
      RECT 8.225 1.52 8.425 2.85 ;
      RECT 8.225 2.65 9.445 2.85 ;
      RECT 8.68 5.045 8.99 5.355 ;
      RECT 8.705 0.835 8.965 2.47 ;
      RECT 9.205 0.49 9.405 1.145 ;
      RECT 9.245 1.52 9.445 2.85 ;
      RECT 10.43 0.835 10.69 1.34 ;
      RECT 11.015 0.445 11.215 1.145 ;
      RECT 11.015 0.835 14.205 1.145 ;
      RECT 11.08 5.565 11.39 5.875 ;
      RECT 11.135 1.52 11.335 5.28 ;
      RECT 11.135 1.52 13.225 1.72 ;
      RECT 13.025 1.52 13.225 2.85 ;
      RECT 13.025 2.65 14.245 2.85 ;
      RECT 13.48 5.045 13.79 5.355 ;
      RECT 13.505 0.835 13.765 2.47 ;
      RECT 14.005 0.49 14.205 1.145 ;
      RECT 14.045 1.52 14.245 2.85 ;
      RECT 14.77 0.835 15.08 1.145 ;
    LAYER Via1 ;
      RECT 0.865 0.895 1.055 1.085 ;
      RECT 1.54 5.625 1.73 5.815 ;
      RECT 3.94 1.505 4.13 1.695 ;
      RECT 3.94 5.105 4.13 5.295 ;
      RECT 5.665 1.505 5.855 1.695 ;
      RECT 6.34 5.625 6.53 5.815 ;
      RECT 8.74 5.105 8.93 5.295 ;
      RECT 10.465 0.895 10.655 1.085 ;
      RECT 11.14 5.625 11.33 5.815 ;
      RECT 13.54 0.895 13.73 1.085 ;
      RECT 13.54 5.105 13.73 5.295 ;
      RECT 14.83 0.895 15.02 1.085 ;
    LAYER Metal2 ;
      RECT 3.89 1.5 5.905 1.7 ;
      RECT 13.49 0.89 15.07 1.09 ;
  END
END csl2cmos_x1

END LIBRARY
