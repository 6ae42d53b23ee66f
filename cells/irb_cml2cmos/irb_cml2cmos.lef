VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irb_cml2cmos
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN irb_cml2cmos 0 0 ;
  SIZE 34.56 BY 45.36 ;
  SYMMETRY X Y ;
  PIN IN_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.775 2.78 34.56 2.98 ;
    END
  END IN_N
  PIN IN_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.78 14.785 2.98 ;
    END
  END IN_P
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.535 31.59 34.56 31.79 ;
    END
  END OUT
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 41.32 34.56 42.28 ;
    END
  END VCC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 43.24 34.56 44.2 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.96 34.56 1.92 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.015 34.83 4.145 35.13 ;
        RECT 2.36 6.615 3.88 7.215 ;
        RECT 2.495 24.19 3.73 24.49 ;
        RECT 2.84 23.22 4.36 23.82 ;
        RECT 2.84 23.22 4.705 23.82 ;
        RECT 3.265 24.72 3.425 25.02 ;
        RECT 3.265 24.72 3.425 25.25 ;
        RECT 3.265 24.72 3.745 25.02 ;
        RECT 3.265 25.25 3.425 29.25 ;
        RECT 3.47 24.19 3.73 24.49 ;
        RECT 3.775 25.25 3.935 29.25 ;
        RECT 3.775 29.25 3.935 29.78 ;
        RECT 3.775 29.48 3.935 29.78 ;
        RECT 3.775 29.48 4.225 29.78 ;
        RECT 3.985 34.83 4.145 35.13 ;
        RECT 3.985 34.83 4.145 35.36 ;
        RECT 3.985 35.36 4.145 39.36 ;
        RECT 4.07 33.12 4.57 33.72 ;
        RECT 4.07 33.12 7.105 33.72 ;
        RECT 4.09 12.38 4.55 12.68 ;
        RECT 4.09 12.38 5.185 12.68 ;
        RECT 4.09 20.54 4.55 20.84 ;
        RECT 4.09 20.54 5.665 20.84 ;
        RECT 4.19 34.3 4.45 34.6 ;
        RECT 4.19 34.3 6.625 34.6 ;
        RECT 4.495 35.36 4.655 39.36 ;
        RECT 4.495 39.36 4.655 39.89 ;
        RECT 4.495 39.59 4.655 39.89 ;
        RECT 4.495 39.59 6.145 39.89 ;
        RECT 9.215 7.7 12.685 7.94 ;
        RECT 9.695 25.19 10.69 25.49 ;
        RECT 9.8 24.22 11.32 24.82 ;
        RECT 9.8 24.22 11.425 24.82 ;
        RECT 10.175 25.72 10.465 26.02 ;
        RECT 10.19 25.72 10.35 26.02 ;
        RECT 10.19 25.72 10.35 26.25 ;
        RECT 10.19 26.25 10.35 28.25 ;
        RECT 10.43 25.19 10.69 25.49 ;
        RECT 10.655 28.48 10.945 28.78 ;
        RECT 10.77 26.25 10.93 28.25 ;
        RECT 10.77 28.25 10.93 28.78 ;
        RECT 10.77 28.48 10.93 28.78 ;
        RECT 10.785 5.43 12.735 5.67 ;
        RECT 10.785 5.43 14.785 5.67 ;
        RECT 10.835 7.7 12.685 7.94 ;
        RECT 11.41 5.905 12.11 7.46 ;
        RECT 11.615 34.3 13.09 34.6 ;
        RECT 12.095 34.83 12.785 35.13 ;
        RECT 12.575 20.54 13.19 20.84 ;
        RECT 12.625 34.83 12.785 35.13 ;
        RECT 12.625 34.83 12.785 35.36 ;
        RECT 12.625 35.36 12.785 39.36 ;
        RECT 12.71 33.12 13.21 33.72 ;
        RECT 12.71 33.12 14.305 33.72 ;
        RECT 12.73 12.38 13.19 12.68 ;
        RECT 12.73 12.38 13.345 12.68 ;
        RECT 12.73 20.54 13.19 20.84 ;
        RECT 12.83 34.3 13.09 34.6 ;
        RECT 13.135 35.36 13.295 39.36 ;
        RECT 13.135 39.36 13.295 39.89 ;
        RECT 13.135 39.59 13.295 39.89 ;
        RECT 13.135 39.59 13.825 39.89 ;
        RECT 16.415 24.72 18.04 25.32 ;
        RECT 16.52 24.72 18.04 25.32 ;
        RECT 16.895 26.22 17.185 26.52 ;
        RECT 16.945 26.22 17.105 26.52 ;
        RECT 16.945 26.22 17.105 26.75 ;
        RECT 16.945 26.75 17.105 27.75 ;
        RECT 17.15 25.69 17.41 25.99 ;
        RECT 17.15 25.69 18.145 25.99 ;
        RECT 17.375 27.98 17.665 28.28 ;
        RECT 17.455 26.75 17.615 27.75 ;
        RECT 17.455 27.75 17.615 28.28 ;
        RECT 17.455 27.98 17.615 28.28 ;
        RECT 19.775 5.43 23.775 5.67 ;
        RECT 20.255 34.12 21.85 34.72 ;
        RECT 20.735 35.83 21.425 36.13 ;
        RECT 21.215 12.38 21.83 12.68 ;
        RECT 21.265 35.83 21.425 36.13 ;
        RECT 21.265 35.83 21.425 36.36 ;
        RECT 21.265 36.36 21.425 38.36 ;
        RECT 21.35 34.12 21.85 34.72 ;
        RECT 21.37 12.38 21.83 12.68 ;
        RECT 21.37 20.54 21.83 20.84 ;
        RECT 21.37 20.54 21.985 20.84 ;
        RECT 21.47 35.3 21.73 35.6 ;
        RECT 21.47 35.3 22.945 35.6 ;
        RECT 21.775 36.36 21.935 38.36 ;
        RECT 21.775 38.36 21.935 38.89 ;
        RECT 21.775 38.59 21.935 38.89 ;
        RECT 21.775 38.59 22.465 38.89 ;
        RECT 21.825 5.43 23.775 5.67 ;
        RECT 21.875 7.7 23.725 7.94 ;
        RECT 21.875 7.7 25.345 7.94 ;
        RECT 22.45 5.905 23.15 7.46 ;
        RECT 23.135 25.19 24.13 25.49 ;
        RECT 23.24 24.22 24.76 24.82 ;
        RECT 23.24 24.22 24.865 24.82 ;
        RECT 23.615 25.72 23.905 26.02 ;
        RECT 23.665 25.72 23.825 26.02 ;
        RECT 23.665 25.72 23.825 26.25 ;
        RECT 23.665 26.25 23.825 28.25 ;
        RECT 23.87 25.19 24.13 25.49 ;
        RECT 24.095 28.48 24.385 28.78 ;
        RECT 24.175 26.25 24.335 28.25 ;
        RECT 24.175 28.25 24.335 28.78 ;
        RECT 24.175 28.48 24.335 28.78 ;
        RECT 27.455 33.12 30.49 33.72 ;
        RECT 27.935 34.3 30.37 34.6 ;
        RECT 28.415 39.59 30.065 39.89 ;
        RECT 28.895 20.54 30.47 20.84 ;
        RECT 29.375 12.38 30.47 12.68 ;
        RECT 29.855 23.22 31.72 23.82 ;
        RECT 29.905 35.36 30.065 39.36 ;
        RECT 29.905 39.36 30.065 39.89 ;
        RECT 29.905 39.59 30.065 39.89 ;
        RECT 29.99 33.12 30.49 33.72 ;
        RECT 30.01 12.38 30.47 12.68 ;
        RECT 30.01 20.54 30.47 20.84 ;
        RECT 30.11 34.3 30.37 34.6 ;
        RECT 30.2 23.22 31.72 23.82 ;
        RECT 30.335 29.48 30.785 29.78 ;
        RECT 30.415 34.83 30.575 35.13 ;
        RECT 30.415 34.83 30.575 35.36 ;
        RECT 30.415 34.83 32.545 35.13 ;
        RECT 30.415 35.36 30.575 39.36 ;
        RECT 30.625 25.25 30.785 29.25 ;
        RECT 30.625 29.25 30.785 29.78 ;
        RECT 30.625 29.48 30.785 29.78 ;
        RECT 30.68 6.615 32.2 7.215 ;
        RECT 30.815 24.72 31.295 25.02 ;
        RECT 30.83 24.19 31.09 24.49 ;
        RECT 30.83 24.19 32.065 24.49 ;
        RECT 31.135 24.72 31.295 25.02 ;
        RECT 31.135 24.72 31.295 25.25 ;
        RECT 31.135 25.25 31.295 29.25 ;
      LAYER Metal2 ;
        RECT 2.06 34.36 2.26 35.08 ;
        RECT 2.06 40.79 2.26 42.81 ;
        RECT 2.495 21.69 13.345 21.89 ;
        RECT 2.54 23.72 2.74 24.44 ;
        RECT 3.02 6.965 3.22 7.685 ;
        RECT 3.455 22.17 31.105 22.37 ;
        RECT 3.5 24.25 3.7 24.97 ;
        RECT 3.935 30.63 28.225 30.83 ;
        RECT 3.98 29.53 4.18 30.25 ;
        RECT 4.46 22.75 4.66 23.47 ;
        RECT 4.895 10.85 25.825 11.05 ;
        RECT 4.94 11.91 5.14 12.63 ;
        RECT 5.42 20.59 5.62 21.31 ;
        RECT 5.9 39.64 6.1 40.36 ;
        RECT 6.38 33.83 6.58 34.55 ;
        RECT 6.86 32.65 7.06 33.37 ;
        RECT 6.86 40.79 7.06 42.81 ;
        RECT 8.735 5.905 12.505 7.46 ;
        RECT 8.735 11.33 29.665 11.53 ;
        RECT 9.26 7.69 9.46 8.41 ;
        RECT 9.74 24.72 9.94 25.44 ;
        RECT 9.74 40.79 9.94 42.81 ;
        RECT 10.22 25.25 10.42 25.97 ;
        RECT 10.7 28.53 10.9 29.25 ;
        RECT 10.835 5.905 12.685 7.46 ;
        RECT 11.18 23.75 11.38 24.47 ;
        RECT 11.615 31.11 23.425 31.31 ;
        RECT 11.66 33.83 11.86 34.55 ;
        RECT 12.14 34.36 12.34 35.08 ;
        RECT 12.14 40.79 12.34 42.81 ;
        RECT 12.62 20.59 12.82 21.31 ;
        RECT 13.1 11.91 13.3 12.63 ;
        RECT 13.58 39.64 13.78 40.36 ;
        RECT 14.06 32.65 14.26 33.37 ;
        RECT 14.06 40.79 14.26 42.81 ;
        RECT 14.54 4.96 14.74 5.68 ;
        RECT 16.46 24.25 16.66 24.97 ;
        RECT 16.94 25.75 17.14 26.47 ;
        RECT 17.42 28.03 17.62 28.75 ;
        RECT 17.855 32.07 30.625 32.27 ;
        RECT 17.9 25.22 18.1 25.94 ;
        RECT 19.82 4.96 20.02 5.68 ;
        RECT 20.3 33.65 20.5 34.37 ;
        RECT 20.3 40.79 20.5 42.81 ;
        RECT 20.78 35.36 20.98 36.08 ;
        RECT 20.78 40.79 20.98 42.81 ;
        RECT 21.215 21.69 32.065 21.89 ;
        RECT 21.26 11.91 21.46 12.63 ;
        RECT 21.74 20.59 21.94 21.31 ;
        RECT 21.875 5.905 23.725 7.46 ;
        RECT 22.055 5.905 25.825 7.46 ;
        RECT 22.22 38.64 22.42 39.36 ;
        RECT 22.7 34.83 22.9 35.55 ;
        RECT 23.18 24.72 23.38 25.44 ;
        RECT 23.66 25.25 23.86 25.97 ;
        RECT 24.14 28.53 24.34 29.25 ;
        RECT 24.62 23.75 24.82 24.47 ;
        RECT 25.1 7.69 25.3 8.41 ;
        RECT 27.5 32.65 27.7 33.37 ;
        RECT 27.5 40.79 27.7 42.81 ;
        RECT 27.98 33.83 28.18 34.55 ;
        RECT 28.46 39.64 28.66 40.36 ;
        RECT 28.94 20.59 29.14 21.31 ;
        RECT 29.42 11.91 29.62 12.63 ;
        RECT 29.9 22.75 30.1 23.47 ;
        RECT 30.38 29.53 30.58 30.25 ;
        RECT 30.86 24.25 31.06 24.97 ;
        RECT 31.34 6.965 31.54 7.685 ;
        RECT 31.82 23.72 32.02 24.44 ;
        RECT 32.3 34.36 32.5 35.08 ;
        RECT 32.3 40.79 32.5 42.81 ;
      LAYER Metal3 ;
        RECT 2.06 34.36 2.26 41.08 ;
        RECT 2.06 42.52 2.26 43.865 ;
        RECT 2.54 21.645 2.74 24.01 ;
        RECT 3.02 1.295 3.22 7.685 ;
        RECT 3.5 22.125 3.7 24.54 ;
        RECT 3.98 29.96 4.18 30.875 ;
        RECT 4.46 1.295 4.66 23.04 ;
        RECT 4.94 10.805 5.14 12.2 ;
        RECT 5.42 21.02 5.62 21.935 ;
        RECT 5.9 30.585 6.1 40.36 ;
        RECT 6.38 30.585 6.58 34.12 ;
        RECT 6.86 32.65 7.06 41.08 ;
        RECT 6.86 42.52 7.06 43.865 ;
        RECT 8.78 6.54 8.98 11.575 ;
        RECT 9.26 8.12 9.46 41.945 ;
        RECT 9.74 24.72 9.94 41.08 ;
        RECT 9.74 42.52 9.94 43.865 ;
        RECT 10.22 1.295 10.42 25.54 ;
        RECT 10.7 22.125 10.9 29.25 ;
        RECT 11.18 1.295 11.38 24.04 ;
        RECT 11.66 31.065 11.86 34.12 ;
        RECT 12.14 34.36 12.34 41.08 ;
        RECT 12.14 42.52 12.34 43.865 ;
        RECT 12.62 1.295 12.82 21.31 ;
        RECT 13.1 11.91 13.3 21.935 ;
        RECT 13.58 31.545 13.78 40.36 ;
        RECT 14.06 32.65 14.26 41.08 ;
        RECT 14.06 42.52 14.26 43.865 ;
        RECT 14.54 2.735 14.74 5.25 ;
        RECT 16.46 1.295 16.66 24.54 ;
        RECT 16.94 1.295 17.14 26.04 ;
        RECT 17.42 28.46 17.62 31.355 ;
        RECT 17.9 25.22 18.1 32.315 ;
        RECT 19.82 2.735 20.02 5.25 ;
        RECT 20.3 33.65 20.5 41.08 ;
        RECT 20.3 42.52 20.5 43.865 ;
        RECT 20.78 35.36 20.98 41.08 ;
        RECT 20.78 42.52 20.98 43.865 ;
        RECT 21.26 11.91 21.46 21.935 ;
        RECT 21.74 1.295 21.94 21.31 ;
        RECT 22.22 31.065 22.42 39.36 ;
        RECT 22.7 32.025 22.9 35.12 ;
        RECT 23.18 24.72 23.38 31.355 ;
        RECT 23.66 1.295 23.86 25.54 ;
        RECT 24.14 28.96 24.34 31.835 ;
        RECT 24.62 1.295 24.82 24.04 ;
        RECT 25.1 8.12 25.3 41.945 ;
        RECT 25.58 6.54 25.78 11.095 ;
        RECT 27.5 32.65 27.7 41.08 ;
        RECT 27.5 42.52 27.7 43.865 ;
        RECT 27.98 30.585 28.18 34.12 ;
        RECT 28.46 32.025 28.66 40.36 ;
        RECT 28.94 21.02 29.14 21.935 ;
        RECT 29.42 11.285 29.62 12.2 ;
        RECT 29.9 1.295 30.1 23.04 ;
        RECT 30.38 29.96 30.58 32.315 ;
        RECT 30.86 22.125 31.06 24.54 ;
        RECT 31.34 1.295 31.54 7.685 ;
        RECT 31.82 21.645 32.02 24.01 ;
        RECT 32.3 34.36 32.5 41.08 ;
        RECT 32.3 42.52 32.5 43.865 ;
  END
END irb_cml2cmos

END LIBRARY
