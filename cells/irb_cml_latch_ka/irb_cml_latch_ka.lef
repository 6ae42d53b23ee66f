VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irb_cml_latch_ka
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN irb_cml_latch_ka 0 0 ;
  SIZE 36.48 BY 52.92 ;
  SYMMETRY X Y ;
  PIN CLK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 24.575 4.7 36.48 4.9 ;
    END
  END CLK_N
  PIN CLK_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 4.7 11.905 4.9 ;
    END
  END CLK_P
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 32.255 36.155 36.48 36.355 ;
    END
  END D_N
  PIN D_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 36.155 4.225 36.355 ;
    END
  END D_P
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 44.225 24.385 44.425 ;
    END
  END Q_N
  PIN Q_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.095 44.705 36.48 44.905 ;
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
        RECT 0 49.595 36.48 50.555 ;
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
        RECT 0.68 39.99 2.2 40.59 ;
        RECT 3.935 38.805 7.695 39.045 ;
        RECT 4.04 24.02 5.56 24.62 ;
        RECT 4.52 8.535 6.04 9.135 ;
        RECT 5.745 38.805 7.695 39.045 ;
        RECT 5.795 41.075 7.645 41.315 ;
        RECT 6.37 39.28 7.07 40.835 ;
        RECT 6.815 17.73 7.43 18.03 ;
        RECT 6.97 17.73 7.43 18.03 ;
        RECT 6.97 30.615 7.43 30.915 ;
        RECT 6.97 30.615 7.585 30.915 ;
        RECT 8.735 14.3 9.35 14.6 ;
        RECT 8.89 14.3 9.35 14.6 ;
        RECT 8.89 34.045 9.35 34.345 ;
        RECT 8.89 34.045 9.505 34.345 ;
        RECT 9.585 7.35 11.535 7.59 ;
        RECT 9.585 7.35 11.905 7.59 ;
        RECT 9.635 9.62 11.485 9.86 ;
        RECT 10.21 7.825 10.91 9.38 ;
        RECT 12.095 38.805 15.375 39.045 ;
        RECT 12.575 22.835 14.895 23.075 ;
        RECT 12.945 22.835 14.895 23.075 ;
        RECT 12.995 25.105 14.845 25.345 ;
        RECT 13.425 38.805 15.375 39.045 ;
        RECT 13.475 41.075 15.325 41.315 ;
        RECT 13.475 41.075 16.225 41.315 ;
        RECT 13.57 23.31 14.27 24.865 ;
        RECT 14.05 39.28 14.75 40.835 ;
        RECT 14.495 47.64 15.6 47.94 ;
        RECT 14.64 45.98 15.6 46.28 ;
        RECT 14.64 47.64 15.6 47.94 ;
        RECT 16.895 7.35 19.215 7.59 ;
        RECT 17.02 45.755 18.98 46.055 ;
        RECT 17.02 47.865 18.98 48.165 ;
        RECT 17.265 7.35 19.215 7.59 ;
        RECT 17.315 9.62 19.165 9.86 ;
        RECT 17.89 7.825 18.59 9.38 ;
        RECT 20.255 41.075 23.005 41.315 ;
        RECT 20.4 45.98 21.36 46.28 ;
        RECT 20.4 47.64 21.36 47.94 ;
        RECT 20.4 47.64 21.505 47.94 ;
        RECT 20.625 22.835 22.575 23.075 ;
        RECT 20.625 22.835 22.945 23.075 ;
        RECT 20.675 25.105 22.525 25.345 ;
        RECT 21.105 38.805 23.055 39.045 ;
        RECT 21.105 38.805 24.385 39.045 ;
        RECT 21.155 41.075 23.005 41.315 ;
        RECT 21.25 23.31 21.95 24.865 ;
        RECT 21.73 39.28 22.43 40.835 ;
        RECT 24.575 7.35 26.895 7.59 ;
        RECT 24.945 7.35 26.895 7.59 ;
        RECT 24.995 9.62 26.845 9.86 ;
        RECT 25.57 7.825 26.27 9.38 ;
        RECT 26.015 34.045 26.63 34.345 ;
        RECT 26.17 14.3 26.63 14.6 ;
        RECT 26.17 14.3 26.785 14.6 ;
        RECT 26.17 34.045 26.63 34.345 ;
        RECT 27.935 30.615 28.55 30.915 ;
        RECT 28.09 17.73 28.55 18.03 ;
        RECT 28.09 17.73 28.705 18.03 ;
        RECT 28.09 30.615 28.55 30.915 ;
        RECT 28.785 38.805 30.735 39.045 ;
        RECT 28.785 38.805 32.545 39.045 ;
        RECT 28.835 41.075 30.685 41.315 ;
        RECT 29.41 39.28 30.11 40.835 ;
        RECT 29.96 24.02 31.48 24.62 ;
        RECT 30.44 8.535 31.96 9.135 ;
        RECT 34.28 39.99 35.8 40.59 ;
      LAYER Metal2 ;
        RECT 1.1 2.35 1.3 4.37 ;
        RECT 1.1 40.34 1.3 41.06 ;
        RECT 3.98 38.335 4.18 39.055 ;
        RECT 4.46 2.35 4.66 4.37 ;
        RECT 4.46 24.37 4.66 25.09 ;
        RECT 4.895 35.195 31.585 35.395 ;
        RECT 4.895 39.28 7.465 40.835 ;
        RECT 5.42 2.35 5.62 4.37 ;
        RECT 5.42 8.885 5.62 9.605 ;
        RECT 5.795 39.28 7.645 40.835 ;
        RECT 6.38 41.065 6.58 41.785 ;
        RECT 6.815 12.77 12.865 12.97 ;
        RECT 6.86 17.26 7.06 17.98 ;
        RECT 7.34 2.35 7.54 4.37 ;
        RECT 7.34 30.665 7.54 31.385 ;
        RECT 8.735 13.25 26.785 13.45 ;
        RECT 8.78 13.83 8.98 14.55 ;
        RECT 9.26 34.095 9.46 34.815 ;
        RECT 9.635 7.825 11.485 9.38 ;
        RECT 9.815 7.825 11.425 9.38 ;
        RECT 10.7 9.61 10.9 10.33 ;
        RECT 11.66 6.88 11.86 7.6 ;
        RECT 12.14 38.335 12.34 39.055 ;
        RECT 12.62 22.365 12.82 23.085 ;
        RECT 12.995 23.31 14.845 24.865 ;
        RECT 13.055 23.31 14.665 24.865 ;
        RECT 13.475 39.28 15.325 40.835 ;
        RECT 13.58 25.095 13.78 25.815 ;
        RECT 13.655 39.28 16.705 40.835 ;
        RECT 14.54 47.69 14.74 48.41 ;
        RECT 15.02 45.51 15.22 46.23 ;
        RECT 15.98 41.065 16.18 41.785 ;
        RECT 16.415 35.675 26.305 35.875 ;
        RECT 16.94 6.88 17.14 7.6 ;
        RECT 17.315 7.825 19.165 9.38 ;
        RECT 17.42 2.35 17.62 4.37 ;
        RECT 17.42 47.915 17.62 48.635 ;
        RECT 17.495 7.825 19.105 9.38 ;
        RECT 17.855 12.77 19.105 12.97 ;
        RECT 17.9 45.285 18.1 46.005 ;
        RECT 18.38 9.61 18.58 10.33 ;
        RECT 19.775 39.28 22.825 40.835 ;
        RECT 20.3 41.065 20.5 41.785 ;
        RECT 20.675 23.31 22.525 24.865 ;
        RECT 20.78 45.51 20.98 46.23 ;
        RECT 20.855 23.31 22.465 24.865 ;
        RECT 21.155 39.28 23.005 40.835 ;
        RECT 21.26 47.69 21.46 48.41 ;
        RECT 21.74 25.095 21.94 25.815 ;
        RECT 22.655 12.77 28.705 12.97 ;
        RECT 22.7 22.365 22.9 23.085 ;
        RECT 24.14 38.335 24.34 39.055 ;
        RECT 24.62 6.88 24.82 7.6 ;
        RECT 24.995 7.825 26.845 9.38 ;
        RECT 25.055 7.825 26.665 9.38 ;
        RECT 25.58 9.61 25.78 10.33 ;
        RECT 26.06 34.095 26.26 34.815 ;
        RECT 26.54 13.83 26.74 14.55 ;
        RECT 27.98 2.35 28.18 4.37 ;
        RECT 27.98 30.665 28.18 31.385 ;
        RECT 28.46 17.26 28.66 17.98 ;
        RECT 28.835 39.28 30.685 40.835 ;
        RECT 29.015 39.28 31.585 40.835 ;
        RECT 29.9 41.065 30.1 41.785 ;
        RECT 30.38 2.35 30.58 4.37 ;
        RECT 30.38 24.37 30.58 25.09 ;
        RECT 30.86 2.35 31.06 4.37 ;
        RECT 30.86 8.885 31.06 9.605 ;
        RECT 32.3 38.335 32.5 39.055 ;
        RECT 34.7 2.35 34.9 4.37 ;
        RECT 34.7 40.34 34.9 41.06 ;
      LAYER Metal3 ;
        RECT 1.1 1.295 1.3 2.64 ;
        RECT 1.1 4.08 1.3 41.06 ;
        RECT 3.98 36.11 4.18 38.625 ;
        RECT 4.46 1.295 4.66 2.64 ;
        RECT 4.46 4.08 4.66 25.09 ;
        RECT 4.94 35.15 5.14 40.205 ;
        RECT 5.42 1.295 5.62 2.64 ;
        RECT 5.42 4.08 5.62 9.605 ;
        RECT 6.38 41.495 6.58 44.47 ;
        RECT 6.86 12.725 7.06 17.55 ;
        RECT 7.34 1.295 7.54 2.64 ;
        RECT 7.34 4.08 7.54 31.385 ;
        RECT 8.78 13.205 8.98 14.12 ;
        RECT 9.26 34.525 9.46 35.44 ;
        RECT 10.7 10.04 10.9 50.22 ;
        RECT 11.18 8.46 11.38 13.015 ;
        RECT 11.66 4.655 11.86 7.17 ;
        RECT 12.14 38.335 12.34 44.95 ;
        RECT 12.62 12.725 12.82 22.655 ;
        RECT 13.1 13.205 13.3 24.235 ;
        RECT 13.58 25.525 13.78 35.44 ;
        RECT 14.54 44.18 14.74 48.41 ;
        RECT 15.02 45.51 15.22 50.22 ;
        RECT 15.98 41.495 16.18 44.47 ;
        RECT 16.46 35.63 16.66 40.205 ;
        RECT 16.94 3.215 17.14 7.17 ;
        RECT 17.42 1.295 17.62 2.64 ;
        RECT 17.42 4.08 17.62 48.635 ;
        RECT 17.9 12.725 18.1 45.575 ;
        RECT 18.38 10.04 18.58 13.495 ;
        RECT 18.86 8.46 19.06 13.015 ;
        RECT 19.82 35.63 20.02 40.205 ;
        RECT 20.3 41.495 20.5 44.95 ;
        RECT 20.78 45.51 20.98 50.22 ;
        RECT 21.26 44.66 21.46 48.41 ;
        RECT 21.74 25.525 21.94 35.92 ;
        RECT 22.22 13.205 22.42 24.235 ;
        RECT 22.7 12.725 22.9 22.655 ;
        RECT 24.14 38.335 24.34 44.47 ;
        RECT 24.62 4.655 24.82 7.17 ;
        RECT 25.1 8.46 25.3 13.015 ;
        RECT 25.58 10.04 25.78 50.22 ;
        RECT 26.06 34.525 26.26 35.92 ;
        RECT 26.54 13.205 26.74 14.12 ;
        RECT 27.98 1.295 28.18 2.64 ;
        RECT 27.98 4.08 28.18 31.385 ;
        RECT 28.46 12.725 28.66 17.55 ;
        RECT 29.9 41.495 30.1 44.95 ;
        RECT 30.38 1.295 30.58 2.64 ;
        RECT 30.38 4.08 30.58 25.09 ;
        RECT 30.86 1.295 31.06 2.64 ;
        RECT 30.86 4.08 31.06 9.605 ;
        RECT 31.34 35.15 31.54 40.205 ;
        RECT 32.3 36.11 32.5 38.625 ;
        RECT 34.7 1.295 34.9 2.64 ;
        RECT 34.7 4.08 34.9 41.06 ;
  END
END irb_cml_latch_ka

END LIBRARY
