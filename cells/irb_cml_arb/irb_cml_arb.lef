VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irb_cml_arb
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN irb_cml_arb 0 0 ;
  SIZE 36.48 BY 49.14 ;
  SYMMETRY X Y ;
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 30.335 22.28 36.48 22.48 ;
    END
  END A_N
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 22.28 6.145 22.48 ;
    END
  END A_P
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 4.7 11.425 4.9 ;
    END
  END B_N
  PIN B_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 25.055 4.7 36.48 4.9 ;
    END
  END B_P
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 30.35 24.865 30.55 ;
    END
  END Q_N
  PIN Q_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.615 30.83 36.48 31.03 ;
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
        RECT 0 46.495 36.48 47.455 ;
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
        RECT 0.68 26.115 2.2 26.715 ;
        RECT 4.52 8.535 6.04 9.135 ;
        RECT 5.745 24.93 7.695 25.17 ;
        RECT 5.795 27.2 7.645 27.44 ;
        RECT 6.37 25.405 7.07 26.96 ;
        RECT 8.36 17.085 9.88 17.685 ;
        RECT 9.585 7.35 11.535 7.59 ;
        RECT 9.635 9.62 11.485 9.86 ;
        RECT 10.21 7.825 10.91 9.38 ;
        RECT 11.615 24.93 15.375 25.17 ;
        RECT 12.095 27.2 15.325 27.44 ;
        RECT 12.575 39.15 13.68 39.45 ;
        RECT 12.72 37.49 13.68 37.79 ;
        RECT 12.72 39.15 13.68 39.45 ;
        RECT 13.425 15.9 15.375 16.14 ;
        RECT 13.425 15.9 16.705 16.14 ;
        RECT 13.425 24.93 15.375 25.17 ;
        RECT 13.475 18.17 15.325 18.41 ;
        RECT 13.475 27.2 15.325 27.44 ;
        RECT 14.05 16.375 14.75 17.93 ;
        RECT 14.05 25.405 14.75 26.96 ;
        RECT 14.975 31.88 15.59 32.18 ;
        RECT 15.13 31.88 15.59 32.18 ;
        RECT 15.13 44.765 15.59 45.065 ;
        RECT 15.13 44.765 15.745 45.065 ;
        RECT 15.935 7.35 19.215 7.59 ;
        RECT 17.02 37.265 18.98 37.565 ;
        RECT 17.02 39.375 18.98 39.675 ;
        RECT 17.265 7.35 19.215 7.59 ;
        RECT 17.315 9.62 19.165 9.86 ;
        RECT 17.89 7.825 18.59 9.38 ;
        RECT 19.775 15.9 23.055 16.14 ;
        RECT 20.255 44.765 20.87 45.065 ;
        RECT 20.41 31.88 20.87 32.18 ;
        RECT 20.41 31.88 21.025 32.18 ;
        RECT 20.41 44.765 20.87 45.065 ;
        RECT 21.105 15.9 23.055 16.14 ;
        RECT 21.105 24.93 23.055 25.17 ;
        RECT 21.105 24.93 24.865 25.17 ;
        RECT 21.155 18.17 23.005 18.41 ;
        RECT 21.155 27.2 23.005 27.44 ;
        RECT 21.155 27.2 24.385 27.44 ;
        RECT 21.73 16.375 22.43 17.93 ;
        RECT 21.73 25.405 22.43 26.96 ;
        RECT 22.32 37.49 23.28 37.79 ;
        RECT 22.32 39.15 23.28 39.45 ;
        RECT 22.32 39.15 23.425 39.45 ;
        RECT 24.945 7.35 26.895 7.59 ;
        RECT 24.995 9.62 26.845 9.86 ;
        RECT 25.57 7.825 26.27 9.38 ;
        RECT 26.6 17.085 28.12 17.685 ;
        RECT 28.785 24.93 30.735 25.17 ;
        RECT 28.835 27.2 30.685 27.44 ;
        RECT 29.41 25.405 30.11 26.96 ;
        RECT 30.44 8.535 31.96 9.135 ;
        RECT 34.28 26.115 35.8 26.715 ;
      LAYER Metal2 ;
        RECT 1.1 2.35 1.3 4.37 ;
        RECT 1.1 26.465 1.3 27.185 ;
        RECT 5.42 2.35 5.62 4.37 ;
        RECT 5.42 8.885 5.62 9.605 ;
        RECT 5.795 25.405 7.645 26.96 ;
        RECT 5.9 24.46 6.1 25.18 ;
        RECT 5.975 25.405 7.465 26.96 ;
        RECT 6.38 27.19 6.58 27.91 ;
        RECT 6.815 21.32 29.665 21.52 ;
        RECT 8.78 2.35 8.98 4.37 ;
        RECT 8.78 17.435 8.98 18.155 ;
        RECT 9.635 7.825 11.485 9.38 ;
        RECT 9.815 7.825 11.305 9.38 ;
        RECT 10.22 9.61 10.42 10.33 ;
        RECT 10.655 12.77 16.705 12.97 ;
        RECT 11.18 6.88 11.38 7.6 ;
        RECT 11.66 24.46 11.86 25.18 ;
        RECT 12.14 27.19 12.34 27.91 ;
        RECT 12.62 39.2 12.82 39.92 ;
        RECT 13.1 37.02 13.3 37.74 ;
        RECT 13.475 16.375 15.325 17.93 ;
        RECT 13.475 25.405 15.325 26.96 ;
        RECT 13.655 16.375 15.145 17.93 ;
        RECT 13.655 25.405 17.185 26.96 ;
        RECT 14.06 18.16 14.26 18.88 ;
        RECT 14.495 13.25 21.985 13.45 ;
        RECT 15.02 31.41 15.22 32.13 ;
        RECT 15.5 2.35 15.7 4.37 ;
        RECT 15.5 44.815 15.7 45.535 ;
        RECT 15.98 6.88 16.18 7.6 ;
        RECT 16.46 15.43 16.66 16.15 ;
        RECT 16.895 21.8 22.465 22 ;
        RECT 17.315 7.825 19.165 9.38 ;
        RECT 17.42 2.35 17.62 4.37 ;
        RECT 17.42 39.425 17.62 40.145 ;
        RECT 17.495 7.825 19.105 9.38 ;
        RECT 17.855 12.77 19.105 12.97 ;
        RECT 17.9 36.795 18.1 37.515 ;
        RECT 18.38 9.61 18.58 10.33 ;
        RECT 19.295 25.405 22.825 26.96 ;
        RECT 19.775 12.77 25.825 12.97 ;
        RECT 19.82 15.43 20.02 16.15 ;
        RECT 20.3 2.35 20.5 4.37 ;
        RECT 20.3 44.815 20.5 45.535 ;
        RECT 20.78 31.41 20.98 32.13 ;
        RECT 21.155 16.375 23.005 17.93 ;
        RECT 21.155 25.405 23.005 26.96 ;
        RECT 21.335 16.375 22.825 17.93 ;
        RECT 22.22 18.16 22.42 18.88 ;
        RECT 22.7 37.02 22.9 37.74 ;
        RECT 23.18 39.2 23.38 39.92 ;
        RECT 24.14 27.19 24.34 27.91 ;
        RECT 24.62 24.46 24.82 25.18 ;
        RECT 24.995 7.825 26.845 9.38 ;
        RECT 25.1 6.88 25.3 7.6 ;
        RECT 25.175 7.825 26.665 9.38 ;
        RECT 26.06 9.61 26.26 10.33 ;
        RECT 27.02 2.35 27.22 4.37 ;
        RECT 27.02 17.435 27.22 18.155 ;
        RECT 28.835 25.405 30.685 26.96 ;
        RECT 29.015 25.405 30.505 26.96 ;
        RECT 29.9 27.19 30.1 27.91 ;
        RECT 30.38 24.46 30.58 25.18 ;
        RECT 30.86 2.35 31.06 4.37 ;
        RECT 30.86 8.885 31.06 9.605 ;
        RECT 34.7 2.35 34.9 4.37 ;
        RECT 34.7 26.465 34.9 27.185 ;
      LAYER Metal3 ;
        RECT 1.1 1.295 1.3 2.64 ;
        RECT 1.1 4.08 1.3 27.185 ;
        RECT 5.42 1.295 5.62 2.64 ;
        RECT 5.42 4.08 5.62 9.605 ;
        RECT 5.9 22.235 6.1 24.75 ;
        RECT 6.38 27.62 6.58 30.595 ;
        RECT 6.86 21.275 7.06 26.33 ;
        RECT 8.78 1.295 8.98 2.64 ;
        RECT 8.78 4.08 8.98 18.155 ;
        RECT 10.22 10.04 10.42 47.12 ;
        RECT 10.7 8.46 10.9 13.015 ;
        RECT 11.18 4.655 11.38 7.17 ;
        RECT 11.66 24.46 11.86 31.075 ;
        RECT 12.14 27.62 12.34 30.595 ;
        RECT 12.62 30.305 12.82 39.92 ;
        RECT 13.1 37.02 13.3 47.12 ;
        RECT 14.06 18.59 14.26 21.565 ;
        RECT 14.54 13.205 14.74 17.3 ;
        RECT 15.02 12.725 15.22 31.7 ;
        RECT 15.5 1.295 15.7 2.64 ;
        RECT 15.5 4.08 15.7 45.535 ;
        RECT 15.98 3.215 16.18 7.17 ;
        RECT 16.46 12.725 16.66 15.72 ;
        RECT 16.94 21.755 17.14 26.33 ;
        RECT 17.42 1.295 17.62 2.64 ;
        RECT 17.42 4.08 17.62 40.145 ;
        RECT 17.9 12.725 18.1 37.085 ;
        RECT 18.38 10.04 18.58 13.495 ;
        RECT 18.86 8.46 19.06 13.015 ;
        RECT 19.34 21.755 19.54 26.33 ;
        RECT 19.82 12.725 20.02 15.72 ;
        RECT 20.3 1.295 20.5 2.64 ;
        RECT 20.3 4.08 20.5 45.535 ;
        RECT 20.78 12.725 20.98 31.7 ;
        RECT 21.74 13.205 21.94 17.3 ;
        RECT 22.22 18.59 22.42 22.045 ;
        RECT 22.7 37.02 22.9 47.12 ;
        RECT 23.18 30.785 23.38 39.92 ;
        RECT 24.14 27.62 24.34 31.075 ;
        RECT 24.62 24.46 24.82 30.595 ;
        RECT 25.1 4.655 25.3 7.17 ;
        RECT 25.58 8.46 25.78 13.015 ;
        RECT 26.06 10.04 26.26 47.12 ;
        RECT 27.02 1.295 27.22 2.64 ;
        RECT 27.02 4.08 27.22 18.155 ;
        RECT 29.42 21.275 29.62 26.33 ;
        RECT 29.9 27.62 30.1 31.075 ;
        RECT 30.38 22.235 30.58 24.75 ;
        RECT 30.86 1.295 31.06 2.64 ;
        RECT 30.86 4.08 31.06 9.605 ;
        RECT 34.7 1.295 34.9 2.64 ;
        RECT 34.7 4.08 34.9 27.185 ;
  END
END irb_cml_arb

END LIBRARY
