VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irb_cml_latch
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN irb_cml_latch 0 0 ;
  SIZE 36.48 BY 52.92 ;
  SYMMETRY X Y ;
  PIN CLK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 25.055 6.14 36.375 6.34 ;
    END
  END CLK_N
  PIN CLK_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 6.14 11.425 6.34 ;
    END
  END CLK_P
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.895 33.02 36.375 33.22 ;
    END
  END D_N
  PIN D_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 33.02 7.585 33.22 ;
    END
  END D_P
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 41.18 20.065 41.38 ;
    END
  END Q_N
  PIN Q_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.415 41.66 36.375 41.86 ;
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
        RECT 0 47.04 36.48 48 ;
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
        RECT 0.68 36.855 2.2 37.455 ;
        RECT 1.055 37.455 1.345 37.905 ;
        RECT 4.52 9.975 6.04 10.575 ;
        RECT 5.375 10.575 5.665 11.025 ;
        RECT 5.745 35.67 7.695 35.91 ;
        RECT 5.795 37.94 7.645 38.18 ;
        RECT 6.335 38.18 6.625 38.63 ;
        RECT 6.37 36.145 7.07 37.7 ;
        RECT 6.44 23.08 7.96 23.68 ;
        RECT 6.815 23.68 7.105 24.13 ;
        RECT 7.295 35.22 7.585 35.67 ;
        RECT 9.215 16.34 9.505 16.79 ;
        RECT 9.215 16.79 9.83 17.09 ;
        RECT 9.37 16.79 9.83 17.09 ;
        RECT 9.37 29.675 9.83 29.975 ;
        RECT 9.37 29.675 9.985 29.975 ;
        RECT 9.585 8.79 11.535 9.03 ;
        RECT 9.635 11.06 11.485 11.3 ;
        RECT 9.695 29.975 9.985 30.425 ;
        RECT 10.175 11.3 10.465 11.75 ;
        RECT 10.21 9.265 10.91 10.82 ;
        RECT 11.135 8.34 11.425 8.79 ;
        RECT 13.055 21.445 13.345 21.895 ;
        RECT 13.055 21.895 15.375 22.135 ;
        RECT 13.425 21.895 15.375 22.135 ;
        RECT 13.425 35.67 15.375 35.91 ;
        RECT 13.425 35.67 16.705 35.91 ;
        RECT 13.475 24.165 15.325 24.405 ;
        RECT 13.475 37.94 15.325 38.18 ;
        RECT 13.475 37.94 16.225 38.18 ;
        RECT 14.015 24.405 14.305 24.855 ;
        RECT 14.05 22.37 14.75 23.925 ;
        RECT 14.05 36.145 14.75 37.7 ;
        RECT 14.495 44.595 15.6 44.895 ;
        RECT 14.495 44.895 14.785 45.345 ;
        RECT 14.64 42.935 15.6 43.235 ;
        RECT 14.64 44.595 15.6 44.895 ;
        RECT 14.975 42.485 15.265 42.935 ;
        RECT 15.935 38.18 16.225 38.63 ;
        RECT 16.415 35.22 16.705 35.67 ;
        RECT 16.895 8.34 17.185 8.79 ;
        RECT 16.895 8.79 19.215 9.03 ;
        RECT 17.02 42.71 18.98 43.01 ;
        RECT 17.02 44.82 18.98 45.12 ;
        RECT 17.265 8.79 19.215 9.03 ;
        RECT 17.315 11.06 19.165 11.3 ;
        RECT 17.375 45.12 17.665 45.57 ;
        RECT 17.855 42.26 18.145 42.71 ;
        RECT 17.89 9.265 18.59 10.82 ;
        RECT 18.335 11.3 18.625 11.75 ;
        RECT 19.775 35.22 20.065 35.67 ;
        RECT 19.775 35.67 23.055 35.91 ;
        RECT 20.255 37.94 23.005 38.18 ;
        RECT 20.255 38.18 20.545 38.63 ;
        RECT 20.4 42.935 21.36 43.235 ;
        RECT 20.4 44.595 21.36 44.895 ;
        RECT 20.4 44.595 21.505 44.895 ;
        RECT 20.735 42.485 21.025 42.935 ;
        RECT 21.105 21.895 23.055 22.135 ;
        RECT 21.105 21.895 23.425 22.135 ;
        RECT 21.105 35.67 23.055 35.91 ;
        RECT 21.155 24.165 23.005 24.405 ;
        RECT 21.155 37.94 23.005 38.18 ;
        RECT 21.215 44.895 21.505 45.345 ;
        RECT 21.73 22.37 22.43 23.925 ;
        RECT 21.73 36.145 22.43 37.7 ;
        RECT 22.175 24.405 22.465 24.855 ;
        RECT 23.135 21.445 23.425 21.895 ;
        RECT 24.945 8.79 26.895 9.03 ;
        RECT 24.995 11.06 26.845 11.3 ;
        RECT 25.055 8.34 25.345 8.79 ;
        RECT 25.57 9.265 26.27 10.82 ;
        RECT 26.015 11.3 26.305 11.75 ;
        RECT 26.495 29.675 27.11 29.975 ;
        RECT 26.495 29.975 26.785 30.425 ;
        RECT 26.65 16.79 27.11 17.09 ;
        RECT 26.65 16.79 27.265 17.09 ;
        RECT 26.65 29.675 27.11 29.975 ;
        RECT 26.975 16.34 27.265 16.79 ;
        RECT 28.52 23.08 30.04 23.68 ;
        RECT 28.785 35.67 30.735 35.91 ;
        RECT 28.835 37.94 30.685 38.18 ;
        RECT 28.895 35.22 29.185 35.67 ;
        RECT 29.375 23.68 29.665 24.13 ;
        RECT 29.41 36.145 30.11 37.7 ;
        RECT 29.855 38.18 30.145 38.63 ;
        RECT 30.44 9.975 31.96 10.575 ;
        RECT 30.815 10.575 31.105 11.025 ;
        RECT 34.28 36.855 35.8 37.455 ;
        RECT 34.655 37.455 34.945 37.905 ;
      LAYER Metal2 ;
        RECT 1.1 37.205 1.3 37.925 ;
        RECT 5.42 10.325 5.62 11.045 ;
        RECT 5.795 36.145 7.645 37.7 ;
        RECT 5.855 31.1 30.625 31.71 ;
        RECT 5.855 36.145 7.465 37.7 ;
        RECT 6.38 37.93 6.58 38.65 ;
        RECT 6.86 23.43 7.06 24.15 ;
        RECT 7.34 35.2 7.54 35.92 ;
        RECT 9.215 14.3 13.345 14.91 ;
        RECT 9.26 16.32 9.46 17.04 ;
        RECT 9.635 9.265 11.485 10.82 ;
        RECT 9.74 29.725 9.94 30.445 ;
        RECT 9.815 9.265 11.305 10.82 ;
        RECT 10.22 11.05 10.42 11.77 ;
        RECT 11.18 8.32 11.38 9.04 ;
        RECT 12.575 32.06 23.905 32.67 ;
        RECT 12.575 36.145 15.145 37.7 ;
        RECT 13.1 21.425 13.3 22.145 ;
        RECT 13.475 22.37 15.325 23.925 ;
        RECT 13.475 36.145 15.325 37.7 ;
        RECT 13.535 15.26 22.945 15.87 ;
        RECT 13.535 22.37 15.145 23.925 ;
        RECT 14.06 24.155 14.26 24.875 ;
        RECT 14.54 44.645 14.74 45.365 ;
        RECT 15.02 42.465 15.22 43.185 ;
        RECT 15.98 37.93 16.18 38.65 ;
        RECT 16.46 35.2 16.66 35.92 ;
        RECT 16.94 2.9 17.14 5.74 ;
        RECT 16.94 8.32 17.14 9.04 ;
        RECT 17.315 9.265 19.165 10.82 ;
        RECT 17.42 44.87 17.62 45.59 ;
        RECT 17.495 9.265 19.105 10.82 ;
        RECT 17.855 14.3 19.105 14.91 ;
        RECT 17.9 42.24 18.1 42.96 ;
        RECT 18.38 11.05 18.58 11.77 ;
        RECT 19.82 35.2 20.02 35.92 ;
        RECT 20.3 37.93 20.5 38.65 ;
        RECT 20.78 42.465 20.98 43.185 ;
        RECT 21.155 22.37 23.005 23.925 ;
        RECT 21.155 36.145 23.005 37.7 ;
        RECT 21.26 44.645 21.46 45.365 ;
        RECT 21.335 22.37 22.945 23.925 ;
        RECT 21.335 36.145 23.905 37.7 ;
        RECT 22.22 24.155 22.42 24.875 ;
        RECT 23.135 14.3 27.265 14.91 ;
        RECT 23.18 21.425 23.38 22.145 ;
        RECT 24.995 9.265 26.845 10.82 ;
        RECT 25.1 8.32 25.3 9.04 ;
        RECT 25.175 9.265 26.665 10.82 ;
        RECT 26.06 11.05 26.26 11.77 ;
        RECT 26.54 29.725 26.74 30.445 ;
        RECT 27.02 16.32 27.22 17.04 ;
        RECT 28.835 36.145 30.685 37.7 ;
        RECT 28.94 35.2 29.14 35.92 ;
        RECT 29.015 36.145 30.625 37.7 ;
        RECT 29.42 23.43 29.62 24.15 ;
        RECT 29.9 37.93 30.1 38.65 ;
        RECT 30.86 10.325 31.06 11.045 ;
        RECT 34.7 37.205 34.9 37.925 ;
      LAYER Metal3 ;
        RECT 1.1 4.175 1.3 37.905 ;
        RECT 5.42 4.175 5.62 11.025 ;
        RECT 5.9 31.055 6.1 37.685 ;
        RECT 6.38 37.93 6.58 41.425 ;
        RECT 6.86 4.175 7.06 24.13 ;
        RECT 7.34 32.975 7.54 35.92 ;
        RECT 9.26 14.255 9.46 17.04 ;
        RECT 9.74 4.175 9.94 30.425 ;
        RECT 10.22 11.05 10.42 47.665 ;
        RECT 10.7 9.285 10.9 14.955 ;
        RECT 11.18 6.095 11.38 9.04 ;
        RECT 12.62 32.015 12.82 37.685 ;
        RECT 13.1 14.255 13.3 22.145 ;
        RECT 13.58 15.215 13.78 23.91 ;
        RECT 14.06 24.155 14.26 31.755 ;
        RECT 14.54 41.135 14.74 45.345 ;
        RECT 15.02 42.485 15.22 47.665 ;
        RECT 15.98 37.93 16.18 41.425 ;
        RECT 16.46 35.22 16.66 41.905 ;
        RECT 16.94 1.775 17.14 3.6 ;
        RECT 16.94 5.04 17.14 9.04 ;
        RECT 17.42 4.175 17.62 45.57 ;
        RECT 17.9 14.255 18.1 42.96 ;
        RECT 18.38 11.05 18.58 15.915 ;
        RECT 18.86 9.285 19.06 14.955 ;
        RECT 19.82 35.22 20.02 41.425 ;
        RECT 20.3 37.93 20.5 41.905 ;
        RECT 20.78 42.485 20.98 47.665 ;
        RECT 21.26 41.615 21.46 45.345 ;
        RECT 22.22 24.155 22.42 32.715 ;
        RECT 22.7 15.215 22.9 23.91 ;
        RECT 23.18 14.255 23.38 22.145 ;
        RECT 23.66 32.015 23.86 37.685 ;
        RECT 25.1 6.095 25.3 9.04 ;
        RECT 25.58 9.285 25.78 14.955 ;
        RECT 26.06 11.05 26.26 47.665 ;
        RECT 26.54 4.175 26.74 30.425 ;
        RECT 27.02 14.255 27.22 17.04 ;
        RECT 28.94 32.975 29.14 35.92 ;
        RECT 29.42 4.175 29.62 24.13 ;
        RECT 29.9 37.93 30.1 41.905 ;
        RECT 30.38 31.055 30.58 37.685 ;
        RECT 30.86 4.175 31.06 11.025 ;
        RECT 34.7 4.175 34.9 37.905 ;
  END
END irb_cml_latch

END LIBRARY
