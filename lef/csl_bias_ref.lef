# csl_bias_ref.lef    written by zolin.lef from the generated layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO csl_bias_ref
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN csl_bias_ref 0 0 ;
  SIZE 69.6 BY 6.3 ;
  SYMMETRY X Y ;
  SITE zolin_site ;
  PIN VBC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 5.05 69.6 5.35 ;
    END
  END VBC
  PIN VBP
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 5.57 69.6 5.87 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.08 69.6 6.52 ;
        RECT 0.155 1.67 0.355 6.18 ;
        RECT 2.915 2.03 3.115 6.18 ;
        RECT 49.05 1.58 49.25 6.18 ;
        RECT 51.43 1.58 51.63 6.18 ;
        RECT 51.94 1.67 52.14 6.18 ;
        RECT 60.32 1.67 60.52 6.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 69.6 0.22 ;
        RECT 0.155 0.12 0.355 0.65 ;
        RECT 2.675 0.12 2.875 0.65 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.155 0.6 0.96 1 ;
      RECT 0.83 0.835 1.09 1.34 ;
      RECT 1.415 0.445 1.615 1.145 ;
      RECT 1.415 0.835 4.605 1.145 ;
      RECT 1.48 5.565 1.79 5.875 ;
      RECT 1.535 1.52 1.735 5.28 ;
      RECT 1.535 1.52 3.625 1.72 ;
      RECT 3.425 1.52 3.625 2.85 ;
      RECT 3.425 2.65 4.645 2.85 ;
      RECT 3.88 5.045 4.19 5.355 ;
      RECT 3.905 0.835 4.165 2.47 ;
      RECT 3.93 0.845 4.14 1.135 ;
      RECT 4.405 0.49 4.605 1.145 ;
      RECT 4.445 1.52 4.645 2.85 ;
      RECT 4.95 0.4 5.16 0.69 ;
      RECT 4.955 0.42 5.155 0.86 ;
      RECT 5.59 0.79 5.9 1.1 ;
      RECT 5.64 0.845 5.85 1.135 ;
      RECT 6.33 0.845 6.54 1.135 ;
      RECT 6.335 0.42 6.535 0.99 ;
      RECT 7.71 0.4 7.92 0.69 ;
      RECT 7.715 0.42 7.915 0.86 ;
      RECT 7.715 1.52 7.915 6.18 ;
      RECT 9.04 3.565 9.35 3.875 ;
      RECT 9.09 0.845 9.3 1.135 ;
      RECT 9.095 0.42 9.295 0.99 ;
      RECT 9.095 0.99 9.295 3.72 ;
      RECT 10.47 0.4 10.68 0.69 ;
      RECT 10.475 0.42 10.675 0.86 ;
      RECT 10.98 0.4 11.19 0.69 ;
      RECT 10.985 0.445 11.185 0.86 ;
      RECT 12.36 0.845 12.57 1.135 ;
      RECT 12.36 5.575 12.57 5.865 ;
      RECT 12.365 0.445 12.565 0.99 ;
      RECT 12.365 0.99 12.565 5.72 ;
      RECT 13.74 0.4 13.95 0.69 ;
      RECT 13.745 0.445 13.945 0.86 ;
      RECT 13.745 1.52 13.945 6.18 ;
      RECT 14.68 1.6 14.94 2.78 ;
      RECT 14.68 2.96 14.94 4.14 ;
      RECT 14.68 4.32 14.94 4.82 ;
      RECT 14.68 4.32 14.94 6.18 ;
      RECT 15.12 0.845 15.33 1.135 ;
      RECT 15.125 0.445 15.325 0.99 ;
      RECT 15.76 0.835 16.07 1.145 ;
      RECT 15.81 0.845 16.02 1.135 ;
      RECT 16.5 0.4 16.71 0.69 ;
      RECT 16.505 0.445 16.705 0.86 ;
      RECT 17.025 0 17.625 0.47 ;
      RECT 17.945 0.12 18.145 0.65 ;
      RECT 19.32 0.4 19.53 0.69 ;
      RECT 19.325 0.445 19.525 0.86 ;
      RECT 20.24 1.6 20.5 2.1 ;
      RECT 20.24 1.6 21.2 2.1 ;
      RECT 20.24 2.28 20.5 3.46 ;
      RECT 20.24 3.64 20.5 4.82 ;
      RECT 20.705 0.12 20.905 0.65 ;
      RECT 20.94 1.6 21.2 2.1 ;
      RECT 20.94 2.28 21.2 3.46 ;
      RECT 20.94 3.64 21.2 4.82 ;
      RECT 20.965 2.355 21.175 2.645 ;
      RECT 22.08 0.4 22.29 0.69 ;
      RECT 22.085 0.445 22.285 0.86 ;
      RECT 23.465 0.12 23.665 0.65 ;
      RECT 24.1 0.835 24.41 1.145 ;
      RECT 24.1 0.89 25.045 1.09 ;
      RECT 24.15 0.845 24.36 1.135 ;
      RECT 24.845 0.445 25.045 1.09 ;
      RECT 26.225 0.12 26.425 0.65 ;
      RECT 26.5 1.6 26.76 2.78 ;
      RECT 26.5 2.96 26.76 4.14 ;
      RECT 26.5 4.32 26.76 4.82 ;
      RECT 26.5 4.32 27.46 4.82 ;
      RECT 27.2 1.6 27.46 2.78 ;
      RECT 27.2 2.96 27.46 4.14 ;
      RECT 27.2 4.32 27.46 4.82 ;
      RECT 27.605 0.445 27.805 1.09 ;
      RECT 27.605 0.89 28.55 1.09 ;
      RECT 28.24 0.835 28.55 1.145 ;
      RECT 28.985 0.12 29.185 0.65 ;
      RECT 30.36 0.4 30.57 0.69 ;
      RECT 30.365 0.445 30.565 0.86 ;
      RECT 31.745 0.12 31.945 0.65 ;
      RECT 32.76 1.6 33.02 2.1 ;
      RECT 32.76 1.6 33.72 2.1 ;
      RECT 32.76 2.28 33.02 3.46 ;
      RECT 32.76 3.64 33.02 4.82 ;
      RECT 33.12 0.4 33.33 0.69 ;
      RECT 33.125 0.445 33.325 0.86 ;
      RECT 33.46 1.6 33.72 2.1 ;
      RECT 33.46 2.28 33.72 3.46 ;
      RECT 33.46 3.64 33.72 4.82 ;
      RECT 34.505 0.12 34.705 0.65 ;
      RECT 35.88 0.4 36.09 0.69 ;
      RECT 35.885 0.445 36.085 0.86 ;
      RECT 37.265 0.12 37.465 0.65 ;
      RECT 38.64 0.4 38.85 0.69 ;
      RECT 38.645 0.445 38.845 0.86 ;
      RECT 39.02 1.6 39.28 2.78 ;
      RECT 39.02 2.96 39.28 4.14 ;
      RECT 39.02 4.32 39.28 4.82 ;
      RECT 39.02 4.32 39.98 4.82 ;
      RECT 39.72 1.6 39.98 2.78 ;
      RECT 39.72 2.96 39.98 4.14 ;
      RECT 39.72 4.32 39.98 4.82 ;
      RECT 40.025 0.12 40.225 0.65 ;
      RECT 40.9 0.845 41.11 1.135 ;
      RECT 40.905 0.445 41.105 0.99 ;
      RECT 41.785 0.12 41.985 0.65 ;
      RECT 42.295 0.12 42.495 0.65 ;
      RECT 43.43 0.835 43.74 1.145 ;
      RECT 43.48 0.845 43.69 1.135 ;
      RECT 44.67 0.4 44.88 0.69 ;
      RECT 44.675 0.445 44.875 0.86 ;
      RECT 45.28 0 45.54 2.1 ;
      RECT 45.28 1.6 45.54 2.1 ;
      RECT 45.28 2.28 45.54 3.46 ;
      RECT 45.28 3.64 45.54 4.82 ;
      RECT 45.99 0 46.59 0.47 ;
      RECT 46.01 1.67 46.21 6.18 ;
      RECT 46.645 5.565 46.955 5.875 ;
      RECT 47.385 3.855 47.595 4.145 ;
      RECT 47.39 1.67 47.59 5.33 ;
      RECT 47.9 1.52 48.1 6.18 ;
      RECT 48.535 5.055 48.745 5.345 ;
      RECT 48.54 1.52 48.74 5.2 ;
      RECT 50.185 5.045 50.495 5.355 ;
      RECT 56.075 5.565 56.385 5.875 ;
      RECT 60.83 1.52 61.03 6.18 ;
      RECT 61.315 0 61.625 1.435 ;
      RECT 69.205 0.845 69.415 1.135 ;
      RECT 69.21 0.99 69.41 1.78 ;
    LAYER Via1 ;
      RECT 1.54 5.625 1.73 5.815 ;
      RECT 3.94 0.895 4.13 1.085 ;
      RECT 3.94 5.105 4.13 5.295 ;
      RECT 4.96 0.45 5.15 0.64 ;
      RECT 5.65 0.895 5.84 1.085 ;
      RECT 6.34 0.895 6.53 1.085 ;
      RECT 7.72 0.45 7.91 0.64 ;
      RECT 9.1 0.895 9.29 1.085 ;
      RECT 10.48 0.45 10.67 0.64 ;
      RECT 10.99 0.45 11.18 0.64 ;
      RECT 12.37 0.895 12.56 1.085 ;
      RECT 12.37 5.625 12.56 5.815 ;
      RECT 13.75 0.45 13.94 0.64 ;
      RECT 15.13 0.895 15.32 1.085 ;
      RECT 15.82 0.895 16.01 1.085 ;
      RECT 16.51 0.45 16.7 0.64 ;
      RECT 19.33 0.45 19.52 0.64 ;
      RECT 20.975 2.405 21.165 2.595 ;
      RECT 22.09 0.45 22.28 0.64 ;
      RECT 24.16 0.895 24.35 1.085 ;
      RECT 30.37 0.45 30.56 0.64 ;
      RECT 33.13 0.45 33.32 0.64 ;
      RECT 35.89 0.45 36.08 0.64 ;
      RECT 38.65 0.45 38.84 0.64 ;
      RECT 40.91 0.895 41.1 1.085 ;
      RECT 43.49 0.895 43.68 1.085 ;
      RECT 44.68 0.45 44.87 0.64 ;
      RECT 46.705 5.625 46.895 5.815 ;
      RECT 47.395 3.905 47.585 4.095 ;
      RECT 48.545 5.105 48.735 5.295 ;
      RECT 50.245 5.105 50.435 5.295 ;
      RECT 56.135 5.625 56.325 5.815 ;
      RECT 69.215 0.895 69.405 1.085 ;
    LAYER Metal2 ;
      RECT 3.89 0.89 4.18 1.09 ;
      RECT 3.89 0.89 5.89 1.09 ;
      RECT 4.91 0.445 5.2 0.645 ;
      RECT 4.91 0.445 22.33 0.645 ;
      RECT 5.6 0.89 5.89 1.09 ;
      RECT 6.29 0.89 6.58 1.09 ;
      RECT 6.29 0.89 9.34 1.09 ;
      RECT 7.67 0.445 7.96 0.645 ;
      RECT 9.05 0.89 9.34 1.09 ;
      RECT 10.43 0.445 10.72 0.645 ;
      RECT 10.94 0.445 11.23 0.645 ;
      RECT 12.32 0.89 12.61 1.09 ;
      RECT 12.32 0.89 15.37 1.09 ;
      RECT 13.7 0.445 13.99 0.645 ;
      RECT 15.08 0.89 15.37 1.09 ;
      RECT 15.77 0.89 16.06 1.09 ;
      RECT 15.77 0.89 16.61 1.09 ;
      RECT 16.32 0.89 16.61 1.09 ;
      RECT 16.32 2.4 16.61 2.6 ;
      RECT 16.32 2.4 21.215 2.6 ;
      RECT 16.46 0.445 16.75 0.645 ;
      RECT 19.28 0.445 19.57 0.645 ;
      RECT 20.925 2.4 21.215 2.6 ;
      RECT 22.04 0.445 22.33 0.645 ;
      RECT 23.56 0.89 23.85 1.09 ;
      RECT 23.56 0.89 24.4 1.09 ;
      RECT 23.56 3.9 23.85 4.1 ;
      RECT 23.56 3.9 47.635 4.1 ;
      RECT 24.11 0.89 24.4 1.09 ;
      RECT 30.32 0.445 30.61 0.645 ;
      RECT 30.32 0.445 38.89 0.645 ;
      RECT 33.08 0.445 33.37 0.645 ;
      RECT 34.46 0.445 34.75 0.645 ;
      RECT 34.46 5.1 34.75 5.3 ;
      RECT 35.84 0.445 36.13 0.645 ;
      RECT 38.6 0.445 38.89 0.645 ;
      RECT 40.86 0.89 41.15 1.09 ;
      RECT 40.86 0.89 69.455 1.09 ;
      RECT 43.44 0.89 43.73 1.09 ;
      RECT 44.08 0.445 44.37 0.645 ;
      RECT 44.08 0.445 44.92 0.645 ;
      RECT 44.08 5.62 44.37 5.82 ;
      RECT 44.63 0.445 44.92 0.645 ;
      RECT 47.345 3.9 47.635 4.1 ;
      RECT 69.165 0.89 69.455 1.09 ;
    LAYER Via2 ;
      RECT 16.37 0.895 16.56 1.085 ;
      RECT 16.37 2.405 16.56 2.595 ;
      RECT 23.61 0.895 23.8 1.085 ;
      RECT 23.61 3.905 23.8 4.095 ;
      RECT 34.51 0.45 34.7 0.64 ;
      RECT 34.51 5.105 34.7 5.295 ;
      RECT 44.13 0.45 44.32 0.64 ;
      RECT 44.13 5.625 44.32 5.815 ;
    LAYER Metal3 ;
      RECT 16.365 0.845 16.565 1.135 ;
      RECT 16.365 0.845 16.565 2.645 ;
      RECT 16.365 2.355 16.565 2.645 ;
      RECT 23.605 0.845 23.805 1.135 ;
      RECT 23.605 0.845 23.805 4.145 ;
      RECT 23.605 3.855 23.805 4.145 ;
      RECT 34.505 0.4 34.705 0.69 ;
      RECT 34.505 0.4 34.705 5.345 ;
      RECT 34.505 5.055 34.705 5.345 ;
      RECT 44.125 0.4 44.325 0.69 ;
      RECT 44.125 0.4 44.325 5.865 ;
      RECT 44.125 5.575 44.325 5.865 ;
  END
END csl_bias_ref

END LIBRARY
