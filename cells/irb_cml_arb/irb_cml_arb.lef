VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irb_cml_arb
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN irb_cml_arb 0 0 ;
  SIZE 71.52 BY 60.48 ;
  SYMMETRY X Y ;
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 42.14 29.665 42.34 ;
    END
  END A_N
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 41.66 26.305 41.86 ;
    END
  END A_P
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 62.975 6.14 71.415 6.34 ;
    END
  END B_N
  PIN B_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 6.14 8.545 6.34 ;
    END
  END B_P
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 50.3 45.505 50.5 ;
    END
  END Q_N
  PIN Q_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 31.775 50.78 71.415 50.98 ;
    END
  END Q_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.44 71.52 2.4 ;
    END
  END VBIAS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 56.16 71.52 57.12 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.84 71.52 4.8 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.68 18.215 2.2 18.815 ;
        RECT 1.055 18.815 1.345 19.265 ;
        RECT 3.6 17.535 4.56 17.835 ;
        RECT 3.6 19.195 4.56 19.495 ;
        RECT 3.6 19.195 4.705 19.495 ;
        RECT 3.935 17.085 4.225 17.535 ;
        RECT 4.415 19.495 4.705 19.945 ;
        RECT 8.145 17.03 10.095 17.27 ;
        RECT 8.195 19.3 10.045 19.54 ;
        RECT 8.255 16.58 8.545 17.03 ;
        RECT 8.735 19.54 9.025 19.99 ;
        RECT 8.77 17.505 9.47 19.06 ;
        RECT 15.825 17.03 17.775 17.27 ;
        RECT 15.875 19.3 17.725 19.54 ;
        RECT 16.45 17.505 17.15 19.06 ;
        RECT 16.895 19.54 17.185 19.99 ;
        RECT 17.375 16.58 17.665 17.03 ;
        RECT 17.96 45.975 19.48 46.575 ;
        RECT 18.815 46.575 19.105 47.025 ;
        RECT 21.32 18.215 22.84 18.815 ;
        RECT 22.175 18.815 22.465 19.265 ;
        RECT 23.025 44.79 24.975 45.03 ;
        RECT 23.025 44.79 26.305 45.03 ;
        RECT 23.075 47.06 24.925 47.3 ;
        RECT 23.615 47.3 23.905 47.75 ;
        RECT 23.65 45.265 24.35 46.82 ;
        RECT 23.72 32.68 25.24 33.28 ;
        RECT 24.575 33.28 24.865 33.73 ;
        RECT 26.015 44.34 26.305 44.79 ;
        RECT 26.385 17.03 28.335 17.27 ;
        RECT 26.385 17.03 28.705 17.27 ;
        RECT 26.435 19.3 28.285 19.54 ;
        RECT 26.495 25.94 26.785 26.39 ;
        RECT 26.495 26.39 27.11 26.69 ;
        RECT 26.65 26.39 27.11 26.69 ;
        RECT 26.65 39.275 27.11 39.575 ;
        RECT 26.65 39.275 27.265 39.575 ;
        RECT 26.975 39.575 27.265 40.025 ;
        RECT 27.01 17.505 27.71 19.06 ;
        RECT 27.455 19.54 27.745 19.99 ;
        RECT 28.415 16.58 28.705 17.03 ;
        RECT 29.375 44.34 29.665 44.79 ;
        RECT 29.375 44.79 32.655 45.03 ;
        RECT 30.335 31.045 30.625 31.495 ;
        RECT 30.335 31.495 32.655 31.735 ;
        RECT 30.705 31.495 32.655 31.735 ;
        RECT 30.705 44.79 32.655 45.03 ;
        RECT 30.755 33.765 32.605 34.005 ;
        RECT 30.755 47.06 32.605 47.3 ;
        RECT 31.295 34.005 31.585 34.455 ;
        RECT 31.33 31.97 32.03 33.525 ;
        RECT 31.33 45.265 32.03 46.82 ;
        RECT 31.775 47.3 32.065 47.75 ;
        RECT 31.9 17.31 33.86 17.61 ;
        RECT 31.9 19.42 33.86 19.72 ;
        RECT 32.255 19.72 32.545 22.63 ;
        RECT 32.735 14.4 33.025 17.31 ;
        RECT 33.695 53.49 34.8 53.79 ;
        RECT 33.695 53.79 33.985 54.24 ;
        RECT 33.84 51.83 34.8 52.13 ;
        RECT 33.84 53.49 34.8 53.79 ;
        RECT 34.175 51.38 34.465 51.83 ;
        RECT 35.135 20.455 36.24 20.755 ;
        RECT 35.135 20.755 35.425 21.205 ;
        RECT 35.28 16.275 36.24 16.575 ;
        RECT 35.28 20.455 36.24 20.755 ;
        RECT 35.615 15.825 35.905 16.275 ;
        RECT 36.24 51.83 37.2 52.13 ;
        RECT 36.24 53.49 37.2 53.79 ;
        RECT 36.24 53.49 37.345 53.79 ;
        RECT 36.575 51.38 36.865 51.83 ;
        RECT 37.055 53.79 37.345 54.24 ;
        RECT 37.66 17.31 39.62 17.61 ;
        RECT 37.66 19.42 39.62 19.72 ;
        RECT 38.015 47.06 40.285 47.3 ;
        RECT 38.015 47.3 38.305 47.75 ;
        RECT 38.385 31.495 40.335 31.735 ;
        RECT 38.385 31.495 40.705 31.735 ;
        RECT 38.385 44.79 40.335 45.03 ;
        RECT 38.385 44.79 41.185 45.03 ;
        RECT 38.435 33.765 40.285 34.005 ;
        RECT 38.435 47.06 40.285 47.3 ;
        RECT 38.495 14.4 38.785 17.31 ;
        RECT 38.975 19.72 39.265 22.63 ;
        RECT 39.01 31.97 39.71 33.525 ;
        RECT 39.01 45.265 39.71 46.82 ;
        RECT 39.455 34.005 39.745 34.455 ;
        RECT 40.415 31.045 40.705 31.495 ;
        RECT 40.895 44.34 41.185 44.79 ;
        RECT 42.815 16.58 43.105 17.03 ;
        RECT 42.815 17.03 45.135 17.27 ;
        RECT 43.185 17.03 45.135 17.27 ;
        RECT 43.235 19.3 45.085 19.54 ;
        RECT 43.295 19.54 43.585 19.99 ;
        RECT 43.775 39.275 44.39 39.575 ;
        RECT 43.775 39.575 44.065 40.025 ;
        RECT 43.81 17.505 44.51 19.06 ;
        RECT 43.93 26.39 44.39 26.69 ;
        RECT 43.93 26.39 44.545 26.69 ;
        RECT 43.93 39.275 44.39 39.575 ;
        RECT 44.255 25.94 44.545 26.39 ;
        RECT 45.215 44.34 45.505 44.79 ;
        RECT 45.215 44.79 48.015 45.03 ;
        RECT 45.8 32.68 47.32 33.28 ;
        RECT 46.065 44.79 48.015 45.03 ;
        RECT 46.115 47.06 47.965 47.3 ;
        RECT 46.115 47.06 48.385 47.3 ;
        RECT 46.175 33.28 46.465 33.73 ;
        RECT 46.69 45.265 47.39 46.82 ;
        RECT 48.095 47.3 48.385 47.75 ;
        RECT 48.68 18.215 50.2 18.815 ;
        RECT 49.055 18.815 49.345 19.265 ;
        RECT 51.56 45.975 53.08 46.575 ;
        RECT 51.935 46.575 52.225 47.025 ;
        RECT 53.745 17.03 55.695 17.27 ;
        RECT 53.795 19.3 55.645 19.54 ;
        RECT 53.855 16.58 54.145 17.03 ;
        RECT 54.335 19.54 54.625 19.99 ;
        RECT 54.37 17.505 55.07 19.06 ;
        RECT 61.425 17.03 63.375 17.27 ;
        RECT 61.475 19.3 63.325 19.54 ;
        RECT 62.05 17.505 62.75 19.06 ;
        RECT 62.495 19.54 62.785 19.99 ;
        RECT 62.975 16.58 63.265 17.03 ;
        RECT 66.815 19.195 67.92 19.495 ;
        RECT 66.815 19.495 67.105 19.945 ;
        RECT 66.96 17.535 67.92 17.835 ;
        RECT 66.96 19.195 67.92 19.495 ;
        RECT 67.295 17.085 67.585 17.535 ;
        RECT 69.32 18.215 70.84 18.815 ;
        RECT 69.695 18.815 69.985 19.265 ;
      LAYER Metal2 ;
        RECT 1.1 18.565 1.3 19.285 ;
        RECT 3.98 17.065 4.18 17.785 ;
        RECT 4.415 23.42 17.665 23.62 ;
        RECT 4.46 19.245 4.66 19.965 ;
        RECT 8.195 17.505 10.045 19.06 ;
        RECT 8.3 16.56 8.5 17.28 ;
        RECT 8.375 17.505 9.865 19.06 ;
        RECT 8.78 19.29 8.98 20.01 ;
        RECT 9.215 6.62 62.305 7.23 ;
        RECT 15.875 17.505 17.725 19.06 ;
        RECT 16.055 17.505 17.545 19.06 ;
        RECT 16.415 23.9 30.625 24.51 ;
        RECT 16.94 19.29 17.14 20.01 ;
        RECT 17.42 16.56 17.62 17.28 ;
        RECT 18.86 46.325 19.06 47.045 ;
        RECT 22.22 18.565 22.42 19.285 ;
        RECT 23.075 45.265 24.925 46.82 ;
        RECT 23.255 45.265 25.825 46.82 ;
        RECT 23.66 47.05 23.86 47.77 ;
        RECT 24.62 33.03 24.82 33.75 ;
        RECT 25.535 40.7 31.585 41.31 ;
        RECT 26.06 44.32 26.26 45.04 ;
        RECT 26.435 17.505 28.285 19.06 ;
        RECT 26.54 25.92 26.74 26.64 ;
        RECT 26.615 17.505 28.225 19.06 ;
        RECT 27.02 39.325 27.22 40.045 ;
        RECT 27.455 23.42 35.425 23.62 ;
        RECT 27.5 19.29 27.7 20.01 ;
        RECT 27.935 7.58 33.025 10.65 ;
        RECT 28.46 2.9 28.66 5.74 ;
        RECT 28.46 16.56 28.66 17.28 ;
        RECT 29.42 44.32 29.62 45.04 ;
        RECT 29.855 45.265 32.425 46.82 ;
        RECT 30.38 31.025 30.58 31.745 ;
        RECT 30.755 31.97 32.605 33.525 ;
        RECT 30.755 45.265 32.605 46.82 ;
        RECT 30.815 24.86 43.585 25.47 ;
        RECT 30.815 31.97 32.425 33.525 ;
        RECT 31.34 33.755 31.54 34.475 ;
        RECT 31.82 47.05 32.02 47.77 ;
        RECT 32.3 19.47 32.5 22.63 ;
        RECT 32.78 14.4 32.98 17.56 ;
        RECT 33.74 53.54 33.94 54.26 ;
        RECT 34.22 51.36 34.42 52.08 ;
        RECT 35.18 20.505 35.38 21.225 ;
        RECT 35.66 15.805 35.86 16.525 ;
        RECT 36.62 51.36 36.82 52.08 ;
        RECT 37.1 53.54 37.3 54.26 ;
        RECT 37.535 40.7 48.865 41.31 ;
        RECT 37.535 45.265 40.105 46.82 ;
        RECT 38.06 47.05 38.26 47.77 ;
        RECT 38.435 31.97 40.285 33.525 ;
        RECT 38.435 45.265 40.285 46.82 ;
        RECT 38.495 10.94 45.025 14.01 ;
        RECT 38.54 14.4 38.74 17.56 ;
        RECT 38.615 31.97 40.225 33.525 ;
        RECT 39.02 19.47 39.22 22.63 ;
        RECT 39.5 33.755 39.7 34.475 ;
        RECT 40.415 23.9 55.105 24.51 ;
        RECT 40.46 31.025 40.66 31.745 ;
        RECT 40.94 44.32 41.14 45.04 ;
        RECT 42.86 2.9 43.06 5.74 ;
        RECT 42.86 16.56 43.06 17.28 ;
        RECT 43.235 17.505 45.085 19.06 ;
        RECT 43.34 19.29 43.54 20.01 ;
        RECT 43.415 17.505 45.025 19.06 ;
        RECT 43.82 39.325 44.02 40.045 ;
        RECT 44.3 25.92 44.5 26.64 ;
        RECT 45.26 44.32 45.46 45.04 ;
        RECT 46.115 45.265 47.965 46.82 ;
        RECT 46.22 33.03 46.42 33.75 ;
        RECT 46.295 45.265 48.865 46.82 ;
        RECT 48.14 47.05 48.34 47.77 ;
        RECT 49.1 18.565 49.3 19.285 ;
        RECT 51.98 46.325 52.18 47.045 ;
        RECT 53.795 17.505 55.645 19.06 ;
        RECT 53.855 23.42 67.105 23.62 ;
        RECT 53.9 16.56 54.1 17.28 ;
        RECT 53.975 17.505 55.465 19.06 ;
        RECT 54.38 19.29 54.58 20.01 ;
        RECT 61.475 17.505 63.325 19.06 ;
        RECT 61.655 17.505 63.145 19.06 ;
        RECT 62.54 19.29 62.74 20.01 ;
        RECT 63.02 16.56 63.22 17.28 ;
        RECT 66.86 19.245 67.06 19.965 ;
        RECT 67.34 17.065 67.54 17.785 ;
        RECT 69.74 18.565 69.94 19.285 ;
      LAYER Metal3 ;
        RECT 1.1 4.175 1.3 19.265 ;
        RECT 3.98 17.085 4.18 56.785 ;
        RECT 4.46 19.245 4.66 23.665 ;
        RECT 8.3 6.095 8.5 17.28 ;
        RECT 8.78 19.29 8.98 23.665 ;
        RECT 9.26 6.575 9.46 19.045 ;
        RECT 16.46 17.525 16.66 24.555 ;
        RECT 16.94 19.29 17.14 56.785 ;
        RECT 17.42 16.58 17.62 23.665 ;
        RECT 18.86 4.175 19.06 47.025 ;
        RECT 22.22 4.175 22.42 19.265 ;
        RECT 23.66 47.05 23.86 50.545 ;
        RECT 24.62 4.175 24.82 33.73 ;
        RECT 25.58 40.655 25.78 46.805 ;
        RECT 26.06 41.615 26.26 45.04 ;
        RECT 26.54 23.855 26.74 26.64 ;
        RECT 27.02 4.175 27.22 40.025 ;
        RECT 27.5 19.29 27.7 23.665 ;
        RECT 27.98 7.535 28.18 19.045 ;
        RECT 28.46 1.775 28.66 3.6 ;
        RECT 28.46 5.04 28.66 17.28 ;
        RECT 29.42 42.095 29.62 45.04 ;
        RECT 29.9 40.655 30.1 46.805 ;
        RECT 30.38 23.855 30.58 31.745 ;
        RECT 30.86 24.815 31.06 33.51 ;
        RECT 31.34 33.755 31.54 41.355 ;
        RECT 31.82 47.05 32.02 51.025 ;
        RECT 32.3 4.175 32.5 22.63 ;
        RECT 32.78 7.535 32.98 17.56 ;
        RECT 33.74 50.255 33.94 54.24 ;
        RECT 34.22 51.38 34.42 56.785 ;
        RECT 35.18 20.505 35.38 23.665 ;
        RECT 35.66 6.575 35.86 16.525 ;
        RECT 36.62 51.38 36.82 56.785 ;
        RECT 37.1 50.735 37.3 54.24 ;
        RECT 37.58 40.655 37.78 46.805 ;
        RECT 38.06 47.05 38.26 50.545 ;
        RECT 38.54 10.895 38.74 17.56 ;
        RECT 39.02 4.175 39.22 22.63 ;
        RECT 39.5 33.755 39.7 41.355 ;
        RECT 39.98 24.815 40.18 33.51 ;
        RECT 40.46 23.855 40.66 31.745 ;
        RECT 40.94 44.34 41.14 51.025 ;
        RECT 42.86 1.775 43.06 3.6 ;
        RECT 42.86 5.04 43.06 17.28 ;
        RECT 43.34 19.29 43.54 25.515 ;
        RECT 43.82 4.175 44.02 40.025 ;
        RECT 44.3 23.855 44.5 26.64 ;
        RECT 44.78 10.895 44.98 19.045 ;
        RECT 45.26 44.34 45.46 50.545 ;
        RECT 46.22 4.175 46.42 33.73 ;
        RECT 48.14 47.05 48.34 51.025 ;
        RECT 48.62 40.655 48.82 46.805 ;
        RECT 49.1 4.175 49.3 19.265 ;
        RECT 51.98 4.175 52.18 47.025 ;
        RECT 53.9 16.58 54.1 23.665 ;
        RECT 54.38 19.29 54.58 56.785 ;
        RECT 54.86 17.525 55.06 24.555 ;
        RECT 62.06 6.575 62.26 19.045 ;
        RECT 62.54 19.29 62.74 23.665 ;
        RECT 63.02 6.095 63.22 17.28 ;
        RECT 66.86 19.245 67.06 23.665 ;
        RECT 67.34 17.085 67.54 56.785 ;
        RECT 69.74 4.175 69.94 19.265 ;
  END
END irb_cml_arb

END LIBRARY
