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
        RECT 24.575 6.14 36.375 6.34 ;
    END
  END CLK_N
  PIN CLK_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 6.14 11.905 6.34 ;
    END
  END CLK_P
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 32.255 39.74 36.375 39.94 ;
    END
  END D_N
  PIN D_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 39.74 4.225 39.94 ;
    END
  END D_P
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 47.9 24.385 48.1 ;
    END
  END Q_N
  PIN Q_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.095 48.38 36.375 48.58 ;
    END
  END Q_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.44 36.48 2.4 ;
    END
  END VBIAS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 53.76 36.48 54.72 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.84 36.48 4.8 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.68 43.575 2.2 44.175 ;
        RECT 1.055 44.175 1.345 44.625 ;
        RECT 3.935 41.94 4.225 42.39 ;
        RECT 3.935 42.39 7.695 42.63 ;
        RECT 4.04 26.51 5.56 27.11 ;
        RECT 4.415 27.11 4.705 27.56 ;
        RECT 4.52 9.975 6.04 10.575 ;
        RECT 5.375 10.575 5.665 11.025 ;
        RECT 5.745 42.39 7.695 42.63 ;
        RECT 5.795 44.66 7.645 44.9 ;
        RECT 6.335 44.9 6.625 45.35 ;
        RECT 6.37 42.865 7.07 44.42 ;
        RECT 6.815 19.77 7.105 20.22 ;
        RECT 6.815 20.22 7.43 20.52 ;
        RECT 6.97 20.22 7.43 20.52 ;
        RECT 6.97 33.105 7.43 33.405 ;
        RECT 6.97 33.105 7.585 33.405 ;
        RECT 7.295 33.405 7.585 33.855 ;
        RECT 8.735 16.34 9.025 16.79 ;
        RECT 8.735 16.79 9.35 17.09 ;
        RECT 8.89 16.79 9.35 17.09 ;
        RECT 8.89 36.535 9.35 36.835 ;
        RECT 8.89 36.535 9.505 36.835 ;
        RECT 9.215 36.835 9.505 37.285 ;
        RECT 9.585 8.79 11.535 9.03 ;
        RECT 9.585 8.79 11.905 9.03 ;
        RECT 9.635 11.06 11.485 11.3 ;
        RECT 10.21 9.265 10.91 10.82 ;
        RECT 10.655 11.3 10.945 11.75 ;
        RECT 11.615 8.34 11.905 8.79 ;
        RECT 12.095 41.94 12.385 42.39 ;
        RECT 12.095 42.39 15.375 42.63 ;
        RECT 12.575 24.875 12.865 25.325 ;
        RECT 12.575 25.325 14.895 25.565 ;
        RECT 12.945 25.325 14.895 25.565 ;
        RECT 12.995 27.595 14.845 27.835 ;
        RECT 13.425 42.39 15.375 42.63 ;
        RECT 13.475 44.66 15.325 44.9 ;
        RECT 13.475 44.66 16.225 44.9 ;
        RECT 13.535 27.835 13.825 28.285 ;
        RECT 13.57 25.8 14.27 27.355 ;
        RECT 14.05 42.865 14.75 44.42 ;
        RECT 14.495 51.315 15.6 51.615 ;
        RECT 14.495 51.615 14.785 52.065 ;
        RECT 14.64 49.655 15.6 49.955 ;
        RECT 14.64 51.315 15.6 51.615 ;
        RECT 14.975 49.205 15.265 49.655 ;
        RECT 15.935 44.9 16.225 45.35 ;
        RECT 16.895 8.34 17.185 8.79 ;
        RECT 16.895 8.79 19.215 9.03 ;
        RECT 17.02 49.43 18.98 49.73 ;
        RECT 17.02 51.54 18.98 51.84 ;
        RECT 17.265 8.79 19.215 9.03 ;
        RECT 17.315 11.06 19.165 11.3 ;
        RECT 17.375 51.84 17.665 52.29 ;
        RECT 17.855 48.98 18.145 49.43 ;
        RECT 17.89 9.265 18.59 10.82 ;
        RECT 18.335 11.3 18.625 11.75 ;
        RECT 20.255 44.66 23.005 44.9 ;
        RECT 20.255 44.9 20.545 45.35 ;
        RECT 20.4 49.655 21.36 49.955 ;
        RECT 20.4 51.315 21.36 51.615 ;
        RECT 20.4 51.315 21.505 51.615 ;
        RECT 20.625 25.325 22.575 25.565 ;
        RECT 20.625 25.325 22.945 25.565 ;
        RECT 20.675 27.595 22.525 27.835 ;
        RECT 20.735 49.205 21.025 49.655 ;
        RECT 21.105 42.39 23.055 42.63 ;
        RECT 21.105 42.39 24.385 42.63 ;
        RECT 21.155 44.66 23.005 44.9 ;
        RECT 21.215 51.615 21.505 52.065 ;
        RECT 21.25 25.8 21.95 27.355 ;
        RECT 21.695 27.835 21.985 28.285 ;
        RECT 21.73 42.865 22.43 44.42 ;
        RECT 22.655 24.875 22.945 25.325 ;
        RECT 24.095 41.94 24.385 42.39 ;
        RECT 24.575 8.34 24.865 8.79 ;
        RECT 24.575 8.79 26.895 9.03 ;
        RECT 24.945 8.79 26.895 9.03 ;
        RECT 24.995 11.06 26.845 11.3 ;
        RECT 25.535 11.3 25.825 11.75 ;
        RECT 25.57 9.265 26.27 10.82 ;
        RECT 26.015 36.535 26.63 36.835 ;
        RECT 26.015 36.835 26.305 37.285 ;
        RECT 26.17 16.79 26.63 17.09 ;
        RECT 26.17 16.79 26.785 17.09 ;
        RECT 26.17 36.535 26.63 36.835 ;
        RECT 26.495 16.34 26.785 16.79 ;
        RECT 27.935 33.105 28.55 33.405 ;
        RECT 27.935 33.405 28.225 33.855 ;
        RECT 28.09 20.22 28.55 20.52 ;
        RECT 28.09 20.22 28.705 20.52 ;
        RECT 28.09 33.105 28.55 33.405 ;
        RECT 28.415 19.77 28.705 20.22 ;
        RECT 28.785 42.39 30.735 42.63 ;
        RECT 28.785 42.39 32.545 42.63 ;
        RECT 28.835 44.66 30.685 44.9 ;
        RECT 29.41 42.865 30.11 44.42 ;
        RECT 29.855 44.9 30.145 45.35 ;
        RECT 29.96 26.51 31.48 27.11 ;
        RECT 30.335 27.11 30.625 27.56 ;
        RECT 30.44 9.975 31.96 10.575 ;
        RECT 30.815 10.575 31.105 11.025 ;
        RECT 32.255 41.94 32.545 42.39 ;
        RECT 34.28 43.575 35.8 44.175 ;
        RECT 34.655 44.175 34.945 44.625 ;
      LAYER Metal2 ;
        RECT 1.1 43.925 1.3 44.645 ;
        RECT 3.98 41.92 4.18 42.64 ;
        RECT 4.46 26.86 4.66 27.58 ;
        RECT 4.895 37.82 31.585 38.43 ;
        RECT 4.895 42.865 7.465 44.42 ;
        RECT 5.42 10.325 5.62 11.045 ;
        RECT 5.795 42.865 7.645 44.42 ;
        RECT 6.38 44.65 6.58 45.37 ;
        RECT 6.815 14.3 12.865 14.91 ;
        RECT 6.86 19.75 7.06 20.47 ;
        RECT 7.34 33.155 7.54 33.875 ;
        RECT 8.735 15.26 26.785 15.87 ;
        RECT 8.78 16.32 8.98 17.04 ;
        RECT 9.26 36.585 9.46 37.305 ;
        RECT 9.635 9.265 11.485 10.82 ;
        RECT 9.815 9.265 11.425 10.82 ;
        RECT 10.7 11.05 10.9 11.77 ;
        RECT 11.66 8.32 11.86 9.04 ;
        RECT 12.14 41.92 12.34 42.64 ;
        RECT 12.62 24.855 12.82 25.575 ;
        RECT 12.995 25.8 14.845 27.355 ;
        RECT 13.055 25.8 14.665 27.355 ;
        RECT 13.475 42.865 15.325 44.42 ;
        RECT 13.58 27.585 13.78 28.305 ;
        RECT 13.655 42.865 16.705 44.42 ;
        RECT 14.54 51.365 14.74 52.085 ;
        RECT 15.02 49.185 15.22 49.905 ;
        RECT 15.98 44.65 16.18 45.37 ;
        RECT 16.415 38.78 26.305 39.39 ;
        RECT 16.94 2.9 17.14 5.74 ;
        RECT 16.94 8.32 17.14 9.04 ;
        RECT 17.315 9.265 19.165 10.82 ;
        RECT 17.42 51.59 17.62 52.31 ;
        RECT 17.495 9.265 19.105 10.82 ;
        RECT 17.855 14.3 19.105 14.91 ;
        RECT 17.9 48.96 18.1 49.68 ;
        RECT 18.38 11.05 18.58 11.77 ;
        RECT 19.775 42.865 22.825 44.42 ;
        RECT 20.3 44.65 20.5 45.37 ;
        RECT 20.675 25.8 22.525 27.355 ;
        RECT 20.78 49.185 20.98 49.905 ;
        RECT 20.855 25.8 22.465 27.355 ;
        RECT 21.155 42.865 23.005 44.42 ;
        RECT 21.26 51.365 21.46 52.085 ;
        RECT 21.74 27.585 21.94 28.305 ;
        RECT 22.655 14.3 28.705 14.91 ;
        RECT 22.7 24.855 22.9 25.575 ;
        RECT 24.14 41.92 24.34 42.64 ;
        RECT 24.62 8.32 24.82 9.04 ;
        RECT 24.995 9.265 26.845 10.82 ;
        RECT 25.055 9.265 26.665 10.82 ;
        RECT 25.58 11.05 25.78 11.77 ;
        RECT 26.06 36.585 26.26 37.305 ;
        RECT 26.54 16.32 26.74 17.04 ;
        RECT 27.98 33.155 28.18 33.875 ;
        RECT 28.46 19.75 28.66 20.47 ;
        RECT 28.835 42.865 30.685 44.42 ;
        RECT 29.015 42.865 31.585 44.42 ;
        RECT 29.9 44.65 30.1 45.37 ;
        RECT 30.38 26.86 30.58 27.58 ;
        RECT 30.86 10.325 31.06 11.045 ;
        RECT 32.3 41.92 32.5 42.64 ;
        RECT 34.7 43.925 34.9 44.645 ;
      LAYER Metal3 ;
        RECT 1.1 4.175 1.3 44.625 ;
        RECT 3.98 39.695 4.18 42.64 ;
        RECT 4.46 4.175 4.66 27.56 ;
        RECT 4.94 37.775 5.14 44.405 ;
        RECT 5.42 4.175 5.62 11.025 ;
        RECT 6.38 44.65 6.58 48.145 ;
        RECT 6.86 14.255 7.06 20.47 ;
        RECT 7.34 4.175 7.54 33.855 ;
        RECT 8.78 15.215 8.98 17.04 ;
        RECT 9.26 36.585 9.46 38.475 ;
        RECT 10.7 11.05 10.9 54.385 ;
        RECT 11.18 9.285 11.38 14.955 ;
        RECT 11.66 6.095 11.86 9.04 ;
        RECT 12.14 41.94 12.34 48.625 ;
        RECT 12.62 14.255 12.82 25.575 ;
        RECT 13.1 15.215 13.3 27.34 ;
        RECT 13.58 27.585 13.78 38.475 ;
        RECT 14.54 47.855 14.74 52.065 ;
        RECT 15.02 49.205 15.22 54.385 ;
        RECT 15.98 44.65 16.18 48.145 ;
        RECT 16.46 38.735 16.66 44.405 ;
        RECT 16.94 1.775 17.14 3.6 ;
        RECT 16.94 5.04 17.14 9.04 ;
        RECT 17.42 4.175 17.62 52.29 ;
        RECT 17.9 14.255 18.1 49.68 ;
        RECT 18.38 11.05 18.58 15.915 ;
        RECT 18.86 9.285 19.06 14.955 ;
        RECT 19.82 38.735 20.02 44.405 ;
        RECT 20.3 44.65 20.5 48.625 ;
        RECT 20.78 49.205 20.98 54.385 ;
        RECT 21.26 48.335 21.46 52.065 ;
        RECT 21.74 27.585 21.94 39.435 ;
        RECT 22.22 15.215 22.42 27.34 ;
        RECT 22.7 14.255 22.9 25.575 ;
        RECT 24.14 41.94 24.34 48.145 ;
        RECT 24.62 6.095 24.82 9.04 ;
        RECT 25.1 9.285 25.3 14.955 ;
        RECT 25.58 11.05 25.78 54.385 ;
        RECT 26.06 36.585 26.26 39.435 ;
        RECT 26.54 15.215 26.74 17.04 ;
        RECT 27.98 4.175 28.18 33.855 ;
        RECT 28.46 14.255 28.66 20.47 ;
        RECT 29.9 44.65 30.1 48.625 ;
        RECT 30.38 4.175 30.58 27.56 ;
        RECT 30.86 4.175 31.06 11.025 ;
        RECT 31.34 37.775 31.54 44.405 ;
        RECT 32.3 39.695 32.5 42.64 ;
        RECT 34.7 4.175 34.9 44.625 ;
  END
END irb_cml_latch_ka

END LIBRARY
