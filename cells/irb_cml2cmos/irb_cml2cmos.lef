VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irb_cml2cmos
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN irb_cml2cmos 0 0 ;
  SIZE 34.56 BY 52.92 ;
  SYMMETRY X Y ;
  PIN IN_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.775 3.74 34.455 3.94 ;
    END
  END IN_N
  PIN IN_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 3.74 14.785 3.94 ;
    END
  END IN_P
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.535 33.98 34.455 34.18 ;
    END
  END OUT
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.24 44.64 34.32 45.6 ;
    END
  END VCC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.24 47.04 34.32 48 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.24 1.44 34.32 2.4 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.015 37.22 4.145 37.52 ;
        RECT 2.36 7.575 3.88 8.175 ;
        RECT 2.495 26.4 3.73 26.7 ;
        RECT 2.84 25.43 4.36 26.03 ;
        RECT 2.84 25.43 4.705 26.03 ;
        RECT 2.975 8.175 3.265 8.625 ;
        RECT 3.265 26.93 3.425 27.23 ;
        RECT 3.265 26.93 3.425 27.46 ;
        RECT 3.265 26.93 3.745 27.23 ;
        RECT 3.265 27.46 3.425 31.46 ;
        RECT 3.47 26.4 3.73 26.7 ;
        RECT 3.775 27.46 3.935 31.46 ;
        RECT 3.775 31.46 3.935 31.99 ;
        RECT 3.775 31.69 3.935 31.99 ;
        RECT 3.775 31.69 4.225 31.99 ;
        RECT 3.985 37.22 4.145 37.52 ;
        RECT 3.985 37.22 4.145 37.75 ;
        RECT 3.985 37.75 4.145 41.75 ;
        RECT 4.07 35.51 4.57 36.11 ;
        RECT 4.07 35.51 7.105 36.11 ;
        RECT 4.09 14.39 4.55 14.69 ;
        RECT 4.09 14.39 5.185 14.69 ;
        RECT 4.09 22.55 4.55 22.85 ;
        RECT 4.09 22.55 5.665 22.85 ;
        RECT 4.19 36.69 4.45 36.99 ;
        RECT 4.19 36.69 6.625 36.99 ;
        RECT 4.495 37.75 4.655 41.75 ;
        RECT 4.495 41.75 4.655 42.28 ;
        RECT 4.495 41.98 4.655 42.28 ;
        RECT 4.495 41.98 6.145 42.28 ;
        RECT 4.895 13.94 5.185 14.39 ;
        RECT 5.375 22.85 5.665 23.3 ;
        RECT 9.215 8.66 12.685 8.9 ;
        RECT 9.215 8.9 9.505 9.35 ;
        RECT 9.695 27.4 10.69 27.7 ;
        RECT 9.8 26.43 11.32 27.03 ;
        RECT 9.8 26.43 11.425 27.03 ;
        RECT 10.175 27.93 10.465 28.23 ;
        RECT 10.19 27.93 10.35 28.23 ;
        RECT 10.19 27.93 10.35 28.46 ;
        RECT 10.19 28.46 10.35 30.46 ;
        RECT 10.43 27.4 10.69 27.7 ;
        RECT 10.655 30.69 10.945 30.99 ;
        RECT 10.77 28.46 10.93 30.46 ;
        RECT 10.77 30.46 10.93 30.99 ;
        RECT 10.77 30.69 10.93 30.99 ;
        RECT 10.785 6.39 12.735 6.63 ;
        RECT 10.785 6.39 14.785 6.63 ;
        RECT 10.835 8.66 12.685 8.9 ;
        RECT 11.41 6.865 12.11 8.42 ;
        RECT 11.615 36.69 13.09 36.99 ;
        RECT 12.095 37.22 12.785 37.52 ;
        RECT 12.575 22.55 13.19 22.85 ;
        RECT 12.575 22.85 12.865 23.3 ;
        RECT 12.625 37.22 12.785 37.52 ;
        RECT 12.625 37.22 12.785 37.75 ;
        RECT 12.625 37.75 12.785 41.75 ;
        RECT 12.71 35.51 13.21 36.11 ;
        RECT 12.71 35.51 14.305 36.11 ;
        RECT 12.73 14.39 13.19 14.69 ;
        RECT 12.73 14.39 13.345 14.69 ;
        RECT 12.73 22.55 13.19 22.85 ;
        RECT 12.83 36.69 13.09 36.99 ;
        RECT 13.055 13.94 13.345 14.39 ;
        RECT 13.135 37.75 13.295 41.75 ;
        RECT 13.135 41.75 13.295 42.28 ;
        RECT 13.135 41.98 13.295 42.28 ;
        RECT 13.135 41.98 13.825 42.28 ;
        RECT 14.495 5.94 14.785 6.39 ;
        RECT 16.415 26.93 18.04 27.53 ;
        RECT 16.52 26.93 18.04 27.53 ;
        RECT 16.895 28.43 17.185 28.73 ;
        RECT 16.945 28.43 17.105 28.73 ;
        RECT 16.945 28.43 17.105 28.96 ;
        RECT 16.945 28.96 17.105 29.96 ;
        RECT 17.15 27.9 17.41 28.2 ;
        RECT 17.15 27.9 18.145 28.2 ;
        RECT 17.375 30.19 17.665 30.49 ;
        RECT 17.455 28.96 17.615 29.96 ;
        RECT 17.455 29.96 17.615 30.49 ;
        RECT 17.455 30.19 17.615 30.49 ;
        RECT 19.775 5.94 20.065 6.39 ;
        RECT 19.775 6.39 23.775 6.63 ;
        RECT 20.255 36.51 21.85 37.11 ;
        RECT 20.735 38.22 21.425 38.52 ;
        RECT 21.215 13.94 21.505 14.39 ;
        RECT 21.215 14.39 21.83 14.69 ;
        RECT 21.265 38.22 21.425 38.52 ;
        RECT 21.265 38.22 21.425 38.75 ;
        RECT 21.265 38.75 21.425 40.75 ;
        RECT 21.35 36.51 21.85 37.11 ;
        RECT 21.37 14.39 21.83 14.69 ;
        RECT 21.37 22.55 21.83 22.85 ;
        RECT 21.37 22.55 21.985 22.85 ;
        RECT 21.47 37.69 21.73 37.99 ;
        RECT 21.47 37.69 22.945 37.99 ;
        RECT 21.695 22.85 21.985 23.3 ;
        RECT 21.775 38.75 21.935 40.75 ;
        RECT 21.775 40.75 21.935 41.28 ;
        RECT 21.775 40.98 21.935 41.28 ;
        RECT 21.775 40.98 22.465 41.28 ;
        RECT 21.825 6.39 23.775 6.63 ;
        RECT 21.875 8.66 23.725 8.9 ;
        RECT 21.875 8.66 25.345 8.9 ;
        RECT 22.45 6.865 23.15 8.42 ;
        RECT 23.135 27.4 24.13 27.7 ;
        RECT 23.24 26.43 24.76 27.03 ;
        RECT 23.24 26.43 24.865 27.03 ;
        RECT 23.615 27.93 23.905 28.23 ;
        RECT 23.665 27.93 23.825 28.23 ;
        RECT 23.665 27.93 23.825 28.46 ;
        RECT 23.665 28.46 23.825 30.46 ;
        RECT 23.87 27.4 24.13 27.7 ;
        RECT 24.095 30.69 24.385 30.99 ;
        RECT 24.175 28.46 24.335 30.46 ;
        RECT 24.175 30.46 24.335 30.99 ;
        RECT 24.175 30.69 24.335 30.99 ;
        RECT 25.055 8.9 25.345 9.35 ;
        RECT 27.455 35.51 30.49 36.11 ;
        RECT 27.935 36.69 30.37 36.99 ;
        RECT 28.415 41.98 30.065 42.28 ;
        RECT 28.895 22.55 30.47 22.85 ;
        RECT 28.895 22.85 29.185 23.3 ;
        RECT 29.375 13.94 29.665 14.39 ;
        RECT 29.375 14.39 30.47 14.69 ;
        RECT 29.855 25.43 31.72 26.03 ;
        RECT 29.905 37.75 30.065 41.75 ;
        RECT 29.905 41.75 30.065 42.28 ;
        RECT 29.905 41.98 30.065 42.28 ;
        RECT 29.99 35.51 30.49 36.11 ;
        RECT 30.01 14.39 30.47 14.69 ;
        RECT 30.01 22.55 30.47 22.85 ;
        RECT 30.11 36.69 30.37 36.99 ;
        RECT 30.2 25.43 31.72 26.03 ;
        RECT 30.335 31.69 30.785 31.99 ;
        RECT 30.415 37.22 30.575 37.52 ;
        RECT 30.415 37.22 30.575 37.75 ;
        RECT 30.415 37.22 32.545 37.52 ;
        RECT 30.415 37.75 30.575 41.75 ;
        RECT 30.625 27.46 30.785 31.46 ;
        RECT 30.625 31.46 30.785 31.99 ;
        RECT 30.625 31.69 30.785 31.99 ;
        RECT 30.68 7.575 32.2 8.175 ;
        RECT 30.815 26.93 31.295 27.23 ;
        RECT 30.83 26.4 31.09 26.7 ;
        RECT 30.83 26.4 32.065 26.7 ;
        RECT 31.135 26.93 31.295 27.23 ;
        RECT 31.135 26.93 31.295 27.46 ;
        RECT 31.135 27.46 31.295 31.46 ;
        RECT 31.295 8.175 31.585 8.625 ;
      LAYER Metal2 ;
        RECT 2.06 36.75 2.26 37.47 ;
        RECT 2.06 43.7 2.26 46.54 ;
        RECT 2.495 23.9 13.345 24.1 ;
        RECT 2.54 25.93 2.74 26.65 ;
        RECT 3.02 7.925 3.22 8.645 ;
        RECT 3.455 24.38 31.105 24.58 ;
        RECT 3.5 26.46 3.7 27.18 ;
        RECT 3.935 33.02 28.225 33.22 ;
        RECT 3.98 31.74 4.18 32.46 ;
        RECT 4.46 24.96 4.66 25.68 ;
        RECT 4.895 11.9 25.825 12.51 ;
        RECT 4.94 13.92 5.14 14.64 ;
        RECT 5.42 22.6 5.62 23.32 ;
        RECT 5.9 42.03 6.1 42.75 ;
        RECT 6.38 36.22 6.58 36.94 ;
        RECT 6.86 35.04 7.06 35.76 ;
        RECT 6.86 43.7 7.06 46.54 ;
        RECT 8.735 6.865 12.505 8.42 ;
        RECT 8.735 12.86 29.665 13.47 ;
        RECT 9.26 8.65 9.46 9.37 ;
        RECT 9.74 26.93 9.94 27.65 ;
        RECT 9.74 43.7 9.94 46.54 ;
        RECT 10.22 27.46 10.42 28.18 ;
        RECT 10.7 30.74 10.9 31.46 ;
        RECT 10.835 6.865 12.685 8.42 ;
        RECT 11.18 25.96 11.38 26.68 ;
        RECT 11.615 33.5 23.425 33.7 ;
        RECT 11.66 36.22 11.86 36.94 ;
        RECT 12.14 36.75 12.34 37.47 ;
        RECT 12.14 43.7 12.34 46.54 ;
        RECT 12.62 22.6 12.82 23.32 ;
        RECT 13.1 13.92 13.3 14.64 ;
        RECT 13.58 42.03 13.78 42.75 ;
        RECT 14.06 35.04 14.26 35.76 ;
        RECT 14.06 43.7 14.26 46.54 ;
        RECT 14.54 5.92 14.74 6.64 ;
        RECT 16.46 26.46 16.66 27.18 ;
        RECT 16.94 27.96 17.14 28.68 ;
        RECT 17.42 30.24 17.62 30.96 ;
        RECT 17.855 34.46 30.625 34.66 ;
        RECT 17.9 27.43 18.1 28.15 ;
        RECT 19.82 5.92 20.02 6.64 ;
        RECT 20.3 36.04 20.5 36.76 ;
        RECT 20.3 43.7 20.5 46.54 ;
        RECT 20.78 37.75 20.98 38.47 ;
        RECT 20.78 43.7 20.98 46.54 ;
        RECT 21.215 23.9 32.065 24.1 ;
        RECT 21.26 13.92 21.46 14.64 ;
        RECT 21.74 22.6 21.94 23.32 ;
        RECT 21.875 6.865 23.725 8.42 ;
        RECT 22.055 6.865 25.825 8.42 ;
        RECT 22.22 41.03 22.42 41.75 ;
        RECT 22.7 37.22 22.9 37.94 ;
        RECT 23.18 26.93 23.38 27.65 ;
        RECT 23.66 27.46 23.86 28.18 ;
        RECT 24.14 30.74 24.34 31.46 ;
        RECT 24.62 25.96 24.82 26.68 ;
        RECT 25.1 8.65 25.3 9.37 ;
        RECT 27.5 35.04 27.7 35.76 ;
        RECT 27.5 43.7 27.7 46.54 ;
        RECT 27.98 36.22 28.18 36.94 ;
        RECT 28.46 42.03 28.66 42.75 ;
        RECT 28.94 22.6 29.14 23.32 ;
        RECT 29.42 13.92 29.62 14.64 ;
        RECT 29.9 24.96 30.1 25.68 ;
        RECT 30.38 31.74 30.58 32.46 ;
        RECT 30.86 26.46 31.06 27.18 ;
        RECT 31.34 7.925 31.54 8.645 ;
        RECT 31.82 25.93 32.02 26.65 ;
        RECT 32.3 36.75 32.5 37.47 ;
        RECT 32.3 43.7 32.5 46.54 ;
      LAYER Metal3 ;
        RECT 2.06 36.75 2.26 44.4 ;
        RECT 2.06 45.84 2.26 47.665 ;
        RECT 2.54 23.855 2.74 26.22 ;
        RECT 3.02 1.775 3.22 8.625 ;
        RECT 3.5 24.335 3.7 26.75 ;
        RECT 3.98 32.17 4.18 33.265 ;
        RECT 4.46 1.775 4.66 25.25 ;
        RECT 4.94 11.855 5.14 14.64 ;
        RECT 5.42 22.6 5.62 24.145 ;
        RECT 5.9 32.975 6.1 42.75 ;
        RECT 6.38 32.975 6.58 36.51 ;
        RECT 6.86 35.04 7.06 44.4 ;
        RECT 6.86 45.84 7.06 47.665 ;
        RECT 8.78 6.885 8.98 13.515 ;
        RECT 9.26 8.65 9.46 45.265 ;
        RECT 9.74 26.93 9.94 44.4 ;
        RECT 9.74 45.84 9.94 47.665 ;
        RECT 10.22 1.775 10.42 27.75 ;
        RECT 10.7 24.335 10.9 31.46 ;
        RECT 11.18 1.775 11.38 26.25 ;
        RECT 11.66 33.455 11.86 36.51 ;
        RECT 12.14 36.75 12.34 44.4 ;
        RECT 12.14 45.84 12.34 47.665 ;
        RECT 12.62 1.775 12.82 23.3 ;
        RECT 13.1 13.94 13.3 24.145 ;
        RECT 13.58 33.935 13.78 42.75 ;
        RECT 14.06 35.04 14.26 44.4 ;
        RECT 14.06 45.84 14.26 47.665 ;
        RECT 14.54 3.695 14.74 6.64 ;
        RECT 16.46 1.775 16.66 26.75 ;
        RECT 16.94 1.775 17.14 28.25 ;
        RECT 17.42 30.67 17.62 33.745 ;
        RECT 17.9 27.43 18.1 34.705 ;
        RECT 19.82 3.695 20.02 6.64 ;
        RECT 20.3 36.04 20.5 44.4 ;
        RECT 20.3 45.84 20.5 47.665 ;
        RECT 20.78 37.75 20.98 44.4 ;
        RECT 20.78 45.84 20.98 47.665 ;
        RECT 21.26 13.94 21.46 24.145 ;
        RECT 21.74 1.775 21.94 23.3 ;
        RECT 22.22 33.455 22.42 41.75 ;
        RECT 22.7 34.415 22.9 37.51 ;
        RECT 23.18 26.93 23.38 33.745 ;
        RECT 23.66 1.775 23.86 27.75 ;
        RECT 24.14 31.17 24.34 34.225 ;
        RECT 24.62 1.775 24.82 26.25 ;
        RECT 25.1 8.65 25.3 45.265 ;
        RECT 25.58 6.885 25.78 12.555 ;
        RECT 27.5 35.04 27.7 44.4 ;
        RECT 27.5 45.84 27.7 47.665 ;
        RECT 27.98 32.975 28.18 36.51 ;
        RECT 28.46 34.415 28.66 42.75 ;
        RECT 28.94 22.6 29.14 24.145 ;
        RECT 29.42 12.815 29.62 14.64 ;
        RECT 29.9 1.775 30.1 25.25 ;
        RECT 30.38 32.17 30.58 34.705 ;
        RECT 30.86 24.335 31.06 26.75 ;
        RECT 31.34 1.775 31.54 8.625 ;
        RECT 31.82 23.855 32.02 26.22 ;
        RECT 32.3 36.75 32.5 44.4 ;
        RECT 32.3 45.84 32.5 47.665 ;
  END
END irb_cml2cmos

END LIBRARY
