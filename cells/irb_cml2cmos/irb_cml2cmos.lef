VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irb_cml2cmos
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN irb_cml2cmos 0 0 ;
  SIZE 32.64 BY 45.36 ;
  SYMMETRY X Y ;
  PIN IN_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 24.095 2.78 32.64 2.98 ;
    END
  END IN_N
  PIN IN_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.78 8.545 2.98 ;
    END
  END IN_P
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 21.215 31.08 32.64 31.28 ;
    END
  END OUT
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 38.81 32.64 39.77 ;
    END
  END VCC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 40.73 32.64 41.69 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.96 32.64 1.92 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.535 33.31 4.21 33.61 ;
        RECT 2.015 33.84 3.905 34.14 ;
        RECT 2.12 6.615 3.64 7.215 ;
        RECT 2.975 26.18 4.21 26.48 ;
        RECT 3.32 25.21 4.84 25.81 ;
        RECT 3.32 25.21 5.665 25.81 ;
        RECT 3.455 26.71 3.905 27.01 ;
        RECT 3.745 26.71 3.905 27.01 ;
        RECT 3.745 26.71 3.905 27.24 ;
        RECT 3.745 27.24 3.905 28.24 ;
        RECT 3.745 33.84 3.905 34.14 ;
        RECT 3.745 33.84 3.905 34.37 ;
        RECT 3.745 34.37 3.905 36.37 ;
        RECT 3.83 32.13 4.33 32.73 ;
        RECT 3.83 32.13 6.625 32.73 ;
        RECT 3.85 12.38 4.31 12.68 ;
        RECT 3.85 22.51 4.31 22.81 ;
        RECT 3.85 22.51 4.705 22.81 ;
        RECT 3.95 26.18 4.21 26.48 ;
        RECT 3.95 33.31 4.21 33.61 ;
        RECT 4.255 27.24 4.415 28.24 ;
        RECT 4.255 28.24 4.415 28.77 ;
        RECT 4.255 28.47 4.415 28.77 ;
        RECT 4.255 28.47 5.185 28.77 ;
        RECT 4.255 34.37 4.415 36.37 ;
        RECT 4.255 36.37 4.415 36.9 ;
        RECT 4.255 36.6 4.415 36.9 ;
        RECT 4.255 36.6 6.145 36.9 ;
        RECT 8.255 5.43 12.015 5.67 ;
        RECT 9.215 7.7 11.965 7.94 ;
        RECT 9.695 32.13 12.49 32.73 ;
        RECT 10.065 5.43 12.015 5.67 ;
        RECT 10.115 7.7 11.965 7.94 ;
        RECT 10.175 33.84 12.83 34.14 ;
        RECT 10.655 24.71 13 25.31 ;
        RECT 10.69 5.905 11.39 7.46 ;
        RECT 11.135 26.21 12.065 26.51 ;
        RECT 11.48 24.71 13 25.31 ;
        RECT 11.615 20.54 12.47 20.84 ;
        RECT 11.65 33.84 11.81 34.37 ;
        RECT 11.65 33.84 12.83 34.14 ;
        RECT 11.65 34.37 11.81 36.37 ;
        RECT 11.855 33.31 12.625 33.61 ;
        RECT 11.855 33.31 14.305 33.61 ;
        RECT 11.905 26.21 12.065 26.51 ;
        RECT 11.905 26.21 12.065 26.74 ;
        RECT 11.905 26.74 12.065 28.74 ;
        RECT 11.99 32.13 12.49 32.73 ;
        RECT 12.01 14.35 12.47 14.65 ;
        RECT 12.01 20.54 12.47 20.84 ;
        RECT 12.11 25.68 12.37 25.98 ;
        RECT 12.11 25.68 13.345 25.98 ;
        RECT 12.16 34.37 12.32 36.37 ;
        RECT 12.16 36.37 12.32 36.9 ;
        RECT 12.16 36.6 12.32 36.9 ;
        RECT 12.16 36.6 13.825 36.9 ;
        RECT 12.415 26.74 12.575 28.74 ;
        RECT 12.415 28.74 12.575 29.27 ;
        RECT 12.415 28.97 12.575 29.27 ;
        RECT 12.415 28.97 12.865 29.27 ;
        RECT 12.67 33.84 12.83 34.37 ;
        RECT 12.67 34.37 12.83 36.37 ;
        RECT 18.335 33.31 20.53 33.61 ;
        RECT 18.815 33.84 20.225 34.14 ;
        RECT 19.295 26.18 20.53 26.48 ;
        RECT 19.64 25.21 21.16 25.81 ;
        RECT 19.64 25.21 21.985 25.81 ;
        RECT 19.775 26.71 20.225 27.01 ;
        RECT 20.065 26.71 20.225 27.01 ;
        RECT 20.065 26.71 20.225 27.24 ;
        RECT 20.065 27.24 20.225 28.24 ;
        RECT 20.065 33.84 20.225 34.14 ;
        RECT 20.065 33.84 20.225 34.37 ;
        RECT 20.065 34.37 20.225 36.37 ;
        RECT 20.15 32.13 20.65 32.73 ;
        RECT 20.15 32.13 22.945 32.73 ;
        RECT 20.17 14.35 20.63 14.65 ;
        RECT 20.17 20.54 20.63 20.84 ;
        RECT 20.17 20.54 21.025 20.84 ;
        RECT 20.27 26.18 20.53 26.48 ;
        RECT 20.27 33.31 20.53 33.61 ;
        RECT 20.575 27.24 20.735 28.24 ;
        RECT 20.575 28.24 20.735 28.77 ;
        RECT 20.575 28.47 20.735 28.77 ;
        RECT 20.575 28.47 21.505 28.77 ;
        RECT 20.575 34.37 20.735 36.37 ;
        RECT 20.575 36.37 20.735 36.9 ;
        RECT 20.575 36.6 20.735 36.9 ;
        RECT 20.575 36.6 22.465 36.9 ;
        RECT 20.625 5.43 22.575 5.67 ;
        RECT 20.625 5.43 24.385 5.67 ;
        RECT 20.675 7.7 22.525 7.94 ;
        RECT 20.675 7.7 23.425 7.94 ;
        RECT 21.25 5.905 21.95 7.46 ;
        RECT 26.015 32.13 28.81 32.73 ;
        RECT 26.495 36.6 28.385 36.9 ;
        RECT 26.975 25.21 29.32 25.81 ;
        RECT 27.455 28.47 28.385 28.77 ;
        RECT 27.8 25.21 29.32 25.81 ;
        RECT 27.935 22.51 28.79 22.81 ;
        RECT 28.225 27.24 28.385 28.24 ;
        RECT 28.225 28.24 28.385 28.77 ;
        RECT 28.225 28.47 28.385 28.77 ;
        RECT 28.225 34.37 28.385 36.37 ;
        RECT 28.225 36.37 28.385 36.9 ;
        RECT 28.225 36.6 28.385 36.9 ;
        RECT 28.31 32.13 28.81 32.73 ;
        RECT 28.33 12.38 28.79 12.68 ;
        RECT 28.33 22.51 28.79 22.81 ;
        RECT 28.43 26.18 28.69 26.48 ;
        RECT 28.43 26.18 29.665 26.48 ;
        RECT 28.43 33.31 28.69 33.61 ;
        RECT 28.43 33.31 31.105 33.61 ;
        RECT 28.735 26.71 28.895 27.01 ;
        RECT 28.735 26.71 28.895 27.24 ;
        RECT 28.735 26.71 29.185 27.01 ;
        RECT 28.735 27.24 28.895 28.24 ;
        RECT 28.735 33.84 28.895 34.14 ;
        RECT 28.735 33.84 28.895 34.37 ;
        RECT 28.735 33.84 30.625 34.14 ;
        RECT 28.735 34.37 28.895 36.37 ;
        RECT 29 6.615 30.52 7.215 ;
      LAYER Metal2 ;
        RECT 1.535 23.66 12.385 23.86 ;
        RECT 1.58 32.84 1.78 33.56 ;
        RECT 2.015 37.75 30.625 37.95 ;
        RECT 2.06 33.37 2.26 34.09 ;
        RECT 2.54 6.965 2.74 7.685 ;
        RECT 3.02 25.71 3.22 26.43 ;
        RECT 3.455 30.12 29.185 30.32 ;
        RECT 3.5 26.24 3.7 26.96 ;
        RECT 3.935 10.85 23.905 11.05 ;
        RECT 3.98 11.91 4.18 12.63 ;
        RECT 4.46 22.56 4.66 23.28 ;
        RECT 4.895 30.6 14.305 30.8 ;
        RECT 4.94 28.52 5.14 29.24 ;
        RECT 5.42 24.74 5.62 25.46 ;
        RECT 5.9 36.65 6.1 37.37 ;
        RECT 6.38 31.66 6.58 32.38 ;
        RECT 6.38 38.28 6.58 40.3 ;
        RECT 8.3 4.96 8.5 5.68 ;
        RECT 8.735 5.905 11.785 7.46 ;
        RECT 8.735 11.33 28.705 11.53 ;
        RECT 9.26 7.69 9.46 8.41 ;
        RECT 9.74 31.66 9.94 32.38 ;
        RECT 9.74 38.28 9.94 40.3 ;
        RECT 10.115 5.905 11.965 7.46 ;
        RECT 10.22 33.37 10.42 34.09 ;
        RECT 10.22 38.28 10.42 40.3 ;
        RECT 10.7 24.24 10.9 24.96 ;
        RECT 11.18 25.74 11.38 26.46 ;
        RECT 11.66 20.59 11.86 21.31 ;
        RECT 12.14 13.88 12.34 14.6 ;
        RECT 12.62 29.02 12.82 29.74 ;
        RECT 13.1 25.21 13.3 25.93 ;
        RECT 13.58 36.65 13.78 37.37 ;
        RECT 14.06 32.84 14.26 33.56 ;
        RECT 18.335 30.6 27.745 30.8 ;
        RECT 18.38 32.84 18.58 33.56 ;
        RECT 18.86 33.37 19.06 34.09 ;
        RECT 18.86 38.28 19.06 40.3 ;
        RECT 19.34 25.71 19.54 26.43 ;
        RECT 19.82 26.24 20.02 26.96 ;
        RECT 20.255 23.66 31.105 23.86 ;
        RECT 20.3 13.88 20.5 14.6 ;
        RECT 20.675 5.905 22.525 7.46 ;
        RECT 20.78 20.59 20.98 21.31 ;
        RECT 20.855 5.905 23.905 7.46 ;
        RECT 21.26 28.52 21.46 29.24 ;
        RECT 21.74 24.74 21.94 25.46 ;
        RECT 22.22 36.65 22.42 37.37 ;
        RECT 22.7 31.66 22.9 32.38 ;
        RECT 22.7 38.28 22.9 40.3 ;
        RECT 23.18 7.69 23.38 8.41 ;
        RECT 24.14 4.96 24.34 5.68 ;
        RECT 26.06 31.66 26.26 32.38 ;
        RECT 26.06 38.28 26.26 40.3 ;
        RECT 26.54 36.65 26.74 37.37 ;
        RECT 27.02 24.74 27.22 25.46 ;
        RECT 27.5 28.52 27.7 29.24 ;
        RECT 27.98 22.56 28.18 23.28 ;
        RECT 28.46 11.91 28.66 12.63 ;
        RECT 28.94 26.24 29.14 26.96 ;
        RECT 29.42 25.71 29.62 26.43 ;
        RECT 29.9 6.965 30.1 7.685 ;
        RECT 30.38 33.37 30.58 34.09 ;
        RECT 30.86 32.84 31.06 33.56 ;
      LAYER Metal3 ;
        RECT 1.58 23.615 1.78 33.13 ;
        RECT 2.06 33.37 2.26 37.995 ;
        RECT 2.54 1.295 2.74 7.685 ;
        RECT 3.02 23.615 3.22 26 ;
        RECT 3.5 26.24 3.7 30.365 ;
        RECT 3.98 10.805 4.18 12.2 ;
        RECT 4.46 22.99 4.66 23.905 ;
        RECT 4.94 28.95 5.14 30.845 ;
        RECT 5.42 1.295 5.62 25.03 ;
        RECT 5.9 30.555 6.1 37.37 ;
        RECT 6.38 31.66 6.58 38.57 ;
        RECT 6.38 40.01 6.58 41.355 ;
        RECT 8.3 2.735 8.5 5.25 ;
        RECT 8.78 6.54 8.98 11.575 ;
        RECT 9.26 8.12 9.46 39.435 ;
        RECT 9.74 31.66 9.94 38.57 ;
        RECT 9.74 40.01 9.94 41.355 ;
        RECT 10.22 33.37 10.42 38.57 ;
        RECT 10.22 40.01 10.42 41.355 ;
        RECT 10.7 1.295 10.9 24.53 ;
        RECT 11.18 1.295 11.38 26.03 ;
        RECT 11.66 1.295 11.86 21.31 ;
        RECT 12.14 13.88 12.34 23.905 ;
        RECT 12.62 29.45 12.82 30.365 ;
        RECT 13.1 25.21 13.3 30.845 ;
        RECT 13.58 37.08 13.78 37.995 ;
        RECT 14.06 30.555 14.26 33.13 ;
        RECT 18.38 30.555 18.58 33.13 ;
        RECT 18.86 33.37 19.06 38.57 ;
        RECT 18.86 40.01 19.06 41.355 ;
        RECT 19.34 25.71 19.54 30.845 ;
        RECT 19.82 1.295 20.02 26.53 ;
        RECT 20.3 13.88 20.5 23.905 ;
        RECT 20.78 1.295 20.98 21.31 ;
        RECT 21.26 28.95 21.46 31.325 ;
        RECT 21.74 1.295 21.94 25.03 ;
        RECT 22.22 31.035 22.42 37.37 ;
        RECT 22.7 31.66 22.9 38.57 ;
        RECT 22.7 40.01 22.9 41.355 ;
        RECT 23.18 8.12 23.38 39.435 ;
        RECT 23.66 6.54 23.86 11.095 ;
        RECT 24.14 2.735 24.34 5.25 ;
        RECT 26.06 31.66 26.26 38.57 ;
        RECT 26.06 40.01 26.26 41.355 ;
        RECT 26.54 30.555 26.74 37.37 ;
        RECT 27.02 1.295 27.22 25.03 ;
        RECT 27.5 28.95 27.7 30.845 ;
        RECT 27.98 22.99 28.18 23.905 ;
        RECT 28.46 11.285 28.66 12.2 ;
        RECT 28.94 26.24 29.14 30.365 ;
        RECT 29.42 23.615 29.62 26 ;
        RECT 29.9 1.295 30.1 7.685 ;
        RECT 30.38 33.37 30.58 37.995 ;
        RECT 30.86 23.615 31.06 33.13 ;
  END
END irb_cml2cmos

END LIBRARY
