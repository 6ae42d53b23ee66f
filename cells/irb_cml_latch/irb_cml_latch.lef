VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irb_cml_latch
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN irb_cml_latch 0 0 ;
  SIZE 36.48 BY 49.14 ;
  SYMMETRY X Y ;
  PIN CLK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 25.055 6.14 36.48 6.34 ;
    END
  END CLK_N
  PIN CLK_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 6.14 11.425 6.34 ;
    END
  END CLK_P
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.895 32.655 36.48 32.855 ;
    END
  END D_N
  PIN D_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 32.655 7.585 32.855 ;
    END
  END D_P
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 40.725 20.065 40.925 ;
    END
  END Q_N
  PIN Q_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.415 41.205 36.48 41.405 ;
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
        RECT 0 46.575 36.48 47.535 ;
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
        RECT 0.68 36.49 2.2 37.09 ;
        RECT 1.055 37.09 1.345 37.54 ;
        RECT 4.52 9.975 6.04 10.575 ;
        RECT 5.375 10.575 5.665 11.025 ;
        RECT 5.745 35.305 7.695 35.545 ;
        RECT 5.795 37.575 7.645 37.815 ;
        RECT 6.335 37.815 6.625 38.265 ;
        RECT 6.37 35.78 7.07 37.335 ;
        RECT 6.44 22.99 7.96 23.59 ;
        RECT 6.815 23.59 7.105 24.04 ;
        RECT 7.295 34.855 7.585 35.305 ;
        RECT 9.215 16.25 9.505 16.7 ;
        RECT 9.215 16.7 9.83 17 ;
        RECT 9.37 16.7 9.83 17 ;
        RECT 9.37 29.585 9.83 29.885 ;
        RECT 9.37 29.585 9.985 29.885 ;
        RECT 9.585 8.79 11.535 9.03 ;
        RECT 9.635 11.06 11.485 11.3 ;
        RECT 9.695 29.885 9.985 30.335 ;
        RECT 10.175 11.3 10.465 11.75 ;
        RECT 10.21 9.265 10.91 10.82 ;
        RECT 11.135 8.34 11.425 8.79 ;
        RECT 13.055 21.355 13.345 21.805 ;
        RECT 13.055 21.805 15.375 22.045 ;
        RECT 13.425 21.805 15.375 22.045 ;
        RECT 13.425 35.305 15.375 35.545 ;
        RECT 13.425 35.305 16.705 35.545 ;
        RECT 13.475 24.075 15.325 24.315 ;
        RECT 13.475 37.575 15.325 37.815 ;
        RECT 13.475 37.575 16.225 37.815 ;
        RECT 14.015 24.315 14.305 24.765 ;
        RECT 14.05 22.28 14.75 23.835 ;
        RECT 14.05 35.78 14.75 37.335 ;
        RECT 14.495 44.14 15.6 44.44 ;
        RECT 14.495 44.44 14.785 44.89 ;
        RECT 14.64 42.48 15.6 42.78 ;
        RECT 14.64 44.14 15.6 44.44 ;
        RECT 14.975 42.03 15.265 42.48 ;
        RECT 15.935 37.815 16.225 38.265 ;
        RECT 16.415 34.855 16.705 35.305 ;
        RECT 16.895 8.34 17.185 8.79 ;
        RECT 16.895 8.79 19.215 9.03 ;
        RECT 17.02 42.255 18.98 42.555 ;
        RECT 17.02 44.365 18.98 44.665 ;
        RECT 17.265 8.79 19.215 9.03 ;
        RECT 17.315 11.06 19.165 11.3 ;
        RECT 17.375 44.665 17.665 45.115 ;
        RECT 17.855 41.805 18.145 42.255 ;
        RECT 17.89 9.265 18.59 10.82 ;
        RECT 18.335 11.3 18.625 11.75 ;
        RECT 19.775 34.855 20.065 35.305 ;
        RECT 19.775 35.305 23.055 35.545 ;
        RECT 20.255 37.575 23.005 37.815 ;
        RECT 20.255 37.815 20.545 38.265 ;
        RECT 20.4 42.48 21.36 42.78 ;
        RECT 20.4 44.14 21.36 44.44 ;
        RECT 20.4 44.14 21.505 44.44 ;
        RECT 20.735 42.03 21.025 42.48 ;
        RECT 21.105 21.805 23.055 22.045 ;
        RECT 21.105 21.805 23.425 22.045 ;
        RECT 21.105 35.305 23.055 35.545 ;
        RECT 21.155 24.075 23.005 24.315 ;
        RECT 21.155 37.575 23.005 37.815 ;
        RECT 21.215 44.44 21.505 44.89 ;
        RECT 21.73 22.28 22.43 23.835 ;
        RECT 21.73 35.78 22.43 37.335 ;
        RECT 22.175 24.315 22.465 24.765 ;
        RECT 23.135 21.355 23.425 21.805 ;
        RECT 24.945 8.79 26.895 9.03 ;
        RECT 24.995 11.06 26.845 11.3 ;
        RECT 25.055 8.34 25.345 8.79 ;
        RECT 25.57 9.265 26.27 10.82 ;
        RECT 26.015 11.3 26.305 11.75 ;
        RECT 26.495 29.585 27.11 29.885 ;
        RECT 26.495 29.885 26.785 30.335 ;
        RECT 26.65 16.7 27.11 17 ;
        RECT 26.65 16.7 27.265 17 ;
        RECT 26.65 29.585 27.11 29.885 ;
        RECT 26.975 16.25 27.265 16.7 ;
        RECT 28.52 22.99 30.04 23.59 ;
        RECT 28.785 35.305 30.735 35.545 ;
        RECT 28.835 37.575 30.685 37.815 ;
        RECT 28.895 34.855 29.185 35.305 ;
        RECT 29.375 23.59 29.665 24.04 ;
        RECT 29.41 35.78 30.11 37.335 ;
        RECT 29.855 37.815 30.145 38.265 ;
        RECT 30.44 9.975 31.96 10.575 ;
        RECT 30.815 10.575 31.105 11.025 ;
        RECT 34.28 36.49 35.8 37.09 ;
        RECT 34.655 37.09 34.945 37.54 ;
      LAYER Metal2 ;
        RECT 1.1 2.9 1.3 5.74 ;
        RECT 1.1 36.84 1.3 37.56 ;
        RECT 5.42 2.9 5.62 5.74 ;
        RECT 5.42 10.325 5.62 11.045 ;
        RECT 5.795 35.78 7.645 37.335 ;
        RECT 5.855 30.735 30.625 31.345 ;
        RECT 5.855 35.78 7.465 37.335 ;
        RECT 6.38 37.565 6.58 38.285 ;
        RECT 6.86 2.9 7.06 5.74 ;
        RECT 6.86 23.34 7.06 24.06 ;
        RECT 7.34 34.835 7.54 35.555 ;
        RECT 9.215 14.21 13.345 14.82 ;
        RECT 9.26 16.23 9.46 16.95 ;
        RECT 9.635 9.265 11.485 10.82 ;
        RECT 9.74 2.9 9.94 5.74 ;
        RECT 9.74 29.635 9.94 30.355 ;
        RECT 9.815 9.265 11.305 10.82 ;
        RECT 10.22 11.05 10.42 11.77 ;
        RECT 11.18 8.32 11.38 9.04 ;
        RECT 12.575 31.695 23.905 32.305 ;
        RECT 12.575 35.78 15.145 37.335 ;
        RECT 13.1 21.335 13.3 22.055 ;
        RECT 13.475 22.28 15.325 23.835 ;
        RECT 13.475 35.78 15.325 37.335 ;
        RECT 13.535 15.17 22.945 15.78 ;
        RECT 13.535 22.28 15.145 23.835 ;
        RECT 14.06 24.065 14.26 24.785 ;
        RECT 14.54 44.19 14.74 44.91 ;
        RECT 15.02 42.01 15.22 42.73 ;
        RECT 15.98 37.565 16.18 38.285 ;
        RECT 16.46 34.835 16.66 35.555 ;
        RECT 16.94 8.32 17.14 9.04 ;
        RECT 17.315 9.265 19.165 10.82 ;
        RECT 17.42 2.9 17.62 5.74 ;
        RECT 17.42 44.415 17.62 45.135 ;
        RECT 17.495 9.265 19.105 10.82 ;
        RECT 17.855 14.21 19.105 14.82 ;
        RECT 17.9 41.785 18.1 42.505 ;
        RECT 18.38 11.05 18.58 11.77 ;
        RECT 19.82 34.835 20.02 35.555 ;
        RECT 20.3 37.565 20.5 38.285 ;
        RECT 20.78 42.01 20.98 42.73 ;
        RECT 21.155 22.28 23.005 23.835 ;
        RECT 21.155 35.78 23.005 37.335 ;
        RECT 21.26 44.19 21.46 44.91 ;
        RECT 21.335 22.28 22.945 23.835 ;
        RECT 21.335 35.78 23.905 37.335 ;
        RECT 22.22 24.065 22.42 24.785 ;
        RECT 23.135 14.21 27.265 14.82 ;
        RECT 23.18 21.335 23.38 22.055 ;
        RECT 24.995 9.265 26.845 10.82 ;
        RECT 25.1 8.32 25.3 9.04 ;
        RECT 25.175 9.265 26.665 10.82 ;
        RECT 26.06 11.05 26.26 11.77 ;
        RECT 26.54 2.9 26.74 5.74 ;
        RECT 26.54 29.635 26.74 30.355 ;
        RECT 27.02 16.23 27.22 16.95 ;
        RECT 28.835 35.78 30.685 37.335 ;
        RECT 28.94 34.835 29.14 35.555 ;
        RECT 29.015 35.78 30.625 37.335 ;
        RECT 29.42 2.9 29.62 5.74 ;
        RECT 29.42 23.34 29.62 24.06 ;
        RECT 29.9 37.565 30.1 38.285 ;
        RECT 30.86 2.9 31.06 5.74 ;
        RECT 30.86 10.325 31.06 11.045 ;
        RECT 34.7 2.9 34.9 5.74 ;
        RECT 34.7 36.84 34.9 37.56 ;
      LAYER Metal3 ;
        RECT 1.1 1.775 1.3 3.6 ;
        RECT 1.1 5.04 1.3 37.54 ;
        RECT 5.42 1.775 5.62 3.6 ;
        RECT 5.42 5.04 5.62 11.025 ;
        RECT 5.9 30.69 6.1 37.32 ;
        RECT 6.38 37.565 6.58 40.97 ;
        RECT 6.86 1.775 7.06 3.6 ;
        RECT 6.86 5.04 7.06 24.04 ;
        RECT 7.34 32.61 7.54 35.555 ;
        RECT 9.26 14.165 9.46 16.95 ;
        RECT 9.74 1.775 9.94 3.6 ;
        RECT 9.74 5.04 9.94 30.335 ;
        RECT 10.22 11.05 10.42 47.2 ;
        RECT 10.7 9.285 10.9 14.865 ;
        RECT 11.18 6.095 11.38 9.04 ;
        RECT 12.62 31.65 12.82 37.32 ;
        RECT 13.1 14.165 13.3 22.055 ;
        RECT 13.58 15.125 13.78 23.82 ;
        RECT 14.06 24.065 14.26 31.39 ;
        RECT 14.54 40.68 14.74 44.89 ;
        RECT 15.02 42.03 15.22 47.2 ;
        RECT 15.98 37.565 16.18 40.97 ;
        RECT 16.46 34.855 16.66 41.45 ;
        RECT 16.94 4.175 17.14 9.04 ;
        RECT 17.42 1.775 17.62 3.6 ;
        RECT 17.42 5.04 17.62 45.115 ;
        RECT 17.9 14.165 18.1 42.505 ;
        RECT 18.38 11.05 18.58 15.825 ;
        RECT 18.86 9.285 19.06 14.865 ;
        RECT 19.82 34.855 20.02 40.97 ;
        RECT 20.3 37.565 20.5 41.45 ;
        RECT 20.78 42.03 20.98 47.2 ;
        RECT 21.26 41.16 21.46 44.89 ;
        RECT 22.22 24.065 22.42 32.35 ;
        RECT 22.7 15.125 22.9 23.82 ;
        RECT 23.18 14.165 23.38 22.055 ;
        RECT 23.66 31.65 23.86 37.32 ;
        RECT 25.1 6.095 25.3 9.04 ;
        RECT 25.58 9.285 25.78 14.865 ;
        RECT 26.06 11.05 26.26 47.2 ;
        RECT 26.54 1.775 26.74 3.6 ;
        RECT 26.54 5.04 26.74 30.335 ;
        RECT 27.02 14.165 27.22 16.95 ;
        RECT 28.94 32.61 29.14 35.555 ;
        RECT 29.42 1.775 29.62 3.6 ;
        RECT 29.42 5.04 29.62 24.04 ;
        RECT 29.9 37.565 30.1 41.45 ;
        RECT 30.38 30.69 30.58 37.32 ;
        RECT 30.86 1.775 31.06 3.6 ;
        RECT 30.86 5.04 31.06 11.025 ;
        RECT 34.7 1.775 34.9 3.6 ;
        RECT 34.7 5.04 34.9 37.54 ;
  END
END irb_cml_latch

END LIBRARY
