# csl_bias_ref.lef    written by zolin.lef from the generated layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO csl_bias_ref
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN csl_bias_ref 0 0 ;
  SIZE 160.8 BY 6.3 ;
  SYMMETRY X Y ;
  SITE zolin_site ;
  PIN VBC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 5.05 160.8 5.35 ;
    END
  END VBC
  PIN VBP
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 5.57 160.8 5.87 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.08 160.8 6.52 ;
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
        RECT 0 -0.22 160.8 0.22 ;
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
      RECT 96.875 1.53 97.075 6.18 ;
      RECT 97.26 0.835 97.57 1.145 ;
      RECT 97.31 0.845 97.52 1.135 ;
      RECT 98.2 2.565 98.51 2.875 ;
      RECT 98.255 0.445 98.455 0.705 ;
      RECT 98.255 0.655 98.455 1.58 ;
      RECT 98.255 1.53 98.455 2.47 ;
      RECT 98.255 1.53 98.455 2.72 ;
      RECT 100.13 0.4 100.34 0.69 ;
      RECT 100.135 0.445 100.335 0.86 ;
      RECT 100.64 0.4 100.85 0.69 ;
      RECT 100.645 0.445 100.845 0.86 ;
      RECT 100.645 1.53 100.845 6.18 ;
      RECT 101.28 0.835 101.59 1.145 ;
      RECT 101.33 0.845 101.54 1.135 ;
      RECT 102.02 1.055 106.06 1.265 ;
      RECT 102.025 0.445 102.225 0.705 ;
      RECT 102.025 0.655 102.225 1.58 ;
      RECT 102.025 1.53 102.225 2.47 ;
      RECT 103.4 0.4 103.61 0.69 ;
      RECT 103.405 0.445 103.605 0.86 ;
      RECT 103.915 0.12 104.115 0.75 ;
      RECT 105.415 1.53 105.615 6.18 ;
      RECT 105.8 0.975 106.11 1.285 ;
      RECT 106.29 1.055 108.83 1.265 ;
      RECT 106.295 0.49 106.495 0.75 ;
      RECT 106.295 0.7 106.495 1.58 ;
      RECT 106.295 1.53 106.495 2.47 ;
      RECT 106.805 1.52 107.005 6.18 ;
      RECT 107.44 1.865 107.75 2.175 ;
      RECT 107.49 1.915 107.7 3.105 ;
      RECT 107.49 2.855 107.7 3.145 ;
      RECT 108.185 0.12 108.385 0.65 ;
      RECT 108.57 0.975 108.88 1.285 ;
      RECT 109.06 4.575 109.27 4.865 ;
      RECT 109.065 0.445 109.265 0.705 ;
      RECT 109.065 0.655 109.265 1.57 ;
      RECT 109.065 1.52 109.265 4.72 ;
      RECT 109.575 1.68 109.775 6.18 ;
      RECT 109.945 0.12 110.145 0.65 ;
      RECT 110.82 0.4 111.03 0.69 ;
      RECT 110.825 0.445 111.025 0.86 ;
      RECT 111.21 0.835 111.52 1.145 ;
      RECT 111.21 4.565 111.52 4.875 ;
      RECT 111.26 0.885 111.47 4.825 ;
      RECT 111.26 4.575 111.47 4.865 ;
      RECT 111.705 0.12 111.905 0.65 ;
      RECT 112.58 0.4 112.79 0.69 ;
      RECT 112.585 0.445 112.785 0.86 ;
      RECT 112.955 1.68 113.155 6.18 ;
      RECT 113.605 0 114.205 0.47 ;
      RECT 114.525 0.12 114.725 0.65 ;
      RECT 115.16 0.835 115.47 1.145 ;
      RECT 115.21 0.845 115.42 1.135 ;
      RECT 115.9 0.4 116.11 0.69 ;
      RECT 115.905 0.445 116.105 0.86 ;
      RECT 116.41 0.4 116.62 0.69 ;
      RECT 116.415 0.445 116.615 0.86 ;
      RECT 116.915 1.53 117.115 6.18 ;
      RECT 117.3 0.835 117.61 1.145 ;
      RECT 117.35 0.845 117.56 1.135 ;
      RECT 118.24 2.565 118.55 2.875 ;
      RECT 118.295 0.445 118.495 0.705 ;
      RECT 118.295 0.655 118.495 1.58 ;
      RECT 118.295 1.53 118.495 2.47 ;
      RECT 118.295 1.53 118.495 2.72 ;
      RECT 120.17 0.4 120.38 0.69 ;
      RECT 120.175 0.445 120.375 0.86 ;
      RECT 120.68 0.4 120.89 0.69 ;
      RECT 120.685 0.445 120.885 0.86 ;
      RECT 120.685 1.53 120.885 6.18 ;
      RECT 121.32 0.835 121.63 1.145 ;
      RECT 121.37 0.845 121.58 1.135 ;
      RECT 122.06 1.055 124.6 1.265 ;
      RECT 122.065 0.445 122.265 0.705 ;
      RECT 122.065 0.655 122.265 1.58 ;
      RECT 122.065 1.53 122.265 2.47 ;
      RECT 123.44 0.4 123.65 0.69 ;
      RECT 123.445 0.445 123.645 0.86 ;
      RECT 123.95 0.4 124.16 0.69 ;
      RECT 123.955 0.445 124.155 0.86 ;
      RECT 123.955 1.53 124.155 6.18 ;
      RECT 124.34 0.975 124.65 1.285 ;
      RECT 124.83 0.845 125.04 1.135 ;
      RECT 124.835 0.445 125.035 0.99 ;
      RECT 125.22 0.975 125.53 1.285 ;
      RECT 125.27 1.055 127.81 1.265 ;
      RECT 125.71 0.4 125.92 0.69 ;
      RECT 125.71 4.455 125.92 4.745 ;
      RECT 125.715 0.445 125.915 0.86 ;
      RECT 125.715 1.53 125.915 4.6 ;
      RECT 126.225 1.53 126.425 6.18 ;
      RECT 126.385 0.12 126.585 0.65 ;
      RECT 126.86 5.565 127.17 5.875 ;
      RECT 127.605 0.445 127.805 0.705 ;
      RECT 127.605 0.655 127.805 1.58 ;
      RECT 127.605 1.53 127.805 2.47 ;
      RECT 128.825 0.12 129.025 0.65 ;
      RECT 129.33 0.845 129.54 1.135 ;
      RECT 129.335 0.445 129.535 0.99 ;
      RECT 131.47 0.835 131.78 1.145 ;
      RECT 131.52 0.845 131.73 1.135 ;
      RECT 133.715 0.12 133.915 0.65 ;
      RECT 134.225 0.12 134.425 0.65 ;
      RECT 134.225 1.6 134.425 6.18 ;
      RECT 134.61 0.835 134.92 1.145 ;
      RECT 134.61 4.065 134.92 4.375 ;
      RECT 134.66 0.885 134.87 4.325 ;
      RECT 134.66 4.115 134.87 4.705 ;
      RECT 134.66 4.455 134.87 4.745 ;
      RECT 135.1 5.575 135.31 5.865 ;
      RECT 135.105 1.6 135.305 5.72 ;
      RECT 138.605 0.12 138.805 0.65 ;
      RECT 142.985 0.12 143.185 0.65 ;
      RECT 147.365 0.12 147.565 0.65 ;
      RECT 151.745 0.12 151.945 0.65 ;
      RECT 152.265 0 152.865 0.47 ;
      RECT 153.185 0.12 153.385 0.65 ;
      RECT 153.82 0.835 154.13 1.145 ;
      RECT 153.87 0.845 154.08 1.135 ;
      RECT 154.165 1.52 154.365 6.18 ;
      RECT 154.56 5.045 154.87 5.355 ;
      RECT 155.06 1.025 157.72 1.235 ;
      RECT 155.065 0.445 155.265 0.705 ;
      RECT 155.065 0.655 155.265 1.57 ;
      RECT 155.065 1.52 155.265 1.78 ;
      RECT 155.575 0.12 155.775 0.75 ;
      RECT 157.075 1.62 157.275 6.18 ;
      RECT 157.46 0.975 157.77 1.285 ;
      RECT 157.95 1.025 159.11 1.235 ;
      RECT 157.955 0.49 158.155 0.75 ;
      RECT 157.955 0.7 158.155 1.67 ;
      RECT 157.955 1.62 158.155 1.88 ;
      RECT 158.465 0.12 158.665 0.65 ;
      RECT 158.85 0.975 159.16 1.285 ;
      RECT 159.34 5.055 159.55 5.345 ;
      RECT 159.345 0.445 159.545 5.2 ;
      RECT 159.865 0 160.465 0.47 ;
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
      RECT 97.32 0.895 97.51 1.085 ;
      RECT 100.14 0.45 100.33 0.64 ;
      RECT 100.65 0.45 100.84 0.64 ;
      RECT 101.34 0.895 101.53 1.085 ;
      RECT 103.41 0.45 103.6 0.64 ;
      RECT 107.5 2.905 107.69 3.095 ;
      RECT 109.07 4.625 109.26 4.815 ;
      RECT 110.83 0.45 111.02 0.64 ;
      RECT 111.27 4.625 111.46 4.815 ;
      RECT 112.59 0.45 112.78 0.64 ;
      RECT 115.22 0.895 115.41 1.085 ;
      RECT 115.91 0.45 116.1 0.64 ;
      RECT 116.42 0.45 116.61 0.64 ;
      RECT 117.36 0.895 117.55 1.085 ;
      RECT 120.18 0.45 120.37 0.64 ;
      RECT 120.69 0.45 120.88 0.64 ;
      RECT 121.38 0.895 121.57 1.085 ;
      RECT 123.45 0.45 123.64 0.64 ;
      RECT 123.96 0.45 124.15 0.64 ;
      RECT 124.84 0.895 125.03 1.085 ;
      RECT 125.72 0.45 125.91 0.64 ;
      RECT 125.72 4.505 125.91 4.695 ;
      RECT 126.92 5.625 127.11 5.815 ;
      RECT 129.34 0.895 129.53 1.085 ;
      RECT 131.53 0.895 131.72 1.085 ;
      RECT 134.67 4.505 134.86 4.695 ;
      RECT 135.11 5.625 135.3 5.815 ;
      RECT 153.88 0.895 154.07 1.085 ;
      RECT 154.62 5.105 154.81 5.295 ;
      RECT 159.35 5.105 159.54 5.295 ;
    LAYER Metal2 ;
      RECT 3.89 0.89 4.18 1.09 ;
      RECT 3.89 0.89 6.5 1.09 ;
      RECT 3.89 1.45 4.18 1.65 ;
      RECT 3.89 1.45 118.15 1.65 ;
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
      RECT 41.64 1.9 122.17 2.1 ;
      RECT 41.64 3.4 41.93 3.6 ;
      RECT 41.64 3.4 98.11 3.6 ;
      RECT 44 0.89 44.29 1.09 ;
      RECT 44 0.89 44.84 1.09 ;
      RECT 44 3.9 44.29 4.1 ;
      RECT 44 3.9 154.67 4.1 ;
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
      RECT 93 2.9 107.74 3.1 ;
      RECT 95.13 0.89 95.42 1.09 ;
      RECT 95.13 0.89 95.97 1.09 ;
      RECT 95.68 0.89 95.97 1.09 ;
      RECT 95.68 3.9 95.97 4.1 ;
      RECT 95.82 0.445 96.11 0.645 ;
      RECT 95.82 0.445 103.65 0.645 ;
      RECT 96.33 0.445 96.62 0.645 ;
      RECT 97.27 0.89 97.56 1.09 ;
      RECT 97.27 0.89 98.11 1.09 ;
      RECT 97.82 0.89 98.11 1.09 ;
      RECT 97.82 3.4 98.11 3.6 ;
      RECT 100.09 0.445 100.38 0.645 ;
      RECT 100.6 0.445 100.89 0.645 ;
      RECT 101.29 0.89 101.58 1.09 ;
      RECT 101.29 0.89 102.13 1.09 ;
      RECT 101.84 0.89 102.13 1.09 ;
      RECT 101.84 1.45 102.13 1.65 ;
      RECT 103.36 0.445 103.65 0.645 ;
      RECT 107.45 2.9 107.74 3.1 ;
      RECT 109.02 4.62 109.31 4.82 ;
      RECT 109.02 4.62 111.51 4.82 ;
      RECT 110.78 0.445 111.07 0.645 ;
      RECT 110.78 0.445 113.38 0.645 ;
      RECT 111.22 4.62 111.51 4.82 ;
      RECT 112.54 0.445 112.83 0.645 ;
      RECT 113.09 0.445 113.38 0.645 ;
      RECT 113.09 5.62 113.38 5.82 ;
      RECT 115.17 0.89 115.46 1.09 ;
      RECT 115.17 0.89 116.01 1.09 ;
      RECT 115.72 0.89 116.01 1.09 ;
      RECT 115.72 3.9 116.01 4.1 ;
      RECT 115.86 0.445 116.15 0.645 ;
      RECT 115.86 0.445 123.69 0.645 ;
      RECT 116.37 0.445 116.66 0.645 ;
      RECT 117.31 0.89 117.6 1.09 ;
      RECT 117.31 0.89 118.15 1.09 ;
      RECT 117.86 0.89 118.15 1.09 ;
      RECT 117.86 1.45 118.15 1.65 ;
      RECT 120.13 0.445 120.42 0.645 ;
      RECT 120.64 0.445 120.93 0.645 ;
      RECT 121.33 0.89 121.62 1.09 ;
      RECT 121.33 0.89 122.17 1.09 ;
      RECT 121.88 0.89 122.17 1.09 ;
      RECT 121.88 1.9 122.17 2.1 ;
      RECT 123.4 0.445 123.69 0.645 ;
      RECT 123.91 0.445 124.2 0.645 ;
      RECT 123.91 0.445 126.51 0.645 ;
      RECT 124.79 0.89 125.08 1.09 ;
      RECT 124.79 0.89 129.58 1.09 ;
      RECT 125.67 0.445 125.96 0.645 ;
      RECT 125.67 4.5 125.96 4.7 ;
      RECT 125.67 4.5 134.91 4.7 ;
      RECT 126.22 0.445 126.51 0.645 ;
      RECT 126.22 4.5 126.51 4.7 ;
      RECT 129.29 0.89 129.58 1.09 ;
      RECT 131.48 0.89 131.77 1.09 ;
      RECT 131.48 0.89 132.32 1.09 ;
      RECT 132.03 0.89 132.32 1.09 ;
      RECT 132.03 3.9 132.32 4.1 ;
      RECT 134.62 4.5 134.91 4.7 ;
      RECT 153.83 0.89 154.12 1.09 ;
      RECT 153.83 0.89 154.67 1.09 ;
      RECT 154.38 0.89 154.67 1.09 ;
      RECT 154.38 3.9 154.67 4.1 ;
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
      RECT 97.87 0.895 98.06 1.085 ;
      RECT 97.87 3.405 98.06 3.595 ;
      RECT 101.89 0.895 102.08 1.085 ;
      RECT 101.89 1.455 102.08 1.645 ;
      RECT 113.14 0.45 113.33 0.64 ;
      RECT 113.14 5.625 113.33 5.815 ;
      RECT 115.77 0.895 115.96 1.085 ;
      RECT 115.77 3.905 115.96 4.095 ;
      RECT 117.91 0.895 118.1 1.085 ;
      RECT 117.91 1.455 118.1 1.645 ;
      RECT 121.93 0.895 122.12 1.085 ;
      RECT 121.93 1.905 122.12 2.095 ;
      RECT 126.27 0.45 126.46 0.64 ;
      RECT 126.27 4.505 126.46 4.695 ;
      RECT 132.08 0.895 132.27 1.085 ;
      RECT 132.08 3.905 132.27 4.095 ;
      RECT 154.43 0.895 154.62 1.085 ;
      RECT 154.43 3.905 154.62 4.095 ;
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
      RECT 97.865 0.845 98.065 1.135 ;
      RECT 97.865 0.845 98.065 3.645 ;
      RECT 97.865 3.355 98.065 3.645 ;
      RECT 101.885 0.845 102.085 1.135 ;
      RECT 101.885 0.845 102.085 1.695 ;
      RECT 101.885 1.405 102.085 1.695 ;
      RECT 113.135 0.4 113.335 0.69 ;
      RECT 113.135 0.4 113.335 5.865 ;
      RECT 113.135 5.575 113.335 5.865 ;
      RECT 115.765 0.845 115.965 1.135 ;
      RECT 115.765 0.845 115.965 4.145 ;
      RECT 115.765 3.855 115.965 4.145 ;
      RECT 117.905 0.845 118.105 1.135 ;
      RECT 117.905 0.845 118.105 1.695 ;
      RECT 117.905 1.405 118.105 1.695 ;
      RECT 121.925 0.845 122.125 1.135 ;
      RECT 121.925 0.845 122.125 2.145 ;
      RECT 121.925 1.855 122.125 2.145 ;
      RECT 126.265 0.4 126.465 0.69 ;
      RECT 126.265 0.4 126.465 4.745 ;
      RECT 126.265 4.455 126.465 4.745 ;
      RECT 132.075 0.845 132.275 1.135 ;
      RECT 132.075 0.845 132.275 4.145 ;
      RECT 132.075 3.855 132.275 4.145 ;
      RECT 154.425 0.845 154.625 1.135 ;
      RECT 154.425 0.845 154.625 4.145 ;
      RECT 154.425 3.855 154.625 4.145 ;
  END
END csl_bias_ref

END LIBRARY
