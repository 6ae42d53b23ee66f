VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irb_cml_latch_ka
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN irb_cml_latch_ka 0 0 ;
  SIZE 36.48 BY 56.7 ;
  SYMMETRY X Y ;
  PIN CLK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 24.575 6.14 36.48 6.34 ;
    END
  END CLK_N
  PIN CLK_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 6.14 11.905 6.34 ;
    END
  END CLK_P
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 32.255 39.515 36.48 39.715 ;
    END
  END D_N
  PIN D_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 39.515 4.225 39.715 ;
    END
  END D_P
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 47.585 24.385 47.785 ;
    END
  END Q_N
  PIN Q_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.095 48.065 36.48 48.265 ;
    END
  END Q_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.84 36.48 4.8 ;
    END
  END VBIAS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 53.435 36.48 54.395 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.44 36.48 2.4 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.68 43.35 2.2 43.95 ;
        RECT 1.055 43.95 1.345 44.4 ;
        RECT 3.935 41.715 4.225 42.165 ;
        RECT 3.935 42.165 7.695 42.405 ;
        RECT 4.04 26.42 5.56 27.02 ;
        RECT 4.415 27.02 4.705 27.47 ;
        RECT 4.52 9.975 6.04 10.575 ;
        RECT 5.375 10.575 5.665 11.025 ;
        RECT 5.745 42.165 7.695 42.405 ;
        RECT 5.795 44.435 7.645 44.675 ;
        RECT 6.335 44.675 6.625 45.125 ;
        RECT 6.37 42.64 7.07 44.195 ;
        RECT 6.815 19.68 7.105 20.13 ;
        RECT 6.815 20.13 7.43 20.43 ;
        RECT 6.97 20.13 7.43 20.43 ;
        RECT 6.97 33.015 7.43 33.315 ;
        RECT 6.97 33.015 7.585 33.315 ;
        RECT 7.295 33.315 7.585 33.765 ;
        RECT 8.735 16.25 9.025 16.7 ;
        RECT 8.735 16.7 9.35 17 ;
        RECT 8.89 16.7 9.35 17 ;
        RECT 8.89 36.445 9.35 36.745 ;
        RECT 8.89 36.445 9.505 36.745 ;
        RECT 9.215 36.745 9.505 37.195 ;
        RECT 9.585 8.79 11.535 9.03 ;
        RECT 9.585 8.79 11.905 9.03 ;
        RECT 9.635 11.06 11.485 11.3 ;
        RECT 10.21 9.265 10.91 10.82 ;
        RECT 10.655 11.3 10.945 11.75 ;
        RECT 11.615 8.34 11.905 8.79 ;
        RECT 12.095 41.715 12.385 42.165 ;
        RECT 12.095 42.165 15.375 42.405 ;
        RECT 12.575 24.785 12.865 25.235 ;
        RECT 12.575 25.235 14.895 25.475 ;
        RECT 12.945 25.235 14.895 25.475 ;
        RECT 12.995 27.505 14.845 27.745 ;
        RECT 13.425 42.165 15.375 42.405 ;
        RECT 13.475 44.435 15.325 44.675 ;
        RECT 13.475 44.435 16.225 44.675 ;
        RECT 13.535 27.745 13.825 28.195 ;
        RECT 13.57 25.71 14.27 27.265 ;
        RECT 14.05 42.64 14.75 44.195 ;
        RECT 14.495 51 15.6 51.3 ;
        RECT 14.495 51.3 14.785 51.75 ;
        RECT 14.64 49.34 15.6 49.64 ;
        RECT 14.64 51 15.6 51.3 ;
        RECT 14.975 48.89 15.265 49.34 ;
        RECT 15.935 44.675 16.225 45.125 ;
        RECT 16.895 8.34 17.185 8.79 ;
        RECT 16.895 8.79 19.215 9.03 ;
        RECT 17.02 49.115 18.98 49.415 ;
        RECT 17.02 51.225 18.98 51.525 ;
        RECT 17.265 8.79 19.215 9.03 ;
        RECT 17.315 11.06 19.165 11.3 ;
        RECT 17.375 51.525 17.665 51.975 ;
        RECT 17.855 48.665 18.145 49.115 ;
        RECT 17.89 9.265 18.59 10.82 ;
        RECT 18.335 11.3 18.625 11.75 ;
        RECT 20.255 44.435 23.005 44.675 ;
        RECT 20.255 44.675 20.545 45.125 ;
        RECT 20.4 49.34 21.36 49.64 ;
        RECT 20.4 51 21.36 51.3 ;
        RECT 20.4 51 21.505 51.3 ;
        RECT 20.625 25.235 22.575 25.475 ;
        RECT 20.625 25.235 22.945 25.475 ;
        RECT 20.675 27.505 22.525 27.745 ;
        RECT 20.735 48.89 21.025 49.34 ;
        RECT 21.105 42.165 23.055 42.405 ;
        RECT 21.105 42.165 24.385 42.405 ;
        RECT 21.155 44.435 23.005 44.675 ;
        RECT 21.215 51.3 21.505 51.75 ;
        RECT 21.25 25.71 21.95 27.265 ;
        RECT 21.695 27.745 21.985 28.195 ;
        RECT 21.73 42.64 22.43 44.195 ;
        RECT 22.655 24.785 22.945 25.235 ;
        RECT 24.095 41.715 24.385 42.165 ;
        RECT 24.575 8.34 24.865 8.79 ;
        RECT 24.575 8.79 26.895 9.03 ;
        RECT 24.945 8.79 26.895 9.03 ;
        RECT 24.995 11.06 26.845 11.3 ;
        RECT 25.535 11.3 25.825 11.75 ;
        RECT 25.57 9.265 26.27 10.82 ;
        RECT 26.015 36.445 26.63 36.745 ;
        RECT 26.015 36.745 26.305 37.195 ;
        RECT 26.17 16.7 26.63 17 ;
        RECT 26.17 16.7 26.785 17 ;
        RECT 26.17 36.445 26.63 36.745 ;
        RECT 26.495 16.25 26.785 16.7 ;
        RECT 27.935 33.015 28.55 33.315 ;
        RECT 27.935 33.315 28.225 33.765 ;
        RECT 28.09 20.13 28.55 20.43 ;
        RECT 28.09 20.13 28.705 20.43 ;
        RECT 28.09 33.015 28.55 33.315 ;
        RECT 28.415 19.68 28.705 20.13 ;
        RECT 28.785 42.165 30.735 42.405 ;
        RECT 28.785 42.165 32.545 42.405 ;
        RECT 28.835 44.435 30.685 44.675 ;
        RECT 29.41 42.64 30.11 44.195 ;
        RECT 29.855 44.675 30.145 45.125 ;
        RECT 29.96 26.42 31.48 27.02 ;
        RECT 30.335 27.02 30.625 27.47 ;
        RECT 30.44 9.975 31.96 10.575 ;
        RECT 30.815 10.575 31.105 11.025 ;
        RECT 32.255 41.715 32.545 42.165 ;
        RECT 34.28 43.35 35.8 43.95 ;
        RECT 34.655 43.95 34.945 44.4 ;
      LAYER Metal2 ;
        RECT 1.1 2.9 1.3 5.74 ;
        RECT 1.1 43.7 1.3 44.42 ;
        RECT 3.98 41.695 4.18 42.415 ;
        RECT 4.46 2.9 4.66 5.74 ;
        RECT 4.46 26.77 4.66 27.49 ;
        RECT 4.895 37.595 31.585 38.205 ;
        RECT 4.895 42.64 7.465 44.195 ;
        RECT 5.42 2.9 5.62 5.74 ;
        RECT 5.42 10.325 5.62 11.045 ;
        RECT 5.795 42.64 7.645 44.195 ;
        RECT 6.38 44.425 6.58 45.145 ;
        RECT 6.815 14.21 12.865 14.82 ;
        RECT 6.86 19.66 7.06 20.38 ;
        RECT 7.34 2.9 7.54 5.74 ;
        RECT 7.34 33.065 7.54 33.785 ;
        RECT 8.735 15.17 26.785 15.78 ;
        RECT 8.78 16.23 8.98 16.95 ;
        RECT 9.26 36.495 9.46 37.215 ;
        RECT 9.635 9.265 11.485 10.82 ;
        RECT 9.815 9.265 11.425 10.82 ;
        RECT 10.7 11.05 10.9 11.77 ;
        RECT 11.66 8.32 11.86 9.04 ;
        RECT 12.14 41.695 12.34 42.415 ;
        RECT 12.62 24.765 12.82 25.485 ;
        RECT 12.995 25.71 14.845 27.265 ;
        RECT 13.055 25.71 14.665 27.265 ;
        RECT 13.475 42.64 15.325 44.195 ;
        RECT 13.58 27.495 13.78 28.215 ;
        RECT 13.655 42.64 16.705 44.195 ;
        RECT 14.54 51.05 14.74 51.77 ;
        RECT 15.02 48.87 15.22 49.59 ;
        RECT 15.98 44.425 16.18 45.145 ;
        RECT 16.415 38.555 26.305 39.165 ;
        RECT 16.94 8.32 17.14 9.04 ;
        RECT 17.315 9.265 19.165 10.82 ;
        RECT 17.42 2.9 17.62 5.74 ;
        RECT 17.42 51.275 17.62 51.995 ;
        RECT 17.495 9.265 19.105 10.82 ;
        RECT 17.855 14.21 19.105 14.82 ;
        RECT 17.9 48.645 18.1 49.365 ;
        RECT 18.38 11.05 18.58 11.77 ;
        RECT 19.775 42.64 22.825 44.195 ;
        RECT 20.3 44.425 20.5 45.145 ;
        RECT 20.675 25.71 22.525 27.265 ;
        RECT 20.78 48.87 20.98 49.59 ;
        RECT 20.855 25.71 22.465 27.265 ;
        RECT 21.155 42.64 23.005 44.195 ;
        RECT 21.26 51.05 21.46 51.77 ;
        RECT 21.74 27.495 21.94 28.215 ;
        RECT 22.655 14.21 28.705 14.82 ;
        RECT 22.7 24.765 22.9 25.485 ;
        RECT 24.14 41.695 24.34 42.415 ;
        RECT 24.62 8.32 24.82 9.04 ;
        RECT 24.995 9.265 26.845 10.82 ;
        RECT 25.055 9.265 26.665 10.82 ;
        RECT 25.58 11.05 25.78 11.77 ;
        RECT 26.06 36.495 26.26 37.215 ;
        RECT 26.54 16.23 26.74 16.95 ;
        RECT 27.98 2.9 28.18 5.74 ;
        RECT 27.98 33.065 28.18 33.785 ;
        RECT 28.46 19.66 28.66 20.38 ;
        RECT 28.835 42.64 30.685 44.195 ;
        RECT 29.015 42.64 31.585 44.195 ;
        RECT 29.9 44.425 30.1 45.145 ;
        RECT 30.38 2.9 30.58 5.74 ;
        RECT 30.38 26.77 30.58 27.49 ;
        RECT 30.86 2.9 31.06 5.74 ;
        RECT 30.86 10.325 31.06 11.045 ;
        RECT 32.3 41.695 32.5 42.415 ;
        RECT 34.7 2.9 34.9 5.74 ;
        RECT 34.7 43.7 34.9 44.42 ;
      LAYER Metal3 ;
        RECT 1.1 1.775 1.3 3.6 ;
        RECT 1.1 5.04 1.3 44.4 ;
        RECT 3.98 39.47 4.18 42.415 ;
        RECT 4.46 1.775 4.66 3.6 ;
        RECT 4.46 5.04 4.66 27.47 ;
        RECT 4.94 37.55 5.14 44.18 ;
        RECT 5.42 1.775 5.62 3.6 ;
        RECT 5.42 5.04 5.62 11.025 ;
        RECT 6.38 44.425 6.58 47.83 ;
        RECT 6.86 14.165 7.06 20.38 ;
        RECT 7.34 1.775 7.54 3.6 ;
        RECT 7.34 5.04 7.54 33.765 ;
        RECT 8.78 15.125 8.98 16.95 ;
        RECT 9.26 36.495 9.46 38.25 ;
        RECT 10.7 11.05 10.9 54.06 ;
        RECT 11.18 9.285 11.38 14.865 ;
        RECT 11.66 6.095 11.86 9.04 ;
        RECT 12.14 41.715 12.34 48.31 ;
        RECT 12.62 14.165 12.82 25.485 ;
        RECT 13.1 15.125 13.3 27.25 ;
        RECT 13.58 27.495 13.78 38.25 ;
        RECT 14.54 47.54 14.74 51.75 ;
        RECT 15.02 48.89 15.22 54.06 ;
        RECT 15.98 44.425 16.18 47.83 ;
        RECT 16.46 38.51 16.66 44.18 ;
        RECT 16.94 4.175 17.14 9.04 ;
        RECT 17.42 1.775 17.62 3.6 ;
        RECT 17.42 5.04 17.62 51.975 ;
        RECT 17.9 14.165 18.1 49.365 ;
        RECT 18.38 11.05 18.58 15.825 ;
        RECT 18.86 9.285 19.06 14.865 ;
        RECT 19.82 38.51 20.02 44.18 ;
        RECT 20.3 44.425 20.5 48.31 ;
        RECT 20.78 48.89 20.98 54.06 ;
        RECT 21.26 48.02 21.46 51.75 ;
        RECT 21.74 27.495 21.94 39.21 ;
        RECT 22.22 15.125 22.42 27.25 ;
        RECT 22.7 14.165 22.9 25.485 ;
        RECT 24.14 41.715 24.34 47.83 ;
        RECT 24.62 6.095 24.82 9.04 ;
        RECT 25.1 9.285 25.3 14.865 ;
        RECT 25.58 11.05 25.78 54.06 ;
        RECT 26.06 36.495 26.26 39.21 ;
        RECT 26.54 15.125 26.74 16.95 ;
        RECT 27.98 1.775 28.18 3.6 ;
        RECT 27.98 5.04 28.18 33.765 ;
        RECT 28.46 14.165 28.66 20.38 ;
        RECT 29.9 44.425 30.1 48.31 ;
        RECT 30.38 1.775 30.58 3.6 ;
        RECT 30.38 5.04 30.58 27.47 ;
        RECT 30.86 1.775 31.06 3.6 ;
        RECT 30.86 5.04 31.06 11.025 ;
        RECT 31.34 37.55 31.54 44.18 ;
        RECT 32.3 39.47 32.5 42.415 ;
        RECT 34.7 1.775 34.9 3.6 ;
        RECT 34.7 5.04 34.9 44.4 ;
  END
END irb_cml_latch_ka

END LIBRARY
