# csl_bias_ref.lef    written by zolin.lef from the generated layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO csl_bias_ref
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN csl_bias_ref 0 0 ;
  SIZE 158.88 BY 6.3 ;
  SYMMETRY X Y ;
  SITE zolin_site ;
  PIN VBC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 5.05 158.88 5.35 ;
    END
  END VBC
  PIN VBP
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 5.57 158.88 5.87 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.08 158.88 6.52 ;
        RECT 0.155 1.67 0.355 6.18 ;
        RECT 2.915 2.03 3.115 6.18 ;
        RECT 4.955 1.67 5.155 6.18 ;
        RECT 13.335 1.67 13.535 6.18 ;
        RECT 20.385 1.67 20.585 6.18 ;
        RECT 28.765 1.67 28.965 6.18 ;
        RECT 63.595 1.58 63.795 6.18 ;
        RECT 65.975 1.58 66.175 6.18 ;
        RECT 66.485 1.67 66.685 6.18 ;
        RECT 74.865 1.67 75.065 6.18 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 158.88 0.22 ;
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
      RECT 3.93 1.405 4.14 1.695 ;
      RECT 4.405 0.49 4.605 1.145 ;
      RECT 4.445 1.52 4.645 2.85 ;
      RECT 5.56 0.4 5.77 0.69 ;
      RECT 5.565 0.42 5.765 0.86 ;
      RECT 6.2 0.79 6.51 1.1 ;
      RECT 6.25 0.845 6.46 1.135 ;
      RECT 6.94 0.845 7.15 1.135 ;
      RECT 6.945 0.42 7.145 0.99 ;
      RECT 8.32 0.4 8.53 0.69 ;
      RECT 8.325 0.42 8.525 0.86 ;
      RECT 9.09 5.565 9.4 5.875 ;
      RECT 9.7 0.845 9.91 1.135 ;
      RECT 9.705 0.42 9.905 0.99 ;
      RECT 11.08 0.4 11.29 0.69 ;
      RECT 11.085 0.42 11.285 0.86 ;
      RECT 12.46 0.845 12.67 1.135 ;
      RECT 12.465 0.42 12.665 0.99 ;
      RECT 13.84 0.4 14.05 0.69 ;
      RECT 13.845 0.42 14.045 0.86 ;
      RECT 13.845 1.52 14.045 6.18 ;
      RECT 15.17 3.565 15.48 3.875 ;
      RECT 15.22 0.845 15.43 1.135 ;
      RECT 15.225 0.42 15.425 0.99 ;
      RECT 15.225 0.99 15.425 3.72 ;
      RECT 16.6 0.4 16.81 0.69 ;
      RECT 16.605 0.42 16.805 0.86 ;
      RECT 16.605 1.52 16.805 6.18 ;
      RECT 17.11 0.4 17.32 0.69 ;
      RECT 17.115 0.445 17.315 0.86 ;
      RECT 17.115 1.52 17.315 6.18 ;
      RECT 18.49 0.845 18.7 1.135 ;
      RECT 18.49 5.575 18.7 5.865 ;
      RECT 18.495 0.445 18.695 0.99 ;
      RECT 18.495 0.99 18.695 5.72 ;
      RECT 19.87 0.4 20.08 0.69 ;
      RECT 19.875 0.445 20.075 0.86 ;
      RECT 19.875 1.52 20.075 6.18 ;
      RECT 21.25 0.845 21.46 1.135 ;
      RECT 21.255 0.445 21.455 0.99 ;
      RECT 22.63 0.4 22.84 0.69 ;
      RECT 22.635 0.445 22.835 0.86 ;
      RECT 24.01 0.845 24.22 1.135 ;
      RECT 24.015 0.445 24.215 0.99 ;
      RECT 24.52 5.565 24.83 5.875 ;
      RECT 25.39 0.4 25.6 0.69 ;
      RECT 25.395 0.445 25.595 0.86 ;
      RECT 26.77 0.845 26.98 1.135 ;
      RECT 26.775 0.445 26.975 0.99 ;
      RECT 27.41 0.835 27.72 1.145 ;
      RECT 27.46 0.845 27.67 1.135 ;
      RECT 28.15 0.4 28.36 0.69 ;
      RECT 28.155 0.445 28.355 0.86 ;
      RECT 28.675 0 29.275 0.47 ;
      RECT 29.595 0.12 29.795 0.65 ;
      RECT 29.835 1.6 30.095 2.78 ;
      RECT 29.835 2.96 30.095 4.14 ;
      RECT 29.835 4.32 30.095 4.82 ;
      RECT 29.835 4.32 30.095 6.18 ;
      RECT 30.97 0.4 31.18 0.69 ;
      RECT 30.975 0.445 31.175 0.86 ;
      RECT 32.355 0.12 32.555 0.65 ;
      RECT 33.73 0.4 33.94 0.69 ;
      RECT 33.735 0.445 33.935 0.86 ;
      RECT 35.115 0.12 35.315 0.65 ;
      RECT 35.395 1.6 35.655 2.1 ;
      RECT 35.395 1.6 36.355 2.1 ;
      RECT 35.395 2.28 35.655 3.46 ;
      RECT 35.395 3.64 35.655 4.82 ;
      RECT 36.095 1.6 36.355 2.1 ;
      RECT 36.095 2.28 36.355 3.46 ;
      RECT 36.095 3.64 36.355 4.82 ;
      RECT 36.12 2.355 36.33 2.645 ;
      RECT 36.49 0.4 36.7 0.69 ;
      RECT 36.495 0.445 36.695 0.86 ;
      RECT 37.875 0.12 38.075 0.65 ;
      RECT 39.25 0.4 39.46 0.69 ;
      RECT 39.255 0.445 39.455 0.86 ;
      RECT 40.635 0.12 40.835 0.65 ;
      RECT 41.145 0.12 41.345 0.65 ;
      RECT 41.655 1.6 41.915 2.78 ;
      RECT 41.655 2.96 41.915 4.14 ;
      RECT 41.655 4.32 41.915 4.82 ;
      RECT 41.655 4.32 42.615 4.82 ;
      RECT 41.68 1.855 41.89 2.145 ;
      RECT 41.68 3.355 41.89 3.645 ;
      RECT 41.78 0.835 42.09 1.145 ;
      RECT 41.78 0.89 42.725 1.09 ;
      RECT 42.355 1.6 42.615 2.78 ;
      RECT 42.355 2.96 42.615 4.14 ;
      RECT 42.355 4.32 42.615 4.82 ;
      RECT 42.525 0.445 42.725 1.09 ;
      RECT 43.905 0.12 44.105 0.65 ;
      RECT 44.54 0.835 44.85 1.145 ;
      RECT 44.54 0.89 45.485 1.09 ;
      RECT 44.59 0.845 44.8 1.135 ;
      RECT 45.285 0.445 45.485 1.09 ;
      RECT 46.665 0.12 46.865 0.65 ;
      RECT 47.915 1.6 48.175 2.1 ;
      RECT 47.915 1.6 48.875 2.1 ;
      RECT 47.915 2.28 48.175 3.46 ;
      RECT 47.915 3.64 48.175 4.82 ;
      RECT 48.04 0.4 48.25 0.69 ;
      RECT 48.045 0.445 48.245 0.86 ;
      RECT 48.615 1.6 48.875 2.1 ;
      RECT 48.615 2.28 48.875 3.46 ;
      RECT 48.615 3.64 48.875 4.82 ;
      RECT 49.425 0.12 49.625 0.65 ;
      RECT 50.8 0.4 51.01 0.69 ;
      RECT 50.805 0.445 51.005 0.86 ;
      RECT 52.185 0.12 52.385 0.65 ;
      RECT 53.56 0.4 53.77 0.69 ;
      RECT 53.565 0.445 53.765 0.86 ;
      RECT 54.175 1.6 54.435 2.78 ;
      RECT 54.175 2.96 54.435 4.14 ;
      RECT 54.175 4.32 54.435 4.82 ;
      RECT 54.175 4.32 55.135 4.82 ;
      RECT 54.875 1.6 55.135 2.78 ;
      RECT 54.875 2.96 55.135 4.14 ;
      RECT 54.875 4.32 55.135 4.82 ;
      RECT 54.945 0.12 55.145 0.65 ;
      RECT 56.32 0.4 56.53 0.69 ;
      RECT 56.325 0.445 56.525 0.86 ;
      RECT 57.705 0.12 57.905 0.65 ;
      RECT 59.08 0.4 59.29 0.69 ;
      RECT 59.085 0.445 59.285 0.86 ;
      RECT 60.435 1.6 60.695 2.1 ;
      RECT 60.435 2.28 60.695 3.46 ;
      RECT 60.435 3.64 60.695 4.82 ;
      RECT 60.465 0.12 60.665 0.65 ;
      RECT 60.465 0.5 60.665 2.1 ;
      RECT 61.165 1.52 61.365 6.18 ;
      RECT 61.8 5.055 62.01 5.345 ;
      RECT 61.805 1.52 62.005 5.2 ;
      RECT 61.84 0.4 62.05 0.69 ;
      RECT 61.845 0.445 62.045 0.86 ;
      RECT 62.445 1.52 62.645 6.18 ;
      RECT 63.08 5.055 63.29 5.345 ;
      RECT 63.085 1.52 63.285 5.2 ;
      RECT 63.225 0.12 63.425 0.65 ;
      RECT 63.745 0 64.345 0.47 ;
      RECT 64.665 0.12 64.865 0.65 ;
      RECT 64.73 5.045 65.04 5.355 ;
      RECT 66.04 0.4 66.25 0.69 ;
      RECT 66.045 0.445 66.245 0.86 ;
      RECT 67.425 0.12 67.625 0.65 ;
      RECT 68.8 0.4 69.01 0.69 ;
      RECT 68.805 0.445 69.005 0.86 ;
      RECT 70.185 0.12 70.385 0.65 ;
      RECT 70.62 5.565 70.93 5.875 ;
      RECT 71.56 0.4 71.77 0.69 ;
      RECT 71.565 0.445 71.765 0.86 ;
      RECT 72.945 0.12 73.145 0.65 ;
      RECT 74.32 0.4 74.53 0.69 ;
      RECT 74.325 0.445 74.525 0.86 ;
      RECT 75.705 0.12 75.905 0.65 ;
      RECT 77.08 0.4 77.29 0.69 ;
      RECT 77.085 0.445 77.285 0.86 ;
      RECT 78.465 0.12 78.665 0.65 ;
      RECT 79.84 0.4 80.05 0.69 ;
      RECT 79.845 0.445 80.045 0.86 ;
      RECT 81.225 0.12 81.425 0.65 ;
      RECT 81.745 0 82.345 0.47 ;
      RECT 82.665 0.12 82.865 0.65 ;
      RECT 83.8 0.835 84.11 1.145 ;
      RECT 83.85 0.845 84.06 1.135 ;
      RECT 88.395 1.52 88.595 6.18 ;
      RECT 89.77 3.855 89.98 4.145 ;
      RECT 89.775 1.52 89.975 4 ;
      RECT 91.155 1.52 91.355 6.18 ;
      RECT 91.665 1.52 91.865 6.18 ;
      RECT 92.99 3.565 93.3 3.875 ;
      RECT 93.04 2.855 93.25 3.145 ;
      RECT 93.045 0.445 93.245 3.72 ;
      RECT 93.045 1.52 93.245 3.72 ;
      RECT 93.565 0 94.165 0.47 ;
      RECT 94.485 0.12 94.685 0.65 ;
      RECT 95.12 0.835 95.43 1.145 ;
      RECT 95.17 0.845 95.38 1.135 ;
      RECT 95.86 0.4 96.07 0.69 ;
      RECT 95.865 0.445 96.065 0.86 ;
      RECT 96.37 0.4 96.58 0.69 ;
      RECT 96.375 0.445 96.575 0.86 ;
      RECT 96.375 1.53 96.575 6.18 ;
      RECT 97.01 0.835 97.32 1.145 ;
      RECT 97.06 0.845 97.27 1.135 ;
      RECT 97.7 2.565 98.01 2.875 ;
      RECT 97.755 0.445 97.955 0.705 ;
      RECT 97.755 0.655 97.955 1.58 ;
      RECT 97.755 1.53 97.955 2.47 ;
      RECT 97.755 1.53 97.955 2.72 ;
      RECT 99.13 0.4 99.34 0.69 ;
      RECT 99.135 0.445 99.335 0.86 ;
      RECT 99.64 0.4 99.85 0.69 ;
      RECT 99.645 0.445 99.845 0.86 ;
      RECT 99.645 1.53 99.845 6.18 ;
      RECT 100.28 0.835 100.59 1.145 ;
      RECT 100.33 0.845 100.54 1.135 ;
      RECT 101.02 1.055 105.06 1.265 ;
      RECT 101.025 0.445 101.225 0.705 ;
      RECT 101.025 0.655 101.225 1.58 ;
      RECT 101.025 1.53 101.225 2.47 ;
      RECT 102.4 0.4 102.61 0.69 ;
      RECT 102.405 0.445 102.605 0.86 ;
      RECT 102.915 0.12 103.115 0.75 ;
      RECT 104.415 1.53 104.615 6.18 ;
      RECT 104.8 0.975 105.11 1.285 ;
      RECT 105.29 1.055 107.83 1.265 ;
      RECT 105.295 0.49 105.495 0.75 ;
      RECT 105.295 0.7 105.495 1.58 ;
      RECT 105.295 1.53 105.495 2.47 ;
      RECT 105.805 1.52 106.005 6.18 ;
      RECT 106.44 1.865 106.75 2.175 ;
      RECT 106.49 1.915 106.7 3.105 ;
      RECT 106.49 2.855 106.7 3.145 ;
      RECT 107.185 0.12 107.385 0.65 ;
      RECT 107.57 0.975 107.88 1.285 ;
      RECT 108.06 4.575 108.27 4.865 ;
      RECT 108.065 0.445 108.265 0.705 ;
      RECT 108.065 0.655 108.265 1.57 ;
      RECT 108.065 1.52 108.265 4.72 ;
      RECT 108.575 1.68 108.775 6.18 ;
      RECT 108.945 0.12 109.145 0.65 ;
      RECT 109.82 0.4 110.03 0.69 ;
      RECT 109.825 0.445 110.025 0.86 ;
      RECT 110.21 0.835 110.52 1.145 ;
      RECT 110.21 4.565 110.52 4.875 ;
      RECT 110.26 0.885 110.47 4.825 ;
      RECT 110.26 4.575 110.47 4.865 ;
      RECT 110.705 0.12 110.905 0.65 ;
      RECT 111.58 0.4 111.79 0.69 ;
      RECT 111.585 0.445 111.785 0.86 ;
      RECT 111.955 1.68 112.155 6.18 ;
      RECT 112.605 0 113.205 0.47 ;
      RECT 113.525 0.12 113.725 0.65 ;
      RECT 114.16 0.835 114.47 1.145 ;
      RECT 114.21 0.845 114.42 1.135 ;
      RECT 114.9 0.4 115.11 0.69 ;
      RECT 114.905 0.445 115.105 0.86 ;
      RECT 115.41 0.4 115.62 0.69 ;
      RECT 115.415 0.445 115.615 0.86 ;
      RECT 115.415 1.53 115.615 6.18 ;
      RECT 116.05 0.835 116.36 1.145 ;
      RECT 116.1 0.845 116.31 1.135 ;
      RECT 116.74 2.565 117.05 2.875 ;
      RECT 116.795 0.445 116.995 0.705 ;
      RECT 116.795 0.655 116.995 1.58 ;
      RECT 116.795 1.53 116.995 2.47 ;
      RECT 116.795 1.53 116.995 2.72 ;
      RECT 118.17 0.4 118.38 0.69 ;
      RECT 118.175 0.445 118.375 0.86 ;
      RECT 118.68 0.4 118.89 0.69 ;
      RECT 118.685 0.445 118.885 0.86 ;
      RECT 118.685 1.53 118.885 6.18 ;
      RECT 119.32 0.835 119.63 1.145 ;
      RECT 119.37 0.845 119.58 1.135 ;
      RECT 120.06 1.055 122.6 1.265 ;
      RECT 120.065 0.445 120.265 0.705 ;
      RECT 120.065 0.655 120.265 1.58 ;
      RECT 120.065 1.53 120.265 2.47 ;
      RECT 121.44 0.4 121.65 0.69 ;
      RECT 121.445 0.445 121.645 0.86 ;
      RECT 121.95 0.4 122.16 0.69 ;
      RECT 121.955 0.445 122.155 0.86 ;
      RECT 121.955 1.53 122.155 6.18 ;
      RECT 122.34 0.975 122.65 1.285 ;
      RECT 122.83 0.845 123.04 1.135 ;
      RECT 122.835 0.445 123.035 0.99 ;
      RECT 123.22 0.975 123.53 1.285 ;
      RECT 123.27 1.055 125.81 1.265 ;
      RECT 123.71 0.4 123.92 0.69 ;
      RECT 123.71 4.455 123.92 4.745 ;
      RECT 123.715 0.445 123.915 0.86 ;
      RECT 123.715 1.53 123.915 4.6 ;
      RECT 124.225 1.53 124.425 6.18 ;
      RECT 124.385 0.12 124.585 0.65 ;
      RECT 124.86 5.565 125.17 5.875 ;
      RECT 125.605 0.445 125.805 0.705 ;
      RECT 125.605 0.655 125.805 1.58 ;
      RECT 125.605 1.53 125.805 2.47 ;
      RECT 126.825 0.12 127.025 0.65 ;
      RECT 127.33 0.845 127.54 1.135 ;
      RECT 127.335 0.445 127.535 0.99 ;
      RECT 129.47 0.835 129.78 1.145 ;
      RECT 129.52 0.845 129.73 1.135 ;
      RECT 131.715 0.12 131.915 0.65 ;
      RECT 132.225 0.12 132.425 0.65 ;
      RECT 132.225 1.6 132.425 6.18 ;
      RECT 132.61 0.835 132.92 1.145 ;
      RECT 132.61 4.065 132.92 4.375 ;
      RECT 132.66 0.885 132.87 4.325 ;
      RECT 132.66 4.115 132.87 4.705 ;
      RECT 132.66 4.455 132.87 4.745 ;
      RECT 133.1 5.575 133.31 5.865 ;
      RECT 133.105 1.6 133.305 5.72 ;
      RECT 136.605 0.12 136.805 0.65 ;
      RECT 140.985 0.12 141.185 0.65 ;
      RECT 145.365 0.12 145.565 0.65 ;
      RECT 149.745 0.12 149.945 0.65 ;
      RECT 150.265 0 150.865 0.47 ;
      RECT 151.185 0.12 151.385 0.65 ;
      RECT 151.82 0.835 152.13 1.145 ;
      RECT 151.87 0.845 152.08 1.135 ;
      RECT 152.165 1.52 152.365 6.18 ;
      RECT 152.56 5.045 152.87 5.355 ;
      RECT 153.06 1.025 155.72 1.235 ;
      RECT 153.065 0.445 153.265 0.705 ;
      RECT 153.065 0.655 153.265 1.57 ;
      RECT 153.065 1.52 153.265 1.78 ;
      RECT 153.575 0.12 153.775 0.75 ;
      RECT 155.075 1.62 155.275 6.18 ;
      RECT 155.46 0.975 155.77 1.285 ;
      RECT 155.95 1.025 157.11 1.235 ;
      RECT 155.955 0.49 156.155 0.75 ;
      RECT 155.955 0.7 156.155 1.67 ;
      RECT 155.955 1.62 156.155 1.88 ;
      RECT 156.465 0.12 156.665 0.65 ;
      RECT 156.85 0.975 157.16 1.285 ;
      RECT 157.34 5.055 157.55 5.345 ;
      RECT 157.345 0.445 157.545 5.2 ;
      RECT 157.865 0 158.465 0.47 ;
    LAYER Via1 ;
      RECT 1.54 5.625 1.73 5.815 ;
      RECT 3.94 0.895 4.13 1.085 ;
      RECT 3.94 1.455 4.13 1.645 ;
      RECT 3.94 5.105 4.13 5.295 ;
      RECT 5.57 0.45 5.76 0.64 ;
      RECT 6.26 0.895 6.45 1.085 ;
      RECT 6.95 0.895 7.14 1.085 ;
      RECT 8.33 0.45 8.52 0.64 ;
      RECT 9.15 5.625 9.34 5.815 ;
      RECT 9.71 0.895 9.9 1.085 ;
      RECT 11.09 0.45 11.28 0.64 ;
      RECT 12.47 0.895 12.66 1.085 ;
      RECT 13.85 0.45 14.04 0.64 ;
      RECT 15.23 0.895 15.42 1.085 ;
      RECT 16.61 0.45 16.8 0.64 ;
      RECT 17.12 0.45 17.31 0.64 ;
      RECT 18.5 0.895 18.69 1.085 ;
      RECT 18.5 5.625 18.69 5.815 ;
      RECT 19.88 0.45 20.07 0.64 ;
      RECT 21.26 0.895 21.45 1.085 ;
      RECT 22.64 0.45 22.83 0.64 ;
      RECT 24.02 0.895 24.21 1.085 ;
      RECT 24.58 5.625 24.77 5.815 ;
      RECT 25.4 0.45 25.59 0.64 ;
      RECT 26.78 0.895 26.97 1.085 ;
      RECT 27.47 0.895 27.66 1.085 ;
      RECT 28.16 0.45 28.35 0.64 ;
      RECT 30.98 0.45 31.17 0.64 ;
      RECT 33.74 0.45 33.93 0.64 ;
      RECT 36.13 2.405 36.32 2.595 ;
      RECT 36.5 0.45 36.69 0.64 ;
      RECT 39.26 0.45 39.45 0.64 ;
      RECT 41.69 1.905 41.88 2.095 ;
      RECT 41.69 3.405 41.88 3.595 ;
      RECT 44.6 0.895 44.79 1.085 ;
      RECT 48.05 0.45 48.24 0.64 ;
      RECT 50.81 0.45 51 0.64 ;
      RECT 53.57 0.45 53.76 0.64 ;
      RECT 56.33 0.45 56.52 0.64 ;
      RECT 59.09 0.45 59.28 0.64 ;
      RECT 61.81 5.105 62 5.295 ;
      RECT 61.85 0.45 62.04 0.64 ;
      RECT 63.09 5.105 63.28 5.295 ;
      RECT 64.79 5.105 64.98 5.295 ;
      RECT 66.05 0.45 66.24 0.64 ;
      RECT 68.81 0.45 69 0.64 ;
      RECT 70.68 5.625 70.87 5.815 ;
      RECT 71.57 0.45 71.76 0.64 ;
      RECT 74.33 0.45 74.52 0.64 ;
      RECT 77.09 0.45 77.28 0.64 ;
      RECT 79.85 0.45 80.04 0.64 ;
      RECT 83.86 0.895 84.05 1.085 ;
      RECT 89.78 3.905 89.97 4.095 ;
      RECT 93.05 2.905 93.24 3.095 ;
      RECT 95.18 0.895 95.37 1.085 ;
      RECT 95.87 0.45 96.06 0.64 ;
      RECT 96.38 0.45 96.57 0.64 ;
      RECT 97.07 0.895 97.26 1.085 ;
      RECT 99.14 0.45 99.33 0.64 ;
      RECT 99.65 0.45 99.84 0.64 ;
      RECT 100.34 0.895 100.53 1.085 ;
      RECT 102.41 0.45 102.6 0.64 ;
      RECT 106.5 2.905 106.69 3.095 ;
      RECT 108.07 4.625 108.26 4.815 ;
      RECT 109.83 0.45 110.02 0.64 ;
      RECT 110.27 4.625 110.46 4.815 ;
      RECT 111.59 0.45 111.78 0.64 ;
      RECT 114.22 0.895 114.41 1.085 ;
      RECT 114.91 0.45 115.1 0.64 ;
      RECT 115.42 0.45 115.61 0.64 ;
      RECT 116.11 0.895 116.3 1.085 ;
      RECT 118.18 0.45 118.37 0.64 ;
      RECT 118.69 0.45 118.88 0.64 ;
      RECT 119.38 0.895 119.57 1.085 ;
      RECT 121.45 0.45 121.64 0.64 ;
      RECT 121.96 0.45 122.15 0.64 ;
      RECT 122.84 0.895 123.03 1.085 ;
      RECT 123.72 0.45 123.91 0.64 ;
      RECT 123.72 4.505 123.91 4.695 ;
      RECT 124.92 5.625 125.11 5.815 ;
      RECT 127.34 0.895 127.53 1.085 ;
      RECT 129.53 0.895 129.72 1.085 ;
      RECT 132.67 4.505 132.86 4.695 ;
      RECT 133.11 5.625 133.3 5.815 ;
      RECT 151.88 0.895 152.07 1.085 ;
      RECT 152.62 5.105 152.81 5.295 ;
      RECT 157.35 5.105 157.54 5.295 ;
    LAYER Metal2 ;
      RECT 3.89 0.89 4.18 1.09 ;
      RECT 3.89 0.89 6.5 1.09 ;
      RECT 3.89 1.45 4.18 1.65 ;
      RECT 3.89 1.45 116.9 1.65 ;
      RECT 5.52 0.445 5.81 0.645 ;
      RECT 5.52 0.445 39.5 0.645 ;
      RECT 6.21 0.89 6.5 1.09 ;
      RECT 6.9 0.89 7.19 1.09 ;
      RECT 6.9 0.89 15.47 1.09 ;
      RECT 8.28 0.445 8.57 0.645 ;
      RECT 9.66 0.89 9.95 1.09 ;
      RECT 11.04 0.445 11.33 0.645 ;
      RECT 12.42 0.89 12.71 1.09 ;
      RECT 13.8 0.445 14.09 0.645 ;
      RECT 15.18 0.89 15.47 1.09 ;
      RECT 16.56 0.445 16.85 0.645 ;
      RECT 17.07 0.445 17.36 0.645 ;
      RECT 18.45 0.89 18.74 1.09 ;
      RECT 18.45 0.89 27.02 1.09 ;
      RECT 19.83 0.445 20.12 0.645 ;
      RECT 21.21 0.89 21.5 1.09 ;
      RECT 22.59 0.445 22.88 0.645 ;
      RECT 23.97 0.89 24.26 1.09 ;
      RECT 25.35 0.445 25.64 0.645 ;
      RECT 26.73 0.89 27.02 1.09 ;
      RECT 27.42 0.89 27.71 1.09 ;
      RECT 27.42 0.89 28.26 1.09 ;
      RECT 27.97 0.89 28.26 1.09 ;
      RECT 27.97 2.4 28.26 2.6 ;
      RECT 27.97 2.4 84.65 2.6 ;
      RECT 28.11 0.445 28.4 0.645 ;
      RECT 30.93 0.445 31.22 0.645 ;
      RECT 33.69 0.445 33.98 0.645 ;
      RECT 36.08 2.4 36.37 2.6 ;
      RECT 36.45 0.445 36.74 0.645 ;
      RECT 39.21 0.445 39.5 0.645 ;
      RECT 41.64 1.9 41.93 2.1 ;
      RECT 41.64 1.9 120.17 2.1 ;
      RECT 41.64 3.4 41.93 3.6 ;
      RECT 41.64 3.4 97.86 3.6 ;
      RECT 44 0.89 44.29 1.09 ;
      RECT 44 0.89 44.84 1.09 ;
      RECT 44 3.9 44.29 4.1 ;
      RECT 44 3.9 152.67 4.1 ;
      RECT 44.55 0.89 44.84 1.09 ;
      RECT 48 0.445 48.29 0.645 ;
      RECT 48 0.445 80.09 0.645 ;
      RECT 49.38 0.445 49.67 0.645 ;
      RECT 49.38 5.1 49.67 5.3 ;
      RECT 50.76 0.445 51.05 0.645 ;
      RECT 53.52 0.445 53.81 0.645 ;
      RECT 56.28 0.445 56.57 0.645 ;
      RECT 59.04 0.445 59.33 0.645 ;
      RECT 61.8 0.445 62.09 0.645 ;
      RECT 66 0.445 66.29 0.645 ;
      RECT 68.76 0.445 69.05 0.645 ;
      RECT 71.52 0.445 71.81 0.645 ;
      RECT 74.28 0.445 74.57 0.645 ;
      RECT 77.04 0.445 77.33 0.645 ;
      RECT 79.8 0.445 80.09 0.645 ;
      RECT 83.81 0.89 84.1 1.09 ;
      RECT 83.81 0.89 84.65 1.09 ;
      RECT 84.36 0.89 84.65 1.09 ;
      RECT 84.36 2.4 84.65 2.6 ;
      RECT 89.73 3.9 90.02 4.1 ;
      RECT 93 2.9 93.29 3.1 ;
      RECT 93 2.9 106.74 3.1 ;
      RECT 95.13 0.89 95.42 1.09 ;
      RECT 95.13 0.89 95.97 1.09 ;
      RECT 95.68 0.89 95.97 1.09 ;
      RECT 95.68 3.9 95.97 4.1 ;
      RECT 95.82 0.445 96.11 0.645 ;
      RECT 95.82 0.445 102.65 0.645 ;
      RECT 96.33 0.445 96.62 0.645 ;
      RECT 97.02 0.89 97.31 1.09 ;
      RECT 97.02 0.89 97.86 1.09 ;
      RECT 97.57 0.89 97.86 1.09 ;
      RECT 97.57 3.4 97.86 3.6 ;
      RECT 99.09 0.445 99.38 0.645 ;
      RECT 99.6 0.445 99.89 0.645 ;
      RECT 100.29 0.89 100.58 1.09 ;
      RECT 100.29 0.89 101.13 1.09 ;
      RECT 100.84 0.89 101.13 1.09 ;
      RECT 100.84 1.45 101.13 1.65 ;
      RECT 102.36 0.445 102.65 0.645 ;
      RECT 106.45 2.9 106.74 3.1 ;
      RECT 108.02 4.62 108.31 4.82 ;
      RECT 108.02 4.62 110.51 4.82 ;
      RECT 109.78 0.445 110.07 0.645 ;
      RECT 109.78 0.445 112.38 0.645 ;
      RECT 110.22 4.62 110.51 4.82 ;
      RECT 111.54 0.445 111.83 0.645 ;
      RECT 112.09 0.445 112.38 0.645 ;
      RECT 112.09 5.62 112.38 5.82 ;
      RECT 114.17 0.89 114.46 1.09 ;
      RECT 114.17 0.89 115.01 1.09 ;
      RECT 114.72 0.89 115.01 1.09 ;
      RECT 114.72 3.9 115.01 4.1 ;
      RECT 114.86 0.445 115.15 0.645 ;
      RECT 114.86 0.445 121.69 0.645 ;
      RECT 115.37 0.445 115.66 0.645 ;
      RECT 116.06 0.89 116.35 1.09 ;
      RECT 116.06 0.89 116.9 1.09 ;
      RECT 116.61 0.89 116.9 1.09 ;
      RECT 116.61 1.45 116.9 1.65 ;
      RECT 118.13 0.445 118.42 0.645 ;
      RECT 118.64 0.445 118.93 0.645 ;
      RECT 119.33 0.89 119.62 1.09 ;
      RECT 119.33 0.89 120.17 1.09 ;
      RECT 119.88 0.89 120.17 1.09 ;
      RECT 119.88 1.9 120.17 2.1 ;
      RECT 121.4 0.445 121.69 0.645 ;
      RECT 121.91 0.445 122.2 0.645 ;
      RECT 121.91 0.445 124.51 0.645 ;
      RECT 122.79 0.89 123.08 1.09 ;
      RECT 122.79 0.89 127.58 1.09 ;
      RECT 123.67 0.445 123.96 0.645 ;
      RECT 123.67 4.5 123.96 4.7 ;
      RECT 123.67 4.5 132.91 4.7 ;
      RECT 124.22 0.445 124.51 0.645 ;
      RECT 124.22 4.5 124.51 4.7 ;
      RECT 127.29 0.89 127.58 1.09 ;
      RECT 129.48 0.89 129.77 1.09 ;
      RECT 129.48 0.89 130.32 1.09 ;
      RECT 130.03 0.89 130.32 1.09 ;
      RECT 130.03 3.9 130.32 4.1 ;
      RECT 132.62 4.5 132.91 4.7 ;
      RECT 151.83 0.89 152.12 1.09 ;
      RECT 151.83 0.89 152.67 1.09 ;
      RECT 152.38 0.89 152.67 1.09 ;
      RECT 152.38 3.9 152.67 4.1 ;
    LAYER Via2 ;
      RECT 28.02 0.895 28.21 1.085 ;
      RECT 28.02 2.405 28.21 2.595 ;
      RECT 44.05 0.895 44.24 1.085 ;
      RECT 44.05 3.905 44.24 4.095 ;
      RECT 49.43 0.45 49.62 0.64 ;
      RECT 49.43 5.105 49.62 5.295 ;
      RECT 84.41 0.895 84.6 1.085 ;
      RECT 84.41 2.405 84.6 2.595 ;
      RECT 95.73 0.895 95.92 1.085 ;
      RECT 95.73 3.905 95.92 4.095 ;
      RECT 97.62 0.895 97.81 1.085 ;
      RECT 97.62 3.405 97.81 3.595 ;
      RECT 100.89 0.895 101.08 1.085 ;
      RECT 100.89 1.455 101.08 1.645 ;
      RECT 112.14 0.45 112.33 0.64 ;
      RECT 112.14 5.625 112.33 5.815 ;
      RECT 114.77 0.895 114.96 1.085 ;
      RECT 114.77 3.905 114.96 4.095 ;
      RECT 116.66 0.895 116.85 1.085 ;
      RECT 116.66 1.455 116.85 1.645 ;
      RECT 119.93 0.895 120.12 1.085 ;
      RECT 119.93 1.905 120.12 2.095 ;
      RECT 124.27 0.45 124.46 0.64 ;
      RECT 124.27 4.505 124.46 4.695 ;
      RECT 130.08 0.895 130.27 1.085 ;
      RECT 130.08 3.905 130.27 4.095 ;
      RECT 152.43 0.895 152.62 1.085 ;
      RECT 152.43 3.905 152.62 4.095 ;
    LAYER Metal3 ;
      RECT 28.015 0.845 28.215 1.135 ;
      RECT 28.015 0.845 28.215 2.645 ;
      RECT 28.015 2.355 28.215 2.645 ;
      RECT 44.045 0.845 44.245 1.135 ;
      RECT 44.045 0.845 44.245 4.145 ;
      RECT 44.045 3.855 44.245 4.145 ;
      RECT 49.425 0.4 49.625 0.69 ;
      RECT 49.425 0.4 49.625 5.345 ;
      RECT 49.425 5.055 49.625 5.345 ;
      RECT 84.405 0.845 84.605 1.135 ;
      RECT 84.405 0.845 84.605 2.645 ;
      RECT 84.405 2.355 84.605 2.645 ;
      RECT 95.725 0.845 95.925 1.135 ;
      RECT 95.725 0.845 95.925 4.145 ;
      RECT 95.725 3.855 95.925 4.145 ;
      RECT 97.615 0.845 97.815 1.135 ;
      RECT 97.615 0.845 97.815 3.645 ;
      RECT 97.615 3.355 97.815 3.645 ;
      RECT 100.885 0.845 101.085 1.135 ;
      RECT 100.885 0.845 101.085 1.695 ;
      RECT 100.885 1.405 101.085 1.695 ;
      RECT 112.135 0.4 112.335 0.69 ;
      RECT 112.135 0.4 112.335 5.865 ;
      RECT 112.135 5.575 112.335 5.865 ;
      RECT 114.765 0.845 114.965 1.135 ;
      RECT 114.765 0.845 114.965 4.145 ;
      RECT 114.765 3.855 114.965 4.145 ;
      RECT 116.655 0.845 116.855 1.135 ;
      RECT 116.655 0.845 116.855 1.695 ;
      RECT 116.655 1.405 116.855 1.695 ;
      RECT 119.925 0.845 120.125 1.135 ;
      RECT 119.925 0.845 120.125 2.145 ;
      RECT 119.925 1.855 120.125 2.145 ;
      RECT 124.265 0.4 124.465 0.69 ;
      RECT 124.265 0.4 124.465 4.745 ;
      RECT 124.265 4.455 124.465 4.745 ;
      RECT 130.075 0.845 130.275 1.135 ;
      RECT 130.075 0.845 130.275 4.145 ;
      RECT 130.075 3.855 130.275 4.145 ;
      RECT 152.425 0.845 152.625 1.135 ;
      RECT 152.425 0.845 152.625 4.145 ;
      RECT 152.425 3.855 152.625 4.145 ;
  END
END csl_bias_ref

END LIBRARY
