VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irb_cml_arb
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN irb_cml_arb 0 0 ;
  SIZE 64.8 BY 52.92 ;
  SYMMETRY X Y ;
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 34.94 31.105 35.14 ;
    END
  END A_N
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 34.46 18.145 34.66 ;
    END
  END A_P
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.255 6.14 64.8 6.34 ;
    END
  END B_N
  PIN B_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 6.14 8.545 6.34 ;
    END
  END B_P
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 43.1 41.665 43.3 ;
    END
  END Q_N
  PIN Q_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 29.375 43.58 64.8 43.78 ;
    END
  END Q_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.84 64.8 4.8 ;
    END
  END VBIAS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 48.96 64.8 49.92 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.44 64.8 2.4 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.68 10.935 2.2 11.535 ;
        RECT 1.055 11.535 1.345 11.985 ;
        RECT 3.6 10.255 4.56 10.555 ;
        RECT 3.6 11.915 4.56 12.215 ;
        RECT 3.6 11.915 4.705 12.215 ;
        RECT 3.935 9.805 4.225 10.255 ;
        RECT 4.415 12.215 4.705 12.665 ;
        RECT 8.145 9.75 10.095 9.99 ;
        RECT 8.195 12.02 10.045 12.26 ;
        RECT 8.255 9.3 8.545 9.75 ;
        RECT 8.735 12.26 9.025 12.71 ;
        RECT 8.77 10.225 9.47 11.78 ;
        RECT 14.6 38.775 16.12 39.375 ;
        RECT 14.975 39.375 15.265 39.825 ;
        RECT 15.825 9.75 17.775 9.99 ;
        RECT 15.875 12.02 17.725 12.26 ;
        RECT 16.45 10.225 17.15 11.78 ;
        RECT 16.895 12.26 17.185 12.71 ;
        RECT 17.375 9.3 17.665 9.75 ;
        RECT 17.855 37.14 18.145 37.59 ;
        RECT 17.855 37.59 21.615 37.83 ;
        RECT 19.295 39.86 21.565 40.1 ;
        RECT 19.295 40.1 19.585 40.55 ;
        RECT 19.665 37.59 21.615 37.83 ;
        RECT 19.715 39.86 21.565 40.1 ;
        RECT 20.29 38.065 20.99 39.62 ;
        RECT 20.36 25.48 21.88 26.08 ;
        RECT 21.215 26.08 21.505 26.53 ;
        RECT 21.32 10.935 22.84 11.535 ;
        RECT 22.175 11.535 22.465 11.985 ;
        RECT 23.135 18.74 23.425 19.19 ;
        RECT 23.135 19.19 23.75 19.49 ;
        RECT 23.29 19.19 23.75 19.49 ;
        RECT 23.29 32.075 23.75 32.375 ;
        RECT 23.29 32.075 23.905 32.375 ;
        RECT 23.615 32.375 23.905 32.825 ;
        RECT 25.055 9.3 25.345 9.75 ;
        RECT 25.055 9.75 28.335 9.99 ;
        RECT 26.385 9.75 28.335 9.99 ;
        RECT 26.435 12.02 28.285 12.26 ;
        RECT 26.495 12.26 26.785 12.71 ;
        RECT 26.975 23.845 27.265 24.295 ;
        RECT 26.975 24.295 29.295 24.535 ;
        RECT 27.01 10.225 27.71 11.78 ;
        RECT 27.12 44.855 28.08 45.155 ;
        RECT 27.12 46.515 28.08 46.815 ;
        RECT 27.12 46.515 28.225 46.815 ;
        RECT 27.345 24.295 29.295 24.535 ;
        RECT 27.345 37.59 29.295 37.83 ;
        RECT 27.345 37.59 31.105 37.83 ;
        RECT 27.395 26.565 29.245 26.805 ;
        RECT 27.395 39.86 29.245 40.1 ;
        RECT 27.395 39.86 29.665 40.1 ;
        RECT 27.455 44.405 27.745 44.855 ;
        RECT 27.935 46.815 28.225 47.265 ;
        RECT 27.97 24.77 28.67 26.325 ;
        RECT 27.97 38.065 28.67 39.62 ;
        RECT 28.415 26.805 28.705 27.255 ;
        RECT 29.375 40.1 29.665 40.55 ;
        RECT 29.5 44.63 31.46 44.93 ;
        RECT 29.5 46.74 31.46 47.04 ;
        RECT 29.855 47.04 30.145 47.49 ;
        RECT 30.335 44.18 30.625 44.63 ;
        RECT 30.815 37.14 31.105 37.59 ;
        RECT 31.775 13.175 32.88 13.475 ;
        RECT 31.775 13.475 32.065 13.925 ;
        RECT 31.92 8.995 32.88 9.295 ;
        RECT 31.92 13.175 32.88 13.475 ;
        RECT 32.255 8.545 32.545 8.995 ;
        RECT 32.86 44.63 34.82 44.93 ;
        RECT 32.86 46.74 34.82 47.04 ;
        RECT 33.695 44.18 33.985 44.63 ;
        RECT 34.175 47.04 34.465 47.49 ;
        RECT 34.655 39.86 36.925 40.1 ;
        RECT 34.655 40.1 34.945 40.55 ;
        RECT 35.025 24.295 36.975 24.535 ;
        RECT 35.025 24.295 37.345 24.535 ;
        RECT 35.025 37.59 36.975 37.83 ;
        RECT 35.025 37.59 38.305 37.83 ;
        RECT 35.075 26.565 36.925 26.805 ;
        RECT 35.075 39.86 36.925 40.1 ;
        RECT 35.615 26.805 35.905 27.255 ;
        RECT 35.65 24.77 36.35 26.325 ;
        RECT 35.65 38.065 36.35 39.62 ;
        RECT 36.095 46.515 37.2 46.815 ;
        RECT 36.095 46.815 36.385 47.265 ;
        RECT 36.24 44.855 37.2 45.155 ;
        RECT 36.24 46.515 37.2 46.815 ;
        RECT 36.465 9.75 38.415 9.99 ;
        RECT 36.465 9.75 39.745 9.99 ;
        RECT 36.515 12.02 38.365 12.26 ;
        RECT 36.515 12.02 38.785 12.26 ;
        RECT 36.575 44.405 36.865 44.855 ;
        RECT 37.055 23.845 37.345 24.295 ;
        RECT 37.09 10.225 37.79 11.78 ;
        RECT 38.015 37.14 38.305 37.59 ;
        RECT 38.495 12.26 38.785 12.71 ;
        RECT 39.455 9.3 39.745 9.75 ;
        RECT 40.415 32.075 41.03 32.375 ;
        RECT 40.415 32.375 40.705 32.825 ;
        RECT 40.57 19.19 41.03 19.49 ;
        RECT 40.57 19.19 41.185 19.49 ;
        RECT 40.57 32.075 41.03 32.375 ;
        RECT 40.895 18.74 41.185 19.19 ;
        RECT 41.375 37.14 41.665 37.59 ;
        RECT 41.375 37.59 44.655 37.83 ;
        RECT 41.96 10.935 43.48 11.535 ;
        RECT 42.335 11.535 42.625 11.985 ;
        RECT 42.44 25.48 43.96 26.08 ;
        RECT 42.705 37.59 44.655 37.83 ;
        RECT 42.755 39.86 44.605 40.1 ;
        RECT 42.755 39.86 45.025 40.1 ;
        RECT 42.815 26.08 43.105 26.53 ;
        RECT 43.33 38.065 44.03 39.62 ;
        RECT 44.735 40.1 45.025 40.55 ;
        RECT 47.025 9.75 48.975 9.99 ;
        RECT 47.075 12.02 48.925 12.26 ;
        RECT 47.135 9.3 47.425 9.75 ;
        RECT 47.615 12.26 47.905 12.71 ;
        RECT 47.65 10.225 48.35 11.78 ;
        RECT 48.2 38.775 49.72 39.375 ;
        RECT 48.575 39.375 48.865 39.825 ;
        RECT 54.705 9.75 56.655 9.99 ;
        RECT 54.755 12.02 56.605 12.26 ;
        RECT 55.33 10.225 56.03 11.78 ;
        RECT 55.775 12.26 56.065 12.71 ;
        RECT 56.255 9.3 56.545 9.75 ;
        RECT 60.095 11.915 61.2 12.215 ;
        RECT 60.095 12.215 60.385 12.665 ;
        RECT 60.24 10.255 61.2 10.555 ;
        RECT 60.24 11.915 61.2 12.215 ;
        RECT 60.575 9.805 60.865 10.255 ;
        RECT 62.6 10.935 64.12 11.535 ;
        RECT 62.975 11.535 63.265 11.985 ;
      LAYER Metal2 ;
        RECT 1.1 2.9 1.3 5.74 ;
        RECT 1.1 11.285 1.3 12.005 ;
        RECT 3.98 9.785 4.18 10.505 ;
        RECT 4.415 15.26 17.665 15.46 ;
        RECT 4.46 11.965 4.66 12.685 ;
        RECT 8.195 10.225 10.045 11.78 ;
        RECT 8.3 9.28 8.5 10 ;
        RECT 8.375 10.225 9.865 11.78 ;
        RECT 8.78 12.01 8.98 12.73 ;
        RECT 9.215 6.62 55.585 7.23 ;
        RECT 15.02 2.9 15.22 5.74 ;
        RECT 15.02 39.125 15.22 39.845 ;
        RECT 15.875 10.225 17.725 11.78 ;
        RECT 16.055 10.225 17.545 11.78 ;
        RECT 16.415 15.74 27.265 16.35 ;
        RECT 16.94 12.01 17.14 12.73 ;
        RECT 17.42 9.28 17.62 10 ;
        RECT 17.9 37.12 18.1 37.84 ;
        RECT 19.34 39.85 19.54 40.57 ;
        RECT 19.715 38.065 21.565 39.62 ;
        RECT 19.895 38.065 22.945 39.62 ;
        RECT 21.26 2.9 21.46 5.74 ;
        RECT 21.26 25.83 21.46 26.55 ;
        RECT 22.22 2.9 22.42 5.74 ;
        RECT 22.22 11.285 22.42 12.005 ;
        RECT 22.655 33.5 28.705 34.11 ;
        RECT 23.18 18.72 23.38 19.44 ;
        RECT 23.66 2.9 23.86 5.74 ;
        RECT 23.66 32.125 23.86 32.845 ;
        RECT 25.1 9.28 25.3 10 ;
        RECT 25.535 10.225 28.105 11.78 ;
        RECT 25.535 16.7 30.625 17.31 ;
        RECT 26.015 38.065 29.065 39.62 ;
        RECT 26.435 10.225 28.285 11.78 ;
        RECT 26.495 15.26 32.065 15.46 ;
        RECT 26.54 12.01 26.74 12.73 ;
        RECT 27.02 23.825 27.22 24.545 ;
        RECT 27.395 24.77 29.245 26.325 ;
        RECT 27.395 38.065 29.245 39.62 ;
        RECT 27.5 44.385 27.7 45.105 ;
        RECT 27.575 24.77 29.185 26.325 ;
        RECT 27.98 46.565 28.18 47.285 ;
        RECT 28.46 26.555 28.66 27.275 ;
        RECT 28.895 17.66 38.785 18.27 ;
        RECT 29.42 39.85 29.62 40.57 ;
        RECT 29.9 2.9 30.1 5.74 ;
        RECT 29.9 46.79 30.1 47.51 ;
        RECT 30.38 44.16 30.58 44.88 ;
        RECT 30.86 37.12 31.06 37.84 ;
        RECT 31.82 13.225 32.02 13.945 ;
        RECT 32.3 8.525 32.5 9.245 ;
        RECT 33.695 16.7 39.265 17.31 ;
        RECT 33.74 44.16 33.94 44.88 ;
        RECT 34.22 2.9 34.42 5.74 ;
        RECT 34.22 46.79 34.42 47.51 ;
        RECT 34.7 39.85 34.9 40.57 ;
        RECT 35.075 24.77 36.925 26.325 ;
        RECT 35.075 38.065 36.925 39.62 ;
        RECT 35.135 24.77 36.745 26.325 ;
        RECT 35.255 38.065 37.825 39.62 ;
        RECT 35.615 33.5 42.145 34.11 ;
        RECT 35.66 26.555 35.86 27.275 ;
        RECT 36.14 46.565 36.34 47.285 ;
        RECT 36.515 10.225 38.365 11.78 ;
        RECT 36.62 44.385 36.82 45.105 ;
        RECT 36.695 10.225 39.265 11.78 ;
        RECT 37.055 15.74 48.385 16.35 ;
        RECT 37.1 23.825 37.3 24.545 ;
        RECT 38.06 37.12 38.26 37.84 ;
        RECT 38.54 12.01 38.74 12.73 ;
        RECT 39.5 9.28 39.7 10 ;
        RECT 40.46 2.9 40.66 5.74 ;
        RECT 40.46 32.125 40.66 32.845 ;
        RECT 40.94 18.72 41.14 19.44 ;
        RECT 41.42 37.12 41.62 37.84 ;
        RECT 41.855 38.065 44.425 39.62 ;
        RECT 42.38 2.9 42.58 5.74 ;
        RECT 42.38 11.285 42.58 12.005 ;
        RECT 42.755 38.065 44.605 39.62 ;
        RECT 42.86 2.9 43.06 5.74 ;
        RECT 42.86 25.83 43.06 26.55 ;
        RECT 44.78 39.85 44.98 40.57 ;
        RECT 47.075 10.225 48.925 11.78 ;
        RECT 47.135 15.26 60.385 15.46 ;
        RECT 47.18 9.28 47.38 10 ;
        RECT 47.255 10.225 48.745 11.78 ;
        RECT 47.66 12.01 47.86 12.73 ;
        RECT 48.62 2.9 48.82 5.74 ;
        RECT 48.62 39.125 48.82 39.845 ;
        RECT 54.755 10.225 56.605 11.78 ;
        RECT 54.935 10.225 56.425 11.78 ;
        RECT 55.82 12.01 56.02 12.73 ;
        RECT 56.3 9.28 56.5 10 ;
        RECT 60.14 11.965 60.34 12.685 ;
        RECT 60.62 9.785 60.82 10.505 ;
        RECT 63.02 2.9 63.22 5.74 ;
        RECT 63.02 11.285 63.22 12.005 ;
      LAYER Metal3 ;
        RECT 1.1 1.775 1.3 3.6 ;
        RECT 1.1 5.04 1.3 11.985 ;
        RECT 3.98 9.805 4.18 49.585 ;
        RECT 4.46 11.965 4.66 15.505 ;
        RECT 8.3 6.095 8.5 10 ;
        RECT 8.78 12.01 8.98 15.505 ;
        RECT 9.26 6.575 9.46 11.765 ;
        RECT 15.02 1.775 15.22 3.6 ;
        RECT 15.02 5.04 15.22 39.825 ;
        RECT 16.46 10.245 16.66 16.395 ;
        RECT 16.94 12.01 17.14 49.585 ;
        RECT 17.42 9.3 17.62 15.505 ;
        RECT 17.9 34.415 18.1 37.84 ;
        RECT 19.34 39.85 19.54 43.345 ;
        RECT 21.26 1.775 21.46 3.6 ;
        RECT 21.26 5.04 21.46 26.53 ;
        RECT 22.22 1.775 22.42 3.6 ;
        RECT 22.22 5.04 22.42 11.985 ;
        RECT 22.7 33.455 22.9 39.605 ;
        RECT 23.18 15.695 23.38 19.44 ;
        RECT 23.66 1.775 23.86 3.6 ;
        RECT 23.66 5.04 23.86 32.825 ;
        RECT 25.1 4.175 25.3 10 ;
        RECT 25.58 10.245 25.78 17.355 ;
        RECT 26.06 33.455 26.26 39.605 ;
        RECT 26.54 12.01 26.74 15.505 ;
        RECT 27.02 15.695 27.22 24.545 ;
        RECT 27.5 44.405 27.7 49.585 ;
        RECT 27.98 43.055 28.18 47.265 ;
        RECT 28.46 26.555 28.66 34.155 ;
        RECT 28.94 17.615 29.14 26.31 ;
        RECT 29.42 39.85 29.62 43.825 ;
        RECT 29.9 1.775 30.1 3.6 ;
        RECT 29.9 5.04 30.1 47.49 ;
        RECT 30.38 16.655 30.58 44.88 ;
        RECT 30.86 34.895 31.06 37.84 ;
        RECT 31.82 13.225 32.02 15.505 ;
        RECT 32.3 6.575 32.5 9.245 ;
        RECT 33.74 16.655 33.94 44.88 ;
        RECT 34.22 1.775 34.42 3.6 ;
        RECT 34.22 5.04 34.42 47.49 ;
        RECT 34.7 39.85 34.9 43.345 ;
        RECT 35.18 17.615 35.38 26.31 ;
        RECT 35.66 26.555 35.86 34.155 ;
        RECT 36.14 43.535 36.34 47.265 ;
        RECT 36.62 44.405 36.82 49.585 ;
        RECT 37.1 15.695 37.3 24.545 ;
        RECT 37.58 33.455 37.78 39.605 ;
        RECT 38.06 37.14 38.26 43.825 ;
        RECT 38.54 12.01 38.74 18.315 ;
        RECT 39.02 10.245 39.22 17.355 ;
        RECT 39.5 4.175 39.7 10 ;
        RECT 40.46 1.775 40.66 3.6 ;
        RECT 40.46 5.04 40.66 32.825 ;
        RECT 40.94 15.695 41.14 19.44 ;
        RECT 41.42 37.14 41.62 43.345 ;
        RECT 41.9 33.455 42.1 39.605 ;
        RECT 42.38 1.775 42.58 3.6 ;
        RECT 42.38 5.04 42.58 11.985 ;
        RECT 42.86 1.775 43.06 3.6 ;
        RECT 42.86 5.04 43.06 26.53 ;
        RECT 44.78 39.85 44.98 43.825 ;
        RECT 47.18 9.3 47.38 15.505 ;
        RECT 47.66 12.01 47.86 49.585 ;
        RECT 48.14 10.245 48.34 16.395 ;
        RECT 48.62 1.775 48.82 3.6 ;
        RECT 48.62 5.04 48.82 39.825 ;
        RECT 55.34 6.575 55.54 11.765 ;
        RECT 55.82 12.01 56.02 15.505 ;
        RECT 56.3 6.095 56.5 10 ;
        RECT 60.14 11.965 60.34 15.505 ;
        RECT 60.62 9.805 60.82 49.585 ;
        RECT 63.02 1.775 63.22 3.6 ;
        RECT 63.02 5.04 63.22 11.985 ;
  END
END irb_cml_arb

END LIBRARY
