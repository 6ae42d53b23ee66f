VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irb_cml_arb
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN irb_cml_arb 0 0 ;
  SIZE 64.8 BY 49.14 ;
  SYMMETRY X Y ;
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 30.255 31.105 30.455 ;
    END
  END A_N
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 29.775 18.145 29.975 ;
    END
  END A_P
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.255 4.7 64.8 4.9 ;
    END
  END B_N
  PIN B_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 4.7 8.545 4.9 ;
    END
  END B_P
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 38.325 41.665 38.525 ;
    END
  END Q_N
  PIN Q_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 29.375 38.805 64.8 39.005 ;
    END
  END Q_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.88 64.8 3.84 ;
    END
  END VBIAS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 43.695 64.8 44.655 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.96 64.8 1.92 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.68 8.535 2.2 9.135 ;
        RECT 3.6 7.855 4.56 8.155 ;
        RECT 3.6 9.515 4.56 9.815 ;
        RECT 3.6 9.515 4.705 9.815 ;
        RECT 8.145 7.35 10.095 7.59 ;
        RECT 8.195 9.62 10.045 9.86 ;
        RECT 8.77 7.825 9.47 9.38 ;
        RECT 14.6 34.09 16.12 34.69 ;
        RECT 15.825 7.35 17.775 7.59 ;
        RECT 15.875 9.62 17.725 9.86 ;
        RECT 16.45 7.825 17.15 9.38 ;
        RECT 17.855 32.905 21.615 33.145 ;
        RECT 19.295 35.175 21.565 35.415 ;
        RECT 19.665 32.905 21.615 33.145 ;
        RECT 19.715 35.175 21.565 35.415 ;
        RECT 20.29 33.38 20.99 34.935 ;
        RECT 20.36 21.55 21.88 22.15 ;
        RECT 21.32 8.535 22.84 9.135 ;
        RECT 23.135 15.26 23.75 15.56 ;
        RECT 23.29 15.26 23.75 15.56 ;
        RECT 23.29 28.145 23.75 28.445 ;
        RECT 23.29 28.145 23.905 28.445 ;
        RECT 25.055 7.35 28.335 7.59 ;
        RECT 26.385 7.35 28.335 7.59 ;
        RECT 26.435 9.62 28.285 9.86 ;
        RECT 26.975 20.365 29.295 20.605 ;
        RECT 27.01 7.825 27.71 9.38 ;
        RECT 27.12 40.08 28.08 40.38 ;
        RECT 27.12 41.74 28.08 42.04 ;
        RECT 27.12 41.74 28.225 42.04 ;
        RECT 27.345 20.365 29.295 20.605 ;
        RECT 27.345 32.905 29.295 33.145 ;
        RECT 27.345 32.905 31.105 33.145 ;
        RECT 27.395 22.635 29.245 22.875 ;
        RECT 27.395 35.175 29.245 35.415 ;
        RECT 27.395 35.175 29.665 35.415 ;
        RECT 27.97 20.84 28.67 22.395 ;
        RECT 27.97 33.38 28.67 34.935 ;
        RECT 29.5 39.855 31.46 40.155 ;
        RECT 29.5 41.965 31.46 42.265 ;
        RECT 31.775 10.775 32.88 11.075 ;
        RECT 31.92 6.595 32.88 6.895 ;
        RECT 31.92 10.775 32.88 11.075 ;
        RECT 32.86 39.855 34.82 40.155 ;
        RECT 32.86 41.965 34.82 42.265 ;
        RECT 34.655 35.175 36.925 35.415 ;
        RECT 35.025 20.365 36.975 20.605 ;
        RECT 35.025 20.365 37.345 20.605 ;
        RECT 35.025 32.905 36.975 33.145 ;
        RECT 35.025 32.905 38.305 33.145 ;
        RECT 35.075 22.635 36.925 22.875 ;
        RECT 35.075 35.175 36.925 35.415 ;
        RECT 35.65 20.84 36.35 22.395 ;
        RECT 35.65 33.38 36.35 34.935 ;
        RECT 36.095 41.74 37.2 42.04 ;
        RECT 36.24 40.08 37.2 40.38 ;
        RECT 36.24 41.74 37.2 42.04 ;
        RECT 36.465 7.35 38.415 7.59 ;
        RECT 36.465 7.35 39.745 7.59 ;
        RECT 36.515 9.62 38.365 9.86 ;
        RECT 36.515 9.62 38.785 9.86 ;
        RECT 37.09 7.825 37.79 9.38 ;
        RECT 40.415 28.145 41.03 28.445 ;
        RECT 40.57 15.26 41.03 15.56 ;
        RECT 40.57 15.26 41.185 15.56 ;
        RECT 40.57 28.145 41.03 28.445 ;
        RECT 41.375 32.905 44.655 33.145 ;
        RECT 41.96 8.535 43.48 9.135 ;
        RECT 42.44 21.55 43.96 22.15 ;
        RECT 42.705 32.905 44.655 33.145 ;
        RECT 42.755 35.175 44.605 35.415 ;
        RECT 42.755 35.175 45.025 35.415 ;
        RECT 43.33 33.38 44.03 34.935 ;
        RECT 47.025 7.35 48.975 7.59 ;
        RECT 47.075 9.62 48.925 9.86 ;
        RECT 47.65 7.825 48.35 9.38 ;
        RECT 48.2 34.09 49.72 34.69 ;
        RECT 54.705 7.35 56.655 7.59 ;
        RECT 54.755 9.62 56.605 9.86 ;
        RECT 55.33 7.825 56.03 9.38 ;
        RECT 60.095 9.515 61.2 9.815 ;
        RECT 60.24 7.855 61.2 8.155 ;
        RECT 60.24 9.515 61.2 9.815 ;
        RECT 62.6 8.535 64.12 9.135 ;
      LAYER Metal2 ;
        RECT 1.1 2.35 1.3 4.37 ;
        RECT 1.1 8.885 1.3 9.605 ;
        RECT 3.98 7.385 4.18 8.105 ;
        RECT 4.415 12.77 17.665 12.97 ;
        RECT 4.46 9.565 4.66 10.285 ;
        RECT 8.195 7.825 10.045 9.38 ;
        RECT 8.3 6.88 8.5 7.6 ;
        RECT 8.375 7.825 9.865 9.38 ;
        RECT 8.78 9.61 8.98 10.33 ;
        RECT 9.215 4.7 55.585 4.9 ;
        RECT 15.02 2.35 15.22 4.37 ;
        RECT 15.02 34.44 15.22 35.16 ;
        RECT 15.875 7.825 17.725 9.38 ;
        RECT 16.055 7.825 17.545 9.38 ;
        RECT 16.415 13.25 27.265 13.45 ;
        RECT 16.94 9.61 17.14 10.33 ;
        RECT 17.42 6.88 17.62 7.6 ;
        RECT 17.9 32.435 18.1 33.155 ;
        RECT 19.34 35.165 19.54 35.885 ;
        RECT 19.715 33.38 21.565 34.935 ;
        RECT 19.895 33.38 22.945 34.935 ;
        RECT 21.26 2.35 21.46 4.37 ;
        RECT 21.26 21.9 21.46 22.62 ;
        RECT 22.22 2.35 22.42 4.37 ;
        RECT 22.22 8.885 22.42 9.605 ;
        RECT 22.655 29.295 28.705 29.495 ;
        RECT 23.18 14.79 23.38 15.51 ;
        RECT 23.66 2.35 23.86 4.37 ;
        RECT 23.66 28.195 23.86 28.915 ;
        RECT 25.1 6.88 25.3 7.6 ;
        RECT 25.535 7.825 28.105 9.38 ;
        RECT 25.535 12.77 30.625 12.97 ;
        RECT 26.015 33.38 29.065 34.935 ;
        RECT 26.435 7.825 28.285 9.38 ;
        RECT 26.495 13.73 32.065 13.93 ;
        RECT 26.54 9.61 26.74 10.33 ;
        RECT 27.02 19.895 27.22 20.615 ;
        RECT 27.395 20.84 29.245 22.395 ;
        RECT 27.395 33.38 29.245 34.935 ;
        RECT 27.5 39.61 27.7 40.33 ;
        RECT 27.575 20.84 29.185 22.395 ;
        RECT 27.98 41.79 28.18 42.51 ;
        RECT 28.46 22.625 28.66 23.345 ;
        RECT 28.895 14.21 38.785 14.41 ;
        RECT 29.42 35.165 29.62 35.885 ;
        RECT 29.9 2.35 30.1 4.37 ;
        RECT 29.9 42.015 30.1 42.735 ;
        RECT 30.38 39.385 30.58 40.105 ;
        RECT 30.86 32.435 31.06 33.155 ;
        RECT 31.82 10.825 32.02 11.545 ;
        RECT 32.3 6.125 32.5 6.845 ;
        RECT 33.695 12.77 39.265 12.97 ;
        RECT 33.74 39.385 33.94 40.105 ;
        RECT 34.22 2.35 34.42 4.37 ;
        RECT 34.22 42.015 34.42 42.735 ;
        RECT 34.7 35.165 34.9 35.885 ;
        RECT 35.075 20.84 36.925 22.395 ;
        RECT 35.075 33.38 36.925 34.935 ;
        RECT 35.135 20.84 36.745 22.395 ;
        RECT 35.255 33.38 37.825 34.935 ;
        RECT 35.615 29.295 42.145 29.495 ;
        RECT 35.66 22.625 35.86 23.345 ;
        RECT 36.14 41.79 36.34 42.51 ;
        RECT 36.515 7.825 38.365 9.38 ;
        RECT 36.62 39.61 36.82 40.33 ;
        RECT 36.695 7.825 39.265 9.38 ;
        RECT 37.055 13.25 48.385 13.45 ;
        RECT 37.1 19.895 37.3 20.615 ;
        RECT 38.06 32.435 38.26 33.155 ;
        RECT 38.54 9.61 38.74 10.33 ;
        RECT 39.5 6.88 39.7 7.6 ;
        RECT 40.46 2.35 40.66 4.37 ;
        RECT 40.46 28.195 40.66 28.915 ;
        RECT 40.94 14.79 41.14 15.51 ;
        RECT 41.42 32.435 41.62 33.155 ;
        RECT 41.855 33.38 44.425 34.935 ;
        RECT 42.38 2.35 42.58 4.37 ;
        RECT 42.38 8.885 42.58 9.605 ;
        RECT 42.755 33.38 44.605 34.935 ;
        RECT 42.86 2.35 43.06 4.37 ;
        RECT 42.86 21.9 43.06 22.62 ;
        RECT 44.78 35.165 44.98 35.885 ;
        RECT 47.075 7.825 48.925 9.38 ;
        RECT 47.135 12.77 60.385 12.97 ;
        RECT 47.18 6.88 47.38 7.6 ;
        RECT 47.255 7.825 48.745 9.38 ;
        RECT 47.66 9.61 47.86 10.33 ;
        RECT 48.62 2.35 48.82 4.37 ;
        RECT 48.62 34.44 48.82 35.16 ;
        RECT 54.755 7.825 56.605 9.38 ;
        RECT 54.935 7.825 56.425 9.38 ;
        RECT 55.82 9.61 56.02 10.33 ;
        RECT 56.3 6.88 56.5 7.6 ;
        RECT 60.14 9.565 60.34 10.285 ;
        RECT 60.62 7.385 60.82 8.105 ;
        RECT 63.02 2.35 63.22 4.37 ;
        RECT 63.02 8.885 63.22 9.605 ;
      LAYER Metal3 ;
        RECT 1.1 1.295 1.3 2.64 ;
        RECT 1.1 4.08 1.3 9.605 ;
        RECT 3.98 7.385 4.18 44.32 ;
        RECT 4.46 9.995 4.66 13.015 ;
        RECT 8.3 4.655 8.5 7.17 ;
        RECT 8.78 10.04 8.98 13.015 ;
        RECT 9.26 4.655 9.46 8.75 ;
        RECT 15.02 1.295 15.22 2.64 ;
        RECT 15.02 4.08 15.22 35.16 ;
        RECT 16.46 8.46 16.66 13.495 ;
        RECT 16.94 10.04 17.14 44.32 ;
        RECT 17.42 6.88 17.62 13.015 ;
        RECT 17.9 29.73 18.1 32.725 ;
        RECT 19.34 35.595 19.54 38.57 ;
        RECT 21.26 1.295 21.46 2.64 ;
        RECT 21.26 4.08 21.46 22.62 ;
        RECT 22.22 1.295 22.42 2.64 ;
        RECT 22.22 4.08 22.42 9.605 ;
        RECT 22.7 29.25 22.9 34.305 ;
        RECT 23.18 13.205 23.38 15.08 ;
        RECT 23.66 1.295 23.86 2.64 ;
        RECT 23.66 4.08 23.86 28.915 ;
        RECT 25.1 3.215 25.3 7.17 ;
        RECT 25.58 8.46 25.78 13.015 ;
        RECT 26.06 29.25 26.26 34.305 ;
        RECT 26.54 10.04 26.74 13.975 ;
        RECT 27.02 13.205 27.22 20.185 ;
        RECT 27.5 39.61 27.7 44.32 ;
        RECT 27.98 38.28 28.18 42.51 ;
        RECT 28.46 23.055 28.66 29.54 ;
        RECT 28.94 14.165 29.14 21.765 ;
        RECT 29.42 35.595 29.62 39.05 ;
        RECT 29.9 1.295 30.1 2.64 ;
        RECT 29.9 4.08 30.1 42.735 ;
        RECT 30.38 12.725 30.58 39.675 ;
        RECT 30.86 30.21 31.06 32.725 ;
        RECT 31.82 11.255 32.02 13.975 ;
        RECT 32.3 4.655 32.5 6.415 ;
        RECT 33.74 12.725 33.94 39.675 ;
        RECT 34.22 1.295 34.42 2.64 ;
        RECT 34.22 4.08 34.42 42.735 ;
        RECT 34.7 35.595 34.9 38.57 ;
        RECT 35.18 14.165 35.38 21.765 ;
        RECT 35.66 23.055 35.86 29.54 ;
        RECT 36.14 38.76 36.34 42.51 ;
        RECT 36.62 39.61 36.82 44.32 ;
        RECT 37.1 13.205 37.3 20.185 ;
        RECT 37.58 29.25 37.78 34.305 ;
        RECT 38.06 32.435 38.26 39.05 ;
        RECT 38.54 10.04 38.74 14.455 ;
        RECT 39.02 8.46 39.22 13.015 ;
        RECT 39.5 3.215 39.7 7.17 ;
        RECT 40.46 1.295 40.66 2.64 ;
        RECT 40.46 4.08 40.66 28.915 ;
        RECT 40.94 13.205 41.14 15.08 ;
        RECT 41.42 32.435 41.62 38.57 ;
        RECT 41.9 29.25 42.1 34.305 ;
        RECT 42.38 1.295 42.58 2.64 ;
        RECT 42.38 4.08 42.58 9.605 ;
        RECT 42.86 1.295 43.06 2.64 ;
        RECT 42.86 4.08 43.06 22.62 ;
        RECT 44.78 35.595 44.98 39.05 ;
        RECT 47.18 6.88 47.38 13.015 ;
        RECT 47.66 10.04 47.86 44.32 ;
        RECT 48.14 8.46 48.34 13.495 ;
        RECT 48.62 1.295 48.82 2.64 ;
        RECT 48.62 4.08 48.82 35.16 ;
        RECT 55.34 4.655 55.54 8.75 ;
        RECT 55.82 10.04 56.02 13.015 ;
        RECT 56.3 4.655 56.5 7.17 ;
        RECT 60.14 9.995 60.34 13.015 ;
        RECT 60.62 7.385 60.82 44.32 ;
        RECT 63.02 1.295 63.22 2.64 ;
        RECT 63.02 4.08 63.22 9.605 ;
  END
END irb_cml_arb

END LIBRARY
