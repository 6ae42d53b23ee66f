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
        RECT 38.015 37.115 64.8 37.315 ;
    END
  END A_N
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 37.115 26.305 37.315 ;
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
        RECT 20.735 45.185 64.8 45.385 ;
    END
  END Q_N
  PIN Q_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 45.665 43.585 45.865 ;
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
        RECT 0 50.555 64.8 51.515 ;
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
        RECT 14.6 40.95 16.12 41.55 ;
        RECT 15.825 7.35 17.775 7.59 ;
        RECT 15.875 9.62 17.725 9.86 ;
        RECT 16.45 7.825 17.15 9.38 ;
        RECT 18.44 24.98 19.96 25.58 ;
        RECT 19.665 39.765 21.615 40.005 ;
        RECT 19.715 42.035 21.565 42.275 ;
        RECT 20.29 40.24 20.99 41.795 ;
        RECT 21.215 31.575 21.83 31.875 ;
        RECT 21.32 8.535 22.84 9.135 ;
        RECT 21.37 18.69 21.83 18.99 ;
        RECT 21.37 18.69 21.985 18.99 ;
        RECT 21.37 31.575 21.83 31.875 ;
        RECT 23.135 15.26 23.75 15.56 ;
        RECT 23.29 15.26 23.75 15.56 ;
        RECT 23.29 35.005 23.75 35.305 ;
        RECT 23.29 35.005 23.905 35.305 ;
        RECT 24.575 7.35 28.335 7.59 ;
        RECT 25.535 9.62 28.285 9.86 ;
        RECT 26.015 39.765 29.295 40.005 ;
        RECT 26.385 7.35 28.335 7.59 ;
        RECT 26.435 9.62 28.285 9.86 ;
        RECT 26.975 23.795 29.295 24.035 ;
        RECT 27.01 7.825 27.71 9.38 ;
        RECT 27.12 46.94 28.08 47.24 ;
        RECT 27.12 48.6 28.08 48.9 ;
        RECT 27.12 48.6 28.225 48.9 ;
        RECT 27.345 23.795 29.295 24.035 ;
        RECT 27.345 39.765 29.295 40.005 ;
        RECT 27.395 26.065 29.245 26.305 ;
        RECT 27.395 42.035 29.245 42.275 ;
        RECT 27.395 42.035 29.665 42.275 ;
        RECT 27.97 24.27 28.67 25.825 ;
        RECT 27.97 40.24 28.67 41.795 ;
        RECT 29.5 46.715 31.46 47.015 ;
        RECT 29.5 48.825 31.46 49.125 ;
        RECT 31.775 10.775 32.88 11.075 ;
        RECT 31.92 6.595 32.88 6.895 ;
        RECT 31.92 10.775 32.88 11.075 ;
        RECT 32.86 46.715 34.82 47.015 ;
        RECT 32.86 48.825 34.82 49.125 ;
        RECT 34.655 42.035 36.925 42.275 ;
        RECT 35.025 23.795 36.975 24.035 ;
        RECT 35.025 23.795 37.345 24.035 ;
        RECT 35.025 39.765 36.975 40.005 ;
        RECT 35.025 39.765 38.305 40.005 ;
        RECT 35.075 26.065 36.925 26.305 ;
        RECT 35.075 42.035 36.925 42.275 ;
        RECT 35.65 24.27 36.35 25.825 ;
        RECT 35.65 40.24 36.35 41.795 ;
        RECT 36.095 48.6 37.2 48.9 ;
        RECT 36.24 46.94 37.2 47.24 ;
        RECT 36.24 48.6 37.2 48.9 ;
        RECT 36.465 7.35 38.415 7.59 ;
        RECT 36.465 7.35 39.745 7.59 ;
        RECT 36.515 9.62 38.365 9.86 ;
        RECT 36.515 9.62 38.785 9.86 ;
        RECT 37.09 7.825 37.79 9.38 ;
        RECT 40.415 35.005 41.03 35.305 ;
        RECT 40.57 15.26 41.03 15.56 ;
        RECT 40.57 15.26 41.185 15.56 ;
        RECT 40.57 35.005 41.03 35.305 ;
        RECT 41.855 8.535 43.48 9.135 ;
        RECT 41.96 8.535 43.48 9.135 ;
        RECT 42.335 18.69 42.95 18.99 ;
        RECT 42.49 18.69 42.95 18.99 ;
        RECT 42.49 31.575 42.95 31.875 ;
        RECT 42.49 31.575 43.105 31.875 ;
        RECT 42.705 39.765 44.655 40.005 ;
        RECT 42.755 42.035 44.605 42.275 ;
        RECT 43.33 40.24 44.03 41.795 ;
        RECT 44.36 24.98 45.88 25.58 ;
        RECT 47.025 7.35 48.975 7.59 ;
        RECT 47.075 9.62 48.925 9.86 ;
        RECT 47.65 7.825 48.35 9.38 ;
        RECT 48.2 40.95 49.72 41.55 ;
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
        RECT 15.02 41.3 15.22 42.02 ;
        RECT 15.875 7.825 17.725 9.38 ;
        RECT 16.055 7.825 17.545 9.38 ;
        RECT 16.415 13.25 27.265 13.45 ;
        RECT 16.94 9.61 17.14 10.33 ;
        RECT 17.42 6.88 17.62 7.6 ;
        RECT 18.86 2.35 19.06 4.37 ;
        RECT 18.86 25.33 19.06 26.05 ;
        RECT 19.715 40.24 21.565 41.795 ;
        RECT 19.82 39.295 20.02 40.015 ;
        RECT 19.895 40.24 21.385 41.795 ;
        RECT 20.255 36.635 44.065 36.835 ;
        RECT 20.78 42.025 20.98 42.745 ;
        RECT 21.26 2.35 21.46 4.37 ;
        RECT 21.26 31.625 21.46 32.345 ;
        RECT 21.74 18.22 21.94 18.94 ;
        RECT 22.22 2.35 22.42 4.37 ;
        RECT 22.22 8.885 22.42 9.605 ;
        RECT 23.135 12.77 41.185 12.97 ;
        RECT 23.18 14.79 23.38 15.51 ;
        RECT 23.615 36.155 37.825 36.355 ;
        RECT 23.66 35.055 23.86 35.775 ;
        RECT 24.62 6.88 24.82 7.6 ;
        RECT 25.055 7.825 28.105 9.38 ;
        RECT 25.055 13.73 30.625 13.93 ;
        RECT 25.535 14.21 32.065 14.41 ;
        RECT 25.58 9.61 25.78 10.33 ;
        RECT 26.06 39.295 26.26 40.015 ;
        RECT 26.435 7.825 28.285 9.38 ;
        RECT 26.495 40.24 29.065 41.795 ;
        RECT 27.02 23.325 27.22 24.045 ;
        RECT 27.395 24.27 29.245 25.825 ;
        RECT 27.395 40.24 29.245 41.795 ;
        RECT 27.5 46.47 27.7 47.19 ;
        RECT 27.575 24.27 29.185 25.825 ;
        RECT 27.98 48.65 28.18 49.37 ;
        RECT 28.46 26.055 28.66 26.775 ;
        RECT 29.42 42.025 29.62 42.745 ;
        RECT 29.9 2.35 30.1 4.37 ;
        RECT 29.9 48.875 30.1 49.595 ;
        RECT 30.38 46.245 30.58 46.965 ;
        RECT 31.82 10.825 32.02 11.545 ;
        RECT 32.3 6.125 32.5 6.845 ;
        RECT 33.695 13.73 39.265 13.93 ;
        RECT 33.74 46.245 33.94 46.965 ;
        RECT 34.22 2.35 34.42 4.37 ;
        RECT 34.22 48.875 34.42 49.595 ;
        RECT 34.7 42.025 34.9 42.745 ;
        RECT 35.075 24.27 36.925 25.825 ;
        RECT 35.075 40.24 36.925 41.795 ;
        RECT 35.135 24.27 36.745 25.825 ;
        RECT 35.255 40.24 37.825 41.795 ;
        RECT 35.66 26.055 35.86 26.775 ;
        RECT 36.14 48.65 36.34 49.37 ;
        RECT 36.515 7.825 38.365 9.38 ;
        RECT 36.62 46.47 36.82 47.19 ;
        RECT 36.695 7.825 39.265 9.38 ;
        RECT 37.055 13.25 48.385 13.45 ;
        RECT 37.1 23.325 37.3 24.045 ;
        RECT 38.06 39.295 38.26 40.015 ;
        RECT 38.54 9.61 38.74 10.33 ;
        RECT 39.5 6.88 39.7 7.6 ;
        RECT 40.46 35.055 40.66 35.775 ;
        RECT 40.94 14.79 41.14 15.51 ;
        RECT 41.9 2.35 42.1 4.37 ;
        RECT 41.9 8.885 42.1 9.605 ;
        RECT 42.38 18.22 42.58 18.94 ;
        RECT 42.755 40.24 44.605 41.795 ;
        RECT 42.86 2.35 43.06 4.37 ;
        RECT 42.86 31.625 43.06 32.345 ;
        RECT 42.935 40.24 44.425 41.795 ;
        RECT 43.34 42.025 43.54 42.745 ;
        RECT 44.3 39.295 44.5 40.015 ;
        RECT 44.78 2.35 44.98 4.37 ;
        RECT 44.78 25.33 44.98 26.05 ;
        RECT 47.075 7.825 48.925 9.38 ;
        RECT 47.135 12.77 60.385 12.97 ;
        RECT 47.18 6.88 47.38 7.6 ;
        RECT 47.255 7.825 48.745 9.38 ;
        RECT 47.66 9.61 47.86 10.33 ;
        RECT 48.62 2.35 48.82 4.37 ;
        RECT 48.62 41.3 48.82 42.02 ;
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
        RECT 3.98 7.385 4.18 51.18 ;
        RECT 4.46 9.995 4.66 13.015 ;
        RECT 8.3 4.655 8.5 7.17 ;
        RECT 8.78 10.04 8.98 13.015 ;
        RECT 9.26 4.655 9.46 8.75 ;
        RECT 15.02 1.295 15.22 2.64 ;
        RECT 15.02 4.08 15.22 42.02 ;
        RECT 16.46 8.46 16.66 13.495 ;
        RECT 16.94 10.04 17.14 51.18 ;
        RECT 17.42 6.88 17.62 13.015 ;
        RECT 18.86 1.295 19.06 2.64 ;
        RECT 18.86 4.08 19.06 26.05 ;
        RECT 19.82 39.295 20.02 45.91 ;
        RECT 20.3 36.59 20.5 41.165 ;
        RECT 20.78 42.455 20.98 45.43 ;
        RECT 21.26 1.295 21.46 2.64 ;
        RECT 21.26 4.08 21.46 32.345 ;
        RECT 21.74 13.205 21.94 18.51 ;
        RECT 22.22 1.295 22.42 2.64 ;
        RECT 22.22 4.08 22.42 9.605 ;
        RECT 23.18 12.725 23.38 15.08 ;
        RECT 23.66 35.485 23.86 36.4 ;
        RECT 24.62 3.215 24.82 7.17 ;
        RECT 25.1 8.46 25.3 13.975 ;
        RECT 25.58 10.04 25.78 14.455 ;
        RECT 26.06 37.07 26.26 39.585 ;
        RECT 26.54 36.11 26.74 41.165 ;
        RECT 27.02 13.205 27.22 23.615 ;
        RECT 27.5 46.47 27.7 51.18 ;
        RECT 27.98 45.14 28.18 49.37 ;
        RECT 28.46 26.485 28.66 36.4 ;
        RECT 28.94 12.725 29.14 25.195 ;
        RECT 29.42 42.455 29.62 45.43 ;
        RECT 29.9 1.295 30.1 2.64 ;
        RECT 29.9 4.08 30.1 49.595 ;
        RECT 30.38 13.685 30.58 46.535 ;
        RECT 31.82 11.255 32.02 14.455 ;
        RECT 32.3 4.655 32.5 6.415 ;
        RECT 33.74 13.685 33.94 46.535 ;
        RECT 34.22 1.295 34.42 2.64 ;
        RECT 34.22 4.08 34.42 49.595 ;
        RECT 34.7 42.455 34.9 45.91 ;
        RECT 35.18 12.725 35.38 25.195 ;
        RECT 35.66 26.485 35.86 36.88 ;
        RECT 36.14 45.62 36.34 49.37 ;
        RECT 36.62 46.47 36.82 51.18 ;
        RECT 37.1 13.205 37.3 23.615 ;
        RECT 37.58 36.11 37.78 41.165 ;
        RECT 38.06 37.07 38.26 39.585 ;
        RECT 38.54 10.04 38.74 13.015 ;
        RECT 39.02 8.46 39.22 13.975 ;
        RECT 39.5 3.215 39.7 7.17 ;
        RECT 40.46 35.485 40.66 36.88 ;
        RECT 40.94 12.725 41.14 15.08 ;
        RECT 41.9 1.295 42.1 2.64 ;
        RECT 41.9 4.08 42.1 9.605 ;
        RECT 42.38 13.205 42.58 18.51 ;
        RECT 42.86 1.295 43.06 2.64 ;
        RECT 42.86 4.08 43.06 32.345 ;
        RECT 43.34 42.455 43.54 45.91 ;
        RECT 43.82 36.59 44.02 41.165 ;
        RECT 44.3 39.295 44.5 45.43 ;
        RECT 44.78 1.295 44.98 2.64 ;
        RECT 44.78 4.08 44.98 26.05 ;
        RECT 47.18 6.88 47.38 13.015 ;
        RECT 47.66 10.04 47.86 51.18 ;
        RECT 48.14 8.46 48.34 13.495 ;
        RECT 48.62 1.295 48.82 2.64 ;
        RECT 48.62 4.08 48.82 42.02 ;
        RECT 55.34 4.655 55.54 8.75 ;
        RECT 55.82 10.04 56.02 13.015 ;
        RECT 56.3 4.655 56.5 7.17 ;
        RECT 60.14 9.995 60.34 13.015 ;
        RECT 60.62 7.385 60.82 51.18 ;
        RECT 63.02 1.295 63.22 2.64 ;
        RECT 63.02 4.08 63.22 9.605 ;
  END
END irb_cml_arb

END LIBRARY
