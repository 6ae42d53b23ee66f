VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irb_cml_arb
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN irb_cml_arb 0 0 ;
  SIZE 62.4 BY 56.7 ;
  SYMMETRY X Y ;
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 48.575 23.24 62.4 23.44 ;
    END
  END A_N
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 23.24 13.825 23.44 ;
    END
  END A_P
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 52.415 4.7 62.4 4.9 ;
    END
  END B_N
  PIN B_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 4.7 9.505 4.9 ;
    END
  END B_P
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 31.31 39.745 31.51 ;
    END
  END Q_N
  PIN Q_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.655 31.79 62.4 31.99 ;
    END
  END Q_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.88 62.4 3.84 ;
    END
  END VBIAS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 54.315 62.4 55.275 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.96 62.4 1.92 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.16 8.535 2.68 9.135 ;
        RECT 2.4 41.885 3.36 42.185 ;
        RECT 2.4 43.545 3.36 43.845 ;
        RECT 2.84 27.075 4.36 27.675 ;
        RECT 5.96 18.045 7.48 18.645 ;
        RECT 7.185 7.35 9.135 7.59 ;
        RECT 7.185 7.35 9.505 7.59 ;
        RECT 7.235 9.62 9.085 9.86 ;
        RECT 7.81 7.825 8.51 9.38 ;
        RECT 8.16 41.885 9.12 42.185 ;
        RECT 8.16 43.545 9.12 43.845 ;
        RECT 12.225 25.89 14.175 26.13 ;
        RECT 12.275 28.16 14.125 28.4 ;
        RECT 12.85 26.365 13.55 27.92 ;
        RECT 13.9 41.66 15.86 41.96 ;
        RECT 13.9 43.77 15.86 44.07 ;
        RECT 15.825 7.35 17.775 7.59 ;
        RECT 15.875 9.62 17.725 9.86 ;
        RECT 16.45 7.825 17.15 9.38 ;
        RECT 19.775 16.86 23.295 17.1 ;
        RECT 20.255 52.585 21.11 52.885 ;
        RECT 20.65 32.84 21.11 33.14 ;
        RECT 20.65 52.585 21.11 52.885 ;
        RECT 21.345 16.86 23.295 17.1 ;
        RECT 21.395 19.13 23.245 19.37 ;
        RECT 21.97 17.335 22.67 18.89 ;
        RECT 22.655 25.89 26.175 26.13 ;
        RECT 23.615 28.16 26.125 28.4 ;
        RECT 24.095 7.35 26.175 7.59 ;
        RECT 24.225 7.35 26.175 7.59 ;
        RECT 24.225 25.89 26.175 26.13 ;
        RECT 24.275 9.62 26.125 9.86 ;
        RECT 24.275 28.16 26.125 28.4 ;
        RECT 24.85 7.825 25.55 9.38 ;
        RECT 24.85 26.365 25.55 27.92 ;
        RECT 25.535 49.16 26.15 49.46 ;
        RECT 25.69 36.275 26.15 36.575 ;
        RECT 25.69 36.275 26.305 36.575 ;
        RECT 25.69 49.16 26.15 49.46 ;
        RECT 30.335 44.805 31.44 45.105 ;
        RECT 30.48 40.625 31.44 40.925 ;
        RECT 30.48 44.805 31.44 45.105 ;
        RECT 32.385 7.35 34.335 7.59 ;
        RECT 32.435 9.62 34.285 9.86 ;
        RECT 33.01 7.825 33.71 9.38 ;
        RECT 35.615 36.275 36.23 36.575 ;
        RECT 35.77 36.275 36.23 36.575 ;
        RECT 35.77 49.16 36.23 49.46 ;
        RECT 35.77 49.16 36.385 49.46 ;
        RECT 36.225 25.89 38.175 26.13 ;
        RECT 36.225 25.89 39.745 26.13 ;
        RECT 36.275 28.16 38.125 28.4 ;
        RECT 36.275 28.16 38.785 28.4 ;
        RECT 36.85 26.365 37.55 27.92 ;
        RECT 38.36 8.535 39.88 9.135 ;
        RECT 39.105 16.86 41.055 17.1 ;
        RECT 39.105 16.86 42.625 17.1 ;
        RECT 39.155 19.13 41.005 19.37 ;
        RECT 39.73 17.335 40.43 18.89 ;
        RECT 40.81 32.84 41.27 33.14 ;
        RECT 40.81 52.585 41.27 52.885 ;
        RECT 40.81 52.585 41.665 52.885 ;
        RECT 44.145 7.35 46.095 7.59 ;
        RECT 44.195 9.62 46.045 9.86 ;
        RECT 44.77 7.825 45.47 9.38 ;
        RECT 46.06 41.66 48.02 41.96 ;
        RECT 46.06 43.77 48.02 44.07 ;
        RECT 48.225 25.89 50.175 26.13 ;
        RECT 48.275 28.16 50.125 28.4 ;
        RECT 48.85 26.365 49.55 27.92 ;
        RECT 52.415 7.35 54.735 7.59 ;
        RECT 52.785 7.35 54.735 7.59 ;
        RECT 52.8 41.885 53.76 42.185 ;
        RECT 52.8 43.545 53.76 43.845 ;
        RECT 52.835 9.62 54.685 9.86 ;
        RECT 53.41 7.825 54.11 9.38 ;
        RECT 54.92 18.045 56.44 18.645 ;
        RECT 58.04 27.075 59.56 27.675 ;
        RECT 58.56 41.885 59.52 42.185 ;
        RECT 58.56 43.545 59.52 43.845 ;
        RECT 59.24 8.535 60.76 9.135 ;
      LAYER Metal2 ;
        RECT 1.58 2.35 1.78 4.37 ;
        RECT 1.58 8.885 1.78 9.605 ;
        RECT 2.54 41.415 2.74 42.135 ;
        RECT 2.975 12.77 17.665 12.97 ;
        RECT 3.02 43.595 3.22 44.315 ;
        RECT 3.5 2.35 3.7 4.37 ;
        RECT 3.5 27.425 3.7 28.145 ;
        RECT 6.38 2.35 6.58 4.37 ;
        RECT 6.38 18.395 6.58 19.115 ;
        RECT 7.235 7.825 9.085 9.38 ;
        RECT 7.295 7.825 8.905 9.38 ;
        RECT 7.295 13.73 54.625 13.93 ;
        RECT 7.82 9.61 8.02 10.33 ;
        RECT 8.3 41.415 8.5 42.135 ;
        RECT 8.78 43.595 8.98 44.315 ;
        RECT 9.26 6.88 9.46 7.6 ;
        RECT 12.275 26.365 14.125 27.92 ;
        RECT 12.455 26.365 13.945 27.92 ;
        RECT 12.575 22.28 49.825 22.48 ;
        RECT 13.1 28.15 13.3 28.87 ;
        RECT 13.58 25.42 13.78 26.14 ;
        RECT 14.54 2.35 14.74 4.37 ;
        RECT 14.54 43.82 14.74 44.54 ;
        RECT 14.975 14.21 24.865 14.41 ;
        RECT 15.02 41.19 15.22 41.91 ;
        RECT 15.875 7.825 17.725 9.38 ;
        RECT 16.055 7.825 17.545 9.38 ;
        RECT 16.415 13.25 26.305 13.45 ;
        RECT 16.94 9.61 17.14 10.33 ;
        RECT 17.42 6.88 17.62 7.6 ;
        RECT 19.82 16.39 20.02 17.11 ;
        RECT 20.255 23.24 41.665 23.44 ;
        RECT 20.3 52.635 20.5 53.355 ;
        RECT 20.735 22.76 40.225 22.96 ;
        RECT 20.78 32.37 20.98 33.09 ;
        RECT 21.395 17.335 23.245 18.89 ;
        RECT 21.575 17.335 23.065 18.89 ;
        RECT 22.22 19.12 22.42 19.84 ;
        RECT 22.7 25.42 22.9 26.14 ;
        RECT 23.66 28.15 23.86 28.87 ;
        RECT 24.14 6.88 24.34 7.6 ;
        RECT 24.275 7.825 26.125 9.38 ;
        RECT 24.275 26.365 26.125 27.92 ;
        RECT 24.455 7.825 25.945 9.38 ;
        RECT 24.455 26.365 27.265 27.92 ;
        RECT 25.055 12.77 30.625 12.97 ;
        RECT 25.1 9.61 25.3 10.33 ;
        RECT 25.58 2.35 25.78 4.37 ;
        RECT 25.58 49.21 25.78 49.93 ;
        RECT 26.06 35.805 26.26 36.525 ;
        RECT 30.38 44.855 30.58 45.575 ;
        RECT 30.86 40.155 31.06 40.875 ;
        RECT 32.435 7.825 34.285 9.38 ;
        RECT 32.615 7.825 34.105 9.38 ;
        RECT 32.735 14.21 46.945 14.41 ;
        RECT 33.26 9.61 33.46 10.33 ;
        RECT 33.74 6.88 33.94 7.6 ;
        RECT 35.135 26.365 37.945 27.92 ;
        RECT 35.615 13.25 45.505 13.45 ;
        RECT 35.66 35.805 35.86 36.525 ;
        RECT 36.14 2.35 36.34 4.37 ;
        RECT 36.14 49.21 36.34 49.93 ;
        RECT 36.275 26.365 38.125 27.92 ;
        RECT 38.54 28.15 38.74 28.87 ;
        RECT 39.02 2.35 39.22 4.37 ;
        RECT 39.02 8.885 39.22 9.605 ;
        RECT 39.155 17.335 41.005 18.89 ;
        RECT 39.335 17.335 40.825 18.89 ;
        RECT 39.5 25.42 39.7 26.14 ;
        RECT 39.98 19.12 40.18 19.84 ;
        RECT 40.94 32.37 41.14 33.09 ;
        RECT 41.42 52.635 41.62 53.355 ;
        RECT 42.38 16.39 42.58 17.11 ;
        RECT 44.195 7.825 46.045 9.38 ;
        RECT 44.255 12.77 58.945 12.97 ;
        RECT 44.3 6.88 44.5 7.6 ;
        RECT 44.375 7.825 45.865 9.38 ;
        RECT 44.78 9.61 44.98 10.33 ;
        RECT 46.7 41.19 46.9 41.91 ;
        RECT 47.18 2.35 47.38 4.37 ;
        RECT 47.18 43.82 47.38 44.54 ;
        RECT 48.275 26.365 50.125 27.92 ;
        RECT 48.455 26.365 49.945 27.92 ;
        RECT 48.62 25.42 48.82 26.14 ;
        RECT 49.1 28.15 49.3 28.87 ;
        RECT 52.46 6.88 52.66 7.6 ;
        RECT 52.835 7.825 54.685 9.38 ;
        RECT 52.94 43.595 53.14 44.315 ;
        RECT 53.015 7.825 54.625 9.38 ;
        RECT 53.42 41.415 53.62 42.135 ;
        RECT 53.9 9.61 54.1 10.33 ;
        RECT 55.34 2.35 55.54 4.37 ;
        RECT 55.34 18.395 55.54 19.115 ;
        RECT 58.22 2.35 58.42 4.37 ;
        RECT 58.22 27.425 58.42 28.145 ;
        RECT 58.7 43.595 58.9 44.315 ;
        RECT 59.18 41.415 59.38 42.135 ;
        RECT 59.66 2.35 59.86 4.37 ;
        RECT 59.66 8.885 59.86 9.605 ;
      LAYER Metal3 ;
        RECT 1.58 1.295 1.78 2.64 ;
        RECT 1.58 4.08 1.78 9.605 ;
        RECT 2.54 41.415 2.74 54.94 ;
        RECT 3.02 12.725 3.22 44.315 ;
        RECT 3.5 1.295 3.7 2.64 ;
        RECT 3.5 4.08 3.7 28.145 ;
        RECT 6.38 1.295 6.58 2.64 ;
        RECT 6.38 4.08 6.58 19.115 ;
        RECT 7.34 8.46 7.54 13.975 ;
        RECT 7.82 10.04 8.02 13.015 ;
        RECT 8.3 41.415 8.5 54.94 ;
        RECT 8.78 31.265 8.98 44.315 ;
        RECT 9.26 4.655 9.46 7.17 ;
        RECT 12.62 22.235 12.82 27.29 ;
        RECT 13.1 28.58 13.3 31.555 ;
        RECT 13.58 23.195 13.78 25.71 ;
        RECT 14.54 1.295 14.74 2.64 ;
        RECT 14.54 4.08 14.74 44.54 ;
        RECT 15.02 14.165 15.22 41.48 ;
        RECT 16.46 8.46 16.66 13.495 ;
        RECT 16.94 10.04 17.14 54.94 ;
        RECT 17.42 6.88 17.62 13.015 ;
        RECT 19.82 13.205 20.02 16.68 ;
        RECT 20.3 23.195 20.5 53.355 ;
        RECT 20.78 22.715 20.98 32.66 ;
        RECT 21.74 17.97 21.94 23.485 ;
        RECT 22.22 19.55 22.42 22.525 ;
        RECT 22.7 25.42 22.9 32.035 ;
        RECT 23.66 28.58 23.86 31.555 ;
        RECT 24.14 3.215 24.34 7.17 ;
        RECT 24.62 8.46 24.82 14.455 ;
        RECT 25.1 10.04 25.3 13.015 ;
        RECT 25.58 1.295 25.78 2.64 ;
        RECT 25.58 4.08 25.78 49.93 ;
        RECT 26.06 13.205 26.26 36.095 ;
        RECT 27.02 22.715 27.22 27.29 ;
        RECT 30.38 12.725 30.58 45.575 ;
        RECT 30.86 13.685 31.06 40.445 ;
        RECT 32.78 8.46 32.98 14.455 ;
        RECT 33.26 10.04 33.46 23.485 ;
        RECT 33.74 3.215 33.94 7.17 ;
        RECT 35.18 22.715 35.38 27.29 ;
        RECT 35.66 13.205 35.86 36.095 ;
        RECT 36.14 1.295 36.34 2.64 ;
        RECT 36.14 4.08 36.34 49.93 ;
        RECT 38.54 28.58 38.74 32.035 ;
        RECT 39.02 1.295 39.22 2.64 ;
        RECT 39.02 4.08 39.22 9.605 ;
        RECT 39.5 25.42 39.7 31.555 ;
        RECT 39.98 19.55 40.18 23.005 ;
        RECT 40.46 17.97 40.66 23.485 ;
        RECT 40.94 22.235 41.14 32.66 ;
        RECT 41.42 23.195 41.62 53.355 ;
        RECT 42.38 13.205 42.58 16.68 ;
        RECT 44.3 6.88 44.5 13.015 ;
        RECT 44.78 10.04 44.98 54.94 ;
        RECT 45.26 8.46 45.46 13.495 ;
        RECT 46.7 14.165 46.9 41.48 ;
        RECT 47.18 1.295 47.38 2.64 ;
        RECT 47.18 4.08 47.38 44.54 ;
        RECT 48.62 23.195 48.82 25.71 ;
        RECT 49.1 28.58 49.3 32.035 ;
        RECT 49.58 22.235 49.78 27.29 ;
        RECT 52.46 4.655 52.66 7.17 ;
        RECT 52.94 31.745 53.14 44.315 ;
        RECT 53.42 41.415 53.62 54.94 ;
        RECT 53.9 10.04 54.1 13.015 ;
        RECT 54.38 8.46 54.58 13.975 ;
        RECT 55.34 1.295 55.54 2.64 ;
        RECT 55.34 4.08 55.54 19.115 ;
        RECT 58.22 1.295 58.42 2.64 ;
        RECT 58.22 4.08 58.42 28.145 ;
        RECT 58.7 12.725 58.9 44.315 ;
        RECT 59.18 41.415 59.38 54.94 ;
        RECT 59.66 1.295 59.86 2.64 ;
        RECT 59.66 4.08 59.86 9.605 ;
  END
END irb_cml_arb

END LIBRARY
