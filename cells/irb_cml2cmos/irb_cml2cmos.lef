VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irb_cml2cmos
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN irb_cml2cmos 0 0 ;
  SIZE 34.56 BY 49.14 ;
  SYMMETRY X Y ;
  PIN IN_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.775 3.74 34.56 3.94 ;
    END
  END IN_N
  PIN IN_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 3.74 14.785 3.94 ;
    END
  END IN_P
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.535 33.51 34.56 33.71 ;
    END
  END OUT
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 43.72 34.56 44.68 ;
    END
  END VCC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 46.12 34.56 47.08 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.44 34.56 2.4 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.015 36.75 4.145 37.05 ;
        RECT 2.36 7.575 3.88 8.175 ;
        RECT 2.495 26.11 3.73 26.41 ;
        RECT 2.84 25.14 4.36 25.74 ;
        RECT 2.84 25.14 4.705 25.74 ;
        RECT 2.975 8.175 3.265 8.625 ;
        RECT 3.265 26.64 3.425 26.94 ;
        RECT 3.265 26.64 3.425 27.17 ;
        RECT 3.265 26.64 3.745 26.94 ;
        RECT 3.265 27.17 3.425 31.17 ;
        RECT 3.47 26.11 3.73 26.41 ;
        RECT 3.775 27.17 3.935 31.17 ;
        RECT 3.775 31.17 3.935 31.7 ;
        RECT 3.775 31.4 3.935 31.7 ;
        RECT 3.775 31.4 4.225 31.7 ;
        RECT 3.985 36.75 4.145 37.05 ;
        RECT 3.985 36.75 4.145 37.28 ;
        RECT 3.985 37.28 4.145 41.28 ;
        RECT 4.07 35.04 4.57 35.64 ;
        RECT 4.07 35.04 7.105 35.64 ;
        RECT 4.09 14.3 4.55 14.6 ;
        RECT 4.09 14.3 5.185 14.6 ;
        RECT 4.09 22.46 4.55 22.76 ;
        RECT 4.09 22.46 5.665 22.76 ;
        RECT 4.19 36.22 4.45 36.52 ;
        RECT 4.19 36.22 6.625 36.52 ;
        RECT 4.495 37.28 4.655 41.28 ;
        RECT 4.495 41.28 4.655 41.81 ;
        RECT 4.495 41.51 4.655 41.81 ;
        RECT 4.495 41.51 6.145 41.81 ;
        RECT 4.895 13.85 5.185 14.3 ;
        RECT 5.375 22.76 5.665 23.21 ;
        RECT 9.215 8.66 12.685 8.9 ;
        RECT 9.215 8.9 9.505 9.35 ;
        RECT 9.695 27.11 10.69 27.41 ;
        RECT 9.8 26.14 11.32 26.74 ;
        RECT 9.8 26.14 11.425 26.74 ;
        RECT 10.175 27.64 10.465 27.94 ;
        RECT 10.19 27.64 10.35 27.94 ;
        RECT 10.19 27.64 10.35 28.17 ;
        RECT 10.19 28.17 10.35 30.17 ;
        RECT 10.43 27.11 10.69 27.41 ;
        RECT 10.655 30.4 10.945 30.7 ;
        RECT 10.77 28.17 10.93 30.17 ;
        RECT 10.77 30.17 10.93 30.7 ;
        RECT 10.77 30.4 10.93 30.7 ;
        RECT 10.785 6.39 12.735 6.63 ;
        RECT 10.785 6.39 14.785 6.63 ;
        RECT 10.835 8.66 12.685 8.9 ;
        RECT 11.41 6.865 12.11 8.42 ;
        RECT 11.615 36.22 13.09 36.52 ;
        RECT 12.095 36.75 12.785 37.05 ;
        RECT 12.575 22.46 13.19 22.76 ;
        RECT 12.575 22.76 12.865 23.21 ;
        RECT 12.625 36.75 12.785 37.05 ;
        RECT 12.625 36.75 12.785 37.28 ;
        RECT 12.625 37.28 12.785 41.28 ;
        RECT 12.71 35.04 13.21 35.64 ;
        RECT 12.71 35.04 14.305 35.64 ;
        RECT 12.73 14.3 13.19 14.6 ;
        RECT 12.73 14.3 13.345 14.6 ;
        RECT 12.73 22.46 13.19 22.76 ;
        RECT 12.83 36.22 13.09 36.52 ;
        RECT 13.055 13.85 13.345 14.3 ;
        RECT 13.135 37.28 13.295 41.28 ;
        RECT 13.135 41.28 13.295 41.81 ;
        RECT 13.135 41.51 13.295 41.81 ;
        RECT 13.135 41.51 13.825 41.81 ;
        RECT 14.495 5.94 14.785 6.39 ;
        RECT 16.415 26.64 18.04 27.24 ;
        RECT 16.52 26.64 18.04 27.24 ;
        RECT 16.895 28.14 17.185 28.44 ;
        RECT 16.945 28.14 17.105 28.44 ;
        RECT 16.945 28.14 17.105 28.67 ;
        RECT 16.945 28.67 17.105 29.67 ;
        RECT 17.15 27.61 17.41 27.91 ;
        RECT 17.15 27.61 18.145 27.91 ;
        RECT 17.375 29.9 17.665 30.2 ;
        RECT 17.455 28.67 17.615 29.67 ;
        RECT 17.455 29.67 17.615 30.2 ;
        RECT 17.455 29.9 17.615 30.2 ;
        RECT 19.775 5.94 20.065 6.39 ;
        RECT 19.775 6.39 23.775 6.63 ;
        RECT 20.255 36.04 21.85 36.64 ;
        RECT 20.735 37.75 21.425 38.05 ;
        RECT 21.215 13.85 21.505 14.3 ;
        RECT 21.215 14.3 21.83 14.6 ;
        RECT 21.265 37.75 21.425 38.05 ;
        RECT 21.265 37.75 21.425 38.28 ;
        RECT 21.265 38.28 21.425 40.28 ;
        RECT 21.35 36.04 21.85 36.64 ;
        RECT 21.37 14.3 21.83 14.6 ;
        RECT 21.37 22.46 21.83 22.76 ;
        RECT 21.37 22.46 21.985 22.76 ;
        RECT 21.47 37.22 21.73 37.52 ;
        RECT 21.47 37.22 22.945 37.52 ;
        RECT 21.695 22.76 21.985 23.21 ;
        RECT 21.775 38.28 21.935 40.28 ;
        RECT 21.775 40.28 21.935 40.81 ;
        RECT 21.775 40.51 21.935 40.81 ;
        RECT 21.775 40.51 22.465 40.81 ;
        RECT 21.825 6.39 23.775 6.63 ;
        RECT 21.875 8.66 23.725 8.9 ;
        RECT 21.875 8.66 25.345 8.9 ;
        RECT 22.45 6.865 23.15 8.42 ;
        RECT 23.135 27.11 24.13 27.41 ;
        RECT 23.24 26.14 24.76 26.74 ;
        RECT 23.24 26.14 24.865 26.74 ;
        RECT 23.615 27.64 23.905 27.94 ;
        RECT 23.665 27.64 23.825 27.94 ;
        RECT 23.665 27.64 23.825 28.17 ;
        RECT 23.665 28.17 23.825 30.17 ;
        RECT 23.87 27.11 24.13 27.41 ;
        RECT 24.095 30.4 24.385 30.7 ;
        RECT 24.175 28.17 24.335 30.17 ;
        RECT 24.175 30.17 24.335 30.7 ;
        RECT 24.175 30.4 24.335 30.7 ;
        RECT 25.055 8.9 25.345 9.35 ;
        RECT 27.455 35.04 30.49 35.64 ;
        RECT 27.935 36.22 30.37 36.52 ;
        RECT 28.415 41.51 30.065 41.81 ;
        RECT 28.895 22.46 30.47 22.76 ;
        RECT 28.895 22.76 29.185 23.21 ;
        RECT 29.375 13.85 29.665 14.3 ;
        RECT 29.375 14.3 30.47 14.6 ;
        RECT 29.855 25.14 31.72 25.74 ;
        RECT 29.905 37.28 30.065 41.28 ;
        RECT 29.905 41.28 30.065 41.81 ;
        RECT 29.905 41.51 30.065 41.81 ;
        RECT 29.99 35.04 30.49 35.64 ;
        RECT 30.01 14.3 30.47 14.6 ;
        RECT 30.01 22.46 30.47 22.76 ;
        RECT 30.11 36.22 30.37 36.52 ;
        RECT 30.2 25.14 31.72 25.74 ;
        RECT 30.335 31.4 30.785 31.7 ;
        RECT 30.415 36.75 30.575 37.05 ;
        RECT 30.415 36.75 30.575 37.28 ;
        RECT 30.415 36.75 32.545 37.05 ;
        RECT 30.415 37.28 30.575 41.28 ;
        RECT 30.625 27.17 30.785 31.17 ;
        RECT 30.625 31.17 30.785 31.7 ;
        RECT 30.625 31.4 30.785 31.7 ;
        RECT 30.68 7.575 32.2 8.175 ;
        RECT 30.815 26.64 31.295 26.94 ;
        RECT 30.83 26.11 31.09 26.41 ;
        RECT 30.83 26.11 32.065 26.41 ;
        RECT 31.135 26.64 31.295 26.94 ;
        RECT 31.135 26.64 31.295 27.17 ;
        RECT 31.135 27.17 31.295 31.17 ;
        RECT 31.295 8.175 31.585 8.625 ;
      LAYER Metal2 ;
        RECT 2.06 36.28 2.26 37 ;
        RECT 2.06 42.78 2.26 45.62 ;
        RECT 2.495 23.61 13.345 23.81 ;
        RECT 2.54 25.64 2.74 26.36 ;
        RECT 3.02 7.925 3.22 8.645 ;
        RECT 3.455 24.09 31.105 24.29 ;
        RECT 3.5 26.17 3.7 26.89 ;
        RECT 3.935 32.55 28.225 32.75 ;
        RECT 3.98 31.45 4.18 32.17 ;
        RECT 4.46 24.67 4.66 25.39 ;
        RECT 4.895 11.81 25.825 12.42 ;
        RECT 4.94 13.83 5.14 14.55 ;
        RECT 5.42 22.51 5.62 23.23 ;
        RECT 5.9 41.56 6.1 42.28 ;
        RECT 6.38 35.75 6.58 36.47 ;
        RECT 6.86 34.57 7.06 35.29 ;
        RECT 6.86 42.78 7.06 45.62 ;
        RECT 8.735 6.865 12.505 8.42 ;
        RECT 8.735 12.77 29.665 13.38 ;
        RECT 9.26 8.65 9.46 9.37 ;
        RECT 9.74 26.64 9.94 27.36 ;
        RECT 9.74 42.78 9.94 45.62 ;
        RECT 10.22 27.17 10.42 27.89 ;
        RECT 10.7 30.45 10.9 31.17 ;
        RECT 10.835 6.865 12.685 8.42 ;
        RECT 11.18 25.67 11.38 26.39 ;
        RECT 11.615 33.03 23.425 33.23 ;
        RECT 11.66 35.75 11.86 36.47 ;
        RECT 12.14 36.28 12.34 37 ;
        RECT 12.14 42.78 12.34 45.62 ;
        RECT 12.62 22.51 12.82 23.23 ;
        RECT 13.1 13.83 13.3 14.55 ;
        RECT 13.58 41.56 13.78 42.28 ;
        RECT 14.06 34.57 14.26 35.29 ;
        RECT 14.06 42.78 14.26 45.62 ;
        RECT 14.54 5.92 14.74 6.64 ;
        RECT 16.46 26.17 16.66 26.89 ;
        RECT 16.94 27.67 17.14 28.39 ;
        RECT 17.42 29.95 17.62 30.67 ;
        RECT 17.855 33.99 30.625 34.19 ;
        RECT 17.9 27.14 18.1 27.86 ;
        RECT 19.82 5.92 20.02 6.64 ;
        RECT 20.3 35.57 20.5 36.29 ;
        RECT 20.3 42.78 20.5 45.62 ;
        RECT 20.78 37.28 20.98 38 ;
        RECT 20.78 42.78 20.98 45.62 ;
        RECT 21.215 23.61 32.065 23.81 ;
        RECT 21.26 13.83 21.46 14.55 ;
        RECT 21.74 22.51 21.94 23.23 ;
        RECT 21.875 6.865 23.725 8.42 ;
        RECT 22.055 6.865 25.825 8.42 ;
        RECT 22.22 40.56 22.42 41.28 ;
        RECT 22.7 36.75 22.9 37.47 ;
        RECT 23.18 26.64 23.38 27.36 ;
        RECT 23.66 27.17 23.86 27.89 ;
        RECT 24.14 30.45 24.34 31.17 ;
        RECT 24.62 25.67 24.82 26.39 ;
        RECT 25.1 8.65 25.3 9.37 ;
        RECT 27.5 34.57 27.7 35.29 ;
        RECT 27.5 42.78 27.7 45.62 ;
        RECT 27.98 35.75 28.18 36.47 ;
        RECT 28.46 41.56 28.66 42.28 ;
        RECT 28.94 22.51 29.14 23.23 ;
        RECT 29.42 13.83 29.62 14.55 ;
        RECT 29.9 24.67 30.1 25.39 ;
        RECT 30.38 31.45 30.58 32.17 ;
        RECT 30.86 26.17 31.06 26.89 ;
        RECT 31.34 7.925 31.54 8.645 ;
        RECT 31.82 25.64 32.02 26.36 ;
        RECT 32.3 36.28 32.5 37 ;
        RECT 32.3 42.78 32.5 45.62 ;
      LAYER Metal3 ;
        RECT 2.06 36.28 2.26 43.48 ;
        RECT 2.06 44.92 2.26 46.745 ;
        RECT 2.54 23.565 2.74 25.93 ;
        RECT 3.02 1.775 3.22 8.625 ;
        RECT 3.5 24.045 3.7 26.46 ;
        RECT 3.98 31.88 4.18 32.795 ;
        RECT 4.46 1.775 4.66 24.96 ;
        RECT 4.94 11.765 5.14 14.55 ;
        RECT 5.42 22.51 5.62 23.855 ;
        RECT 5.9 32.505 6.1 42.28 ;
        RECT 6.38 32.505 6.58 36.04 ;
        RECT 6.86 34.57 7.06 43.48 ;
        RECT 6.86 44.92 7.06 46.745 ;
        RECT 8.78 6.885 8.98 13.425 ;
        RECT 9.26 8.65 9.46 44.345 ;
        RECT 9.74 26.64 9.94 43.48 ;
        RECT 9.74 44.92 9.94 46.745 ;
        RECT 10.22 1.775 10.42 27.46 ;
        RECT 10.7 24.045 10.9 31.17 ;
        RECT 11.18 1.775 11.38 25.96 ;
        RECT 11.66 32.985 11.86 36.04 ;
        RECT 12.14 36.28 12.34 43.48 ;
        RECT 12.14 44.92 12.34 46.745 ;
        RECT 12.62 1.775 12.82 23.21 ;
        RECT 13.1 13.85 13.3 23.855 ;
        RECT 13.58 33.465 13.78 42.28 ;
        RECT 14.06 34.57 14.26 43.48 ;
        RECT 14.06 44.92 14.26 46.745 ;
        RECT 14.54 3.695 14.74 6.64 ;
        RECT 16.46 1.775 16.66 26.46 ;
        RECT 16.94 1.775 17.14 27.96 ;
        RECT 17.42 30.38 17.62 33.275 ;
        RECT 17.9 27.14 18.1 34.235 ;
        RECT 19.82 3.695 20.02 6.64 ;
        RECT 20.3 35.57 20.5 43.48 ;
        RECT 20.3 44.92 20.5 46.745 ;
        RECT 20.78 37.28 20.98 43.48 ;
        RECT 20.78 44.92 20.98 46.745 ;
        RECT 21.26 13.85 21.46 23.855 ;
        RECT 21.74 1.775 21.94 23.21 ;
        RECT 22.22 32.985 22.42 41.28 ;
        RECT 22.7 33.945 22.9 37.04 ;
        RECT 23.18 26.64 23.38 33.275 ;
        RECT 23.66 1.775 23.86 27.46 ;
        RECT 24.14 30.88 24.34 33.755 ;
        RECT 24.62 1.775 24.82 25.96 ;
        RECT 25.1 8.65 25.3 44.345 ;
        RECT 25.58 6.885 25.78 12.465 ;
        RECT 27.5 34.57 27.7 43.48 ;
        RECT 27.5 44.92 27.7 46.745 ;
        RECT 27.98 32.505 28.18 36.04 ;
        RECT 28.46 33.945 28.66 42.28 ;
        RECT 28.94 22.51 29.14 23.855 ;
        RECT 29.42 12.725 29.62 14.55 ;
        RECT 29.9 1.775 30.1 24.96 ;
        RECT 30.38 31.88 30.58 34.235 ;
        RECT 30.86 24.045 31.06 26.46 ;
        RECT 31.34 1.775 31.54 8.625 ;
        RECT 31.82 23.565 32.02 25.93 ;
        RECT 32.3 36.28 32.5 43.48 ;
        RECT 32.3 44.92 32.5 46.745 ;
  END
END irb_cml2cmos

END LIBRARY
