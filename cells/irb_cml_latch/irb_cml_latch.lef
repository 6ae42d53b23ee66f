VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irb_cml_latch
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN irb_cml_latch 0 0 ;
  SIZE 36.48 BY 45.36 ;
  SYMMETRY X Y ;
  PIN CLK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 25.055 4.7 36.48 4.9 ;
    END
  END CLK_N
  PIN CLK_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 4.7 11.425 4.9 ;
    END
  END CLK_P
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.895 29.295 36.48 29.495 ;
    END
  END D_N
  PIN D_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 29.295 7.585 29.495 ;
    END
  END D_P
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 37.365 20.065 37.565 ;
    END
  END Q_N
  PIN Q_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.415 37.845 36.48 38.045 ;
    END
  END Q_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.88 36.48 3.84 ;
    END
  END VBIAS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 42.735 36.48 43.695 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.96 36.48 1.92 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.68 33.13 2.2 33.73 ;
        RECT 4.52 8.535 6.04 9.135 ;
        RECT 5.745 31.945 7.695 32.185 ;
        RECT 5.795 34.215 7.645 34.455 ;
        RECT 6.37 32.42 7.07 33.975 ;
        RECT 6.44 20.59 7.96 21.19 ;
        RECT 9.215 14.3 9.83 14.6 ;
        RECT 9.37 14.3 9.83 14.6 ;
        RECT 9.37 27.185 9.83 27.485 ;
        RECT 9.37 27.185 9.985 27.485 ;
        RECT 9.585 7.35 11.535 7.59 ;
        RECT 9.635 9.62 11.485 9.86 ;
        RECT 10.21 7.825 10.91 9.38 ;
        RECT 13.055 19.405 15.375 19.645 ;
        RECT 13.425 19.405 15.375 19.645 ;
        RECT 13.425 31.945 15.375 32.185 ;
        RECT 13.425 31.945 16.705 32.185 ;
        RECT 13.475 21.675 15.325 21.915 ;
        RECT 13.475 34.215 15.325 34.455 ;
        RECT 13.475 34.215 16.225 34.455 ;
        RECT 14.05 19.88 14.75 21.435 ;
        RECT 14.05 32.42 14.75 33.975 ;
        RECT 14.495 40.78 15.6 41.08 ;
        RECT 14.64 39.12 15.6 39.42 ;
        RECT 14.64 40.78 15.6 41.08 ;
        RECT 16.895 7.35 19.215 7.59 ;
        RECT 17.02 38.895 18.98 39.195 ;
        RECT 17.02 41.005 18.98 41.305 ;
        RECT 17.265 7.35 19.215 7.59 ;
        RECT 17.315 9.62 19.165 9.86 ;
        RECT 17.89 7.825 18.59 9.38 ;
        RECT 19.775 31.945 23.055 32.185 ;
        RECT 20.255 34.215 23.005 34.455 ;
        RECT 20.4 39.12 21.36 39.42 ;
        RECT 20.4 40.78 21.36 41.08 ;
        RECT 20.4 40.78 21.505 41.08 ;
        RECT 21.105 19.405 23.055 19.645 ;
        RECT 21.105 19.405 23.425 19.645 ;
        RECT 21.105 31.945 23.055 32.185 ;
        RECT 21.155 21.675 23.005 21.915 ;
        RECT 21.155 34.215 23.005 34.455 ;
        RECT 21.73 19.88 22.43 21.435 ;
        RECT 21.73 32.42 22.43 33.975 ;
        RECT 24.945 7.35 26.895 7.59 ;
        RECT 24.995 9.62 26.845 9.86 ;
        RECT 25.57 7.825 26.27 9.38 ;
        RECT 26.495 27.185 27.11 27.485 ;
        RECT 26.65 14.3 27.11 14.6 ;
        RECT 26.65 14.3 27.265 14.6 ;
        RECT 26.65 27.185 27.11 27.485 ;
        RECT 28.52 20.59 30.04 21.19 ;
        RECT 28.785 31.945 30.735 32.185 ;
        RECT 28.835 34.215 30.685 34.455 ;
        RECT 29.41 32.42 30.11 33.975 ;
        RECT 30.44 8.535 31.96 9.135 ;
        RECT 34.28 33.13 35.8 33.73 ;
      LAYER Metal2 ;
        RECT 1.1 2.35 1.3 4.37 ;
        RECT 1.1 33.48 1.3 34.2 ;
        RECT 5.42 2.35 5.62 4.37 ;
        RECT 5.42 8.885 5.62 9.605 ;
        RECT 5.795 32.42 7.645 33.975 ;
        RECT 5.855 28.335 30.625 28.535 ;
        RECT 5.855 32.42 7.465 33.975 ;
        RECT 6.38 34.205 6.58 34.925 ;
        RECT 6.86 2.35 7.06 4.37 ;
        RECT 6.86 20.94 7.06 21.66 ;
        RECT 7.34 31.475 7.54 32.195 ;
        RECT 9.215 12.77 13.345 12.97 ;
        RECT 9.26 13.83 9.46 14.55 ;
        RECT 9.635 7.825 11.485 9.38 ;
        RECT 9.74 2.35 9.94 4.37 ;
        RECT 9.74 27.235 9.94 27.955 ;
        RECT 9.815 7.825 11.305 9.38 ;
        RECT 10.22 9.61 10.42 10.33 ;
        RECT 11.18 6.88 11.38 7.6 ;
        RECT 12.575 28.815 23.905 29.015 ;
        RECT 12.575 32.42 15.145 33.975 ;
        RECT 13.1 18.935 13.3 19.655 ;
        RECT 13.475 19.88 15.325 21.435 ;
        RECT 13.475 32.42 15.325 33.975 ;
        RECT 13.535 13.25 22.945 13.45 ;
        RECT 13.535 19.88 15.145 21.435 ;
        RECT 14.06 21.665 14.26 22.385 ;
        RECT 14.54 40.83 14.74 41.55 ;
        RECT 15.02 38.65 15.22 39.37 ;
        RECT 15.98 34.205 16.18 34.925 ;
        RECT 16.46 31.475 16.66 32.195 ;
        RECT 16.94 6.88 17.14 7.6 ;
        RECT 17.315 7.825 19.165 9.38 ;
        RECT 17.42 2.35 17.62 4.37 ;
        RECT 17.42 41.055 17.62 41.775 ;
        RECT 17.495 7.825 19.105 9.38 ;
        RECT 17.855 12.77 19.105 12.97 ;
        RECT 17.9 38.425 18.1 39.145 ;
        RECT 18.38 9.61 18.58 10.33 ;
        RECT 19.82 31.475 20.02 32.195 ;
        RECT 20.3 34.205 20.5 34.925 ;
        RECT 20.78 38.65 20.98 39.37 ;
        RECT 21.155 19.88 23.005 21.435 ;
        RECT 21.155 32.42 23.005 33.975 ;
        RECT 21.26 40.83 21.46 41.55 ;
        RECT 21.335 19.88 22.945 21.435 ;
        RECT 21.335 32.42 23.905 33.975 ;
        RECT 22.22 21.665 22.42 22.385 ;
        RECT 23.135 12.77 27.265 12.97 ;
        RECT 23.18 18.935 23.38 19.655 ;
        RECT 24.995 7.825 26.845 9.38 ;
        RECT 25.1 6.88 25.3 7.6 ;
        RECT 25.175 7.825 26.665 9.38 ;
        RECT 26.06 9.61 26.26 10.33 ;
        RECT 26.54 2.35 26.74 4.37 ;
        RECT 26.54 27.235 26.74 27.955 ;
        RECT 27.02 13.83 27.22 14.55 ;
        RECT 28.835 32.42 30.685 33.975 ;
        RECT 28.94 31.475 29.14 32.195 ;
        RECT 29.015 32.42 30.625 33.975 ;
        RECT 29.42 2.35 29.62 4.37 ;
        RECT 29.42 20.94 29.62 21.66 ;
        RECT 29.9 34.205 30.1 34.925 ;
        RECT 30.86 2.35 31.06 4.37 ;
        RECT 30.86 8.885 31.06 9.605 ;
        RECT 34.7 2.35 34.9 4.37 ;
        RECT 34.7 33.48 34.9 34.2 ;
      LAYER Metal3 ;
        RECT 1.1 1.295 1.3 2.64 ;
        RECT 1.1 4.08 1.3 34.2 ;
        RECT 5.42 1.295 5.62 2.64 ;
        RECT 5.42 4.08 5.62 9.605 ;
        RECT 5.9 28.29 6.1 33.345 ;
        RECT 6.38 34.635 6.58 37.61 ;
        RECT 6.86 1.295 7.06 2.64 ;
        RECT 6.86 4.08 7.06 21.66 ;
        RECT 7.34 29.25 7.54 31.765 ;
        RECT 9.26 12.725 9.46 14.12 ;
        RECT 9.74 1.295 9.94 2.64 ;
        RECT 9.74 4.08 9.94 27.955 ;
        RECT 10.22 10.04 10.42 43.36 ;
        RECT 10.7 8.46 10.9 13.015 ;
        RECT 11.18 4.655 11.38 7.17 ;
        RECT 12.62 28.77 12.82 33.345 ;
        RECT 13.1 12.725 13.3 19.225 ;
        RECT 13.58 13.205 13.78 20.805 ;
        RECT 14.06 22.095 14.26 28.58 ;
        RECT 14.54 37.32 14.74 41.55 ;
        RECT 15.02 38.65 15.22 43.36 ;
        RECT 15.98 34.635 16.18 37.61 ;
        RECT 16.46 31.475 16.66 38.09 ;
        RECT 16.94 3.215 17.14 7.17 ;
        RECT 17.42 1.295 17.62 2.64 ;
        RECT 17.42 4.08 17.62 41.775 ;
        RECT 17.9 12.725 18.1 38.715 ;
        RECT 18.38 10.04 18.58 13.495 ;
        RECT 18.86 8.46 19.06 13.015 ;
        RECT 19.82 31.475 20.02 37.61 ;
        RECT 20.3 34.635 20.5 38.09 ;
        RECT 20.78 38.65 20.98 43.36 ;
        RECT 21.26 37.8 21.46 41.55 ;
        RECT 22.22 22.095 22.42 29.06 ;
        RECT 22.7 13.205 22.9 20.805 ;
        RECT 23.18 12.725 23.38 19.225 ;
        RECT 23.66 28.77 23.86 33.345 ;
        RECT 25.1 4.655 25.3 7.17 ;
        RECT 25.58 8.46 25.78 13.015 ;
        RECT 26.06 10.04 26.26 43.36 ;
        RECT 26.54 1.295 26.74 2.64 ;
        RECT 26.54 4.08 26.74 27.955 ;
        RECT 27.02 12.725 27.22 14.12 ;
        RECT 28.94 29.25 29.14 31.765 ;
        RECT 29.42 1.295 29.62 2.64 ;
        RECT 29.42 4.08 29.62 21.66 ;
        RECT 29.9 34.635 30.1 38.09 ;
        RECT 30.38 28.29 30.58 33.345 ;
        RECT 30.86 1.295 31.06 2.64 ;
        RECT 30.86 4.08 31.06 9.605 ;
        RECT 34.7 1.295 34.9 2.64 ;
        RECT 34.7 4.08 34.9 34.2 ;
  END
END irb_cml_latch

END LIBRARY
