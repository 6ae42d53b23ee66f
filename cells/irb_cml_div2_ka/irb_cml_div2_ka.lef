VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irb_cml_div2_ka
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN irb_cml_div2_ka 0 0 ;
  SIZE 72.96 BY 75.6 ;
  SYMMETRY X Y ;
  PIN CLK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 17.855 6.62 72.855 6.82 ;
    END
  END CLK_N
  PIN CLK_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 6.14 55.105 6.34 ;
    END
  END CLK_P
  PIN OUT_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 46.94 42.625 47.14 ;
    END
  END OUT_N
  PIN OUT_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 30.335 47.42 72.855 47.62 ;
    END
  END OUT_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.44 72.96 2.4 ;
    END
  END VBIAS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 70.56 72.96 71.52 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.84 72.96 4.8 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.92 41.655 2.44 42.255 ;
        RECT 1.4 11.015 2.92 11.615 ;
        RECT 1.535 42.255 1.825 42.705 ;
        RECT 2.015 11.615 2.305 12.065 ;
        RECT 2.88 57.515 3.84 57.815 ;
        RECT 2.88 59.175 3.84 59.475 ;
        RECT 2.975 57.065 3.265 57.515 ;
        RECT 3.455 59.475 3.745 59.925 ;
        RECT 3.8 28.215 5.32 28.815 ;
        RECT 4.415 28.815 4.705 29.265 ;
        RECT 6.465 40.47 8.415 40.71 ;
        RECT 6.515 42.74 8.365 42.98 ;
        RECT 6.815 40.02 7.105 40.47 ;
        RECT 7.09 40.945 7.79 42.5 ;
        RECT 7.295 42.98 7.585 43.43 ;
        RECT 7.665 9.83 9.615 10.07 ;
        RECT 7.715 12.1 9.565 12.34 ;
        RECT 8.255 12.34 8.545 12.79 ;
        RECT 8.29 10.305 8.99 11.86 ;
        RECT 9.215 9.38 9.505 9.83 ;
        RECT 9.6 57.515 10.56 57.815 ;
        RECT 9.6 59.175 10.56 59.475 ;
        RECT 9.695 57.065 9.985 57.515 ;
        RECT 10.175 59.475 10.465 59.925 ;
        RECT 14.015 29.3 17.005 29.54 ;
        RECT 14.015 29.54 14.305 29.99 ;
        RECT 14.495 40.02 14.785 40.47 ;
        RECT 14.495 40.47 16.575 40.71 ;
        RECT 14.625 40.47 16.575 40.71 ;
        RECT 14.675 42.74 16.525 42.98 ;
        RECT 15.105 27.03 17.055 27.27 ;
        RECT 15.105 27.03 18.625 27.27 ;
        RECT 15.155 29.3 17.005 29.54 ;
        RECT 15.25 40.945 15.95 42.5 ;
        RECT 15.455 42.98 15.745 43.43 ;
        RECT 15.73 27.505 16.43 29.06 ;
        RECT 15.935 68.215 16.55 68.515 ;
        RECT 15.935 68.515 16.225 68.965 ;
        RECT 16.09 48.47 16.55 48.77 ;
        RECT 16.09 48.47 16.705 48.77 ;
        RECT 16.09 68.215 16.55 68.515 ;
        RECT 16.305 9.83 18.255 10.07 ;
        RECT 16.355 12.1 18.205 12.34 ;
        RECT 16.415 48.02 16.705 48.47 ;
        RECT 16.93 10.305 17.63 11.86 ;
        RECT 17.375 12.34 17.665 12.79 ;
        RECT 17.855 9.38 18.145 9.83 ;
        RECT 18.335 26.58 18.625 27.03 ;
        RECT 21.695 48.02 21.985 48.47 ;
        RECT 21.695 48.47 22.31 48.77 ;
        RECT 21.85 48.47 22.31 48.77 ;
        RECT 21.85 68.215 22.31 68.515 ;
        RECT 21.85 68.215 22.465 68.515 ;
        RECT 22.175 68.515 22.465 68.965 ;
        RECT 22.545 40.47 24.495 40.71 ;
        RECT 22.545 40.47 24.865 40.71 ;
        RECT 22.595 42.74 24.445 42.98 ;
        RECT 22.78 10.11 24.74 10.41 ;
        RECT 22.78 12.22 24.74 12.52 ;
        RECT 23.135 42.98 23.425 43.43 ;
        RECT 23.17 40.945 23.87 42.5 ;
        RECT 23.615 12.52 23.905 15.43 ;
        RECT 24.095 7.2 24.385 10.11 ;
        RECT 24.575 40.02 24.865 40.47 ;
        RECT 26.495 26.58 26.785 27.03 ;
        RECT 26.495 27.03 30.735 27.27 ;
        RECT 26.975 51.455 27.265 51.905 ;
        RECT 26.975 51.905 28.07 52.205 ;
        RECT 27.61 51.905 28.07 52.205 ;
        RECT 27.61 64.79 28.07 65.09 ;
        RECT 27.61 64.79 28.705 65.09 ;
        RECT 28.415 65.09 28.705 65.54 ;
        RECT 28.785 27.03 30.735 27.27 ;
        RECT 28.835 29.3 30.685 29.54 ;
        RECT 28.835 29.3 32.065 29.54 ;
        RECT 28.895 9.38 29.185 9.83 ;
        RECT 28.895 9.83 31.215 10.07 ;
        RECT 29.265 9.83 31.215 10.07 ;
        RECT 29.315 12.1 31.165 12.34 ;
        RECT 29.41 27.505 30.11 29.06 ;
        RECT 29.855 12.34 30.145 12.79 ;
        RECT 29.89 10.305 30.59 11.86 ;
        RECT 30.225 40.47 32.175 40.71 ;
        RECT 30.275 42.74 32.125 42.98 ;
        RECT 30.335 40.02 30.625 40.47 ;
        RECT 30.815 42.98 31.105 43.43 ;
        RECT 30.85 40.945 31.55 42.5 ;
        RECT 31.775 29.54 32.065 29.99 ;
        RECT 33.215 51.455 33.505 51.905 ;
        RECT 33.215 51.905 33.83 52.205 ;
        RECT 33.37 51.905 33.83 52.205 ;
        RECT 33.37 64.79 33.83 65.09 ;
        RECT 33.37 64.79 33.985 65.09 ;
        RECT 33.695 65.09 33.985 65.54 ;
        RECT 35.72 41.655 37.24 42.255 ;
        RECT 36.095 42.255 36.385 42.705 ;
        RECT 37.905 9.83 39.855 10.07 ;
        RECT 37.905 9.83 40.225 10.07 ;
        RECT 37.955 12.1 39.805 12.34 ;
        RECT 38.495 12.34 38.785 12.79 ;
        RECT 38.53 10.305 39.23 11.86 ;
        RECT 38.975 64.79 39.59 65.09 ;
        RECT 38.975 65.09 39.265 65.54 ;
        RECT 39.13 51.905 39.59 52.205 ;
        RECT 39.13 51.905 39.745 52.205 ;
        RECT 39.13 64.79 39.59 65.09 ;
        RECT 39.455 51.455 39.745 51.905 ;
        RECT 39.935 9.38 40.225 9.83 ;
        RECT 40.785 40.47 42.735 40.71 ;
        RECT 40.835 42.74 42.685 42.98 ;
        RECT 40.895 29.3 44.125 29.54 ;
        RECT 40.895 29.54 41.185 29.99 ;
        RECT 41.41 40.945 42.11 42.5 ;
        RECT 41.855 42.98 42.145 43.43 ;
        RECT 42.225 27.03 44.175 27.27 ;
        RECT 42.225 27.03 46.465 27.27 ;
        RECT 42.275 29.3 44.125 29.54 ;
        RECT 42.335 40.02 42.625 40.47 ;
        RECT 42.85 27.505 43.55 29.06 ;
        RECT 44.255 64.79 45.35 65.09 ;
        RECT 44.255 65.09 44.545 65.54 ;
        RECT 44.38 10.11 46.34 10.41 ;
        RECT 44.38 12.22 46.34 12.52 ;
        RECT 44.735 7.2 45.025 10.11 ;
        RECT 44.89 51.905 45.35 52.205 ;
        RECT 44.89 51.905 45.985 52.205 ;
        RECT 44.89 64.79 45.35 65.09 ;
        RECT 45.215 12.52 45.505 15.43 ;
        RECT 45.695 51.455 45.985 51.905 ;
        RECT 46.175 26.58 46.465 27.03 ;
        RECT 48.095 40.02 48.385 40.47 ;
        RECT 48.095 40.47 50.415 40.71 ;
        RECT 48.465 40.47 50.415 40.71 ;
        RECT 48.515 42.74 50.365 42.98 ;
        RECT 48.68 11.015 50.2 11.615 ;
        RECT 49.055 11.615 49.345 12.065 ;
        RECT 49.09 40.945 49.79 42.5 ;
        RECT 49.535 42.98 49.825 43.43 ;
        RECT 50.495 68.215 51.11 68.515 ;
        RECT 50.495 68.515 50.785 68.965 ;
        RECT 50.65 48.47 51.11 48.77 ;
        RECT 50.65 48.47 51.265 48.77 ;
        RECT 50.65 68.215 51.11 68.515 ;
        RECT 50.975 48.02 51.265 48.47 ;
        RECT 54.335 26.58 54.625 27.03 ;
        RECT 54.335 27.03 57.855 27.27 ;
        RECT 54.705 9.83 56.655 10.07 ;
        RECT 54.755 12.1 56.605 12.34 ;
        RECT 54.815 9.38 55.105 9.83 ;
        RECT 55.295 12.34 55.585 12.79 ;
        RECT 55.33 10.305 56.03 11.86 ;
        RECT 55.905 27.03 57.855 27.27 ;
        RECT 55.955 29.3 57.805 29.54 ;
        RECT 55.955 29.3 58.945 29.54 ;
        RECT 56.255 48.02 56.545 48.47 ;
        RECT 56.255 48.47 56.87 48.77 ;
        RECT 56.385 40.47 58.335 40.71 ;
        RECT 56.385 40.47 58.465 40.71 ;
        RECT 56.41 48.47 56.87 48.77 ;
        RECT 56.41 68.215 56.87 68.515 ;
        RECT 56.41 68.215 57.025 68.515 ;
        RECT 56.435 42.74 58.285 42.98 ;
        RECT 56.53 27.505 57.23 29.06 ;
        RECT 56.735 68.515 57.025 68.965 ;
        RECT 57.01 40.945 57.71 42.5 ;
        RECT 57.215 42.98 57.505 43.43 ;
        RECT 58.175 40.02 58.465 40.47 ;
        RECT 58.655 29.54 58.945 29.99 ;
        RECT 62.4 57.515 63.36 57.815 ;
        RECT 62.4 59.175 63.36 59.475 ;
        RECT 62.495 59.475 62.785 59.925 ;
        RECT 62.975 57.065 63.265 57.515 ;
        RECT 63.345 9.83 65.295 10.07 ;
        RECT 63.395 12.1 65.245 12.34 ;
        RECT 63.455 9.38 63.745 9.83 ;
        RECT 63.97 10.305 64.67 11.86 ;
        RECT 64.415 12.34 64.705 12.79 ;
        RECT 64.545 40.47 66.495 40.71 ;
        RECT 64.595 42.74 66.445 42.98 ;
        RECT 65.17 40.945 65.87 42.5 ;
        RECT 65.375 42.98 65.665 43.43 ;
        RECT 65.855 40.02 66.145 40.47 ;
        RECT 67.64 28.215 69.16 28.815 ;
        RECT 68.255 28.815 68.545 29.265 ;
        RECT 69.12 57.515 70.08 57.815 ;
        RECT 69.12 59.175 70.08 59.475 ;
        RECT 69.215 59.475 69.505 59.925 ;
        RECT 69.695 57.065 69.985 57.515 ;
        RECT 70.04 11.015 71.56 11.615 ;
        RECT 70.52 41.655 72.04 42.255 ;
        RECT 70.655 11.615 70.945 12.065 ;
        RECT 71.135 42.255 71.425 42.705 ;
      LAYER Metal2 ;
        RECT 1.58 42.005 1.78 42.725 ;
        RECT 2.06 11.365 2.26 12.085 ;
        RECT 3.02 57.045 3.22 57.765 ;
        RECT 3.455 45.98 58.465 46.18 ;
        RECT 3.5 59.225 3.7 59.945 ;
        RECT 4.46 28.565 4.66 29.285 ;
        RECT 6.515 40.945 8.365 42.5 ;
        RECT 6.695 40.945 8.185 42.5 ;
        RECT 6.86 40 7.06 40.72 ;
        RECT 7.34 42.73 7.54 43.45 ;
        RECT 7.715 10.305 9.565 11.86 ;
        RECT 7.775 32.54 65.185 33.15 ;
        RECT 7.895 10.305 9.385 11.86 ;
        RECT 8.3 12.09 8.5 12.81 ;
        RECT 8.735 16.22 27.265 16.83 ;
        RECT 9.26 9.36 9.46 10.08 ;
        RECT 9.74 57.045 9.94 57.765 ;
        RECT 10.22 59.225 10.42 59.945 ;
        RECT 13.535 27.505 16.825 29.06 ;
        RECT 13.535 36.38 59.425 36.99 ;
        RECT 14.06 29.29 14.26 30.01 ;
        RECT 14.495 46.46 69.505 46.66 ;
        RECT 14.54 40 14.74 40.72 ;
        RECT 14.675 40.945 16.525 42.5 ;
        RECT 14.855 40.945 16.345 42.5 ;
        RECT 14.975 33.5 58.945 34.11 ;
        RECT 15.155 27.505 17.005 29.06 ;
        RECT 15.5 42.73 15.7 43.45 ;
        RECT 15.98 68.265 16.18 68.985 ;
        RECT 16.355 10.305 18.205 11.86 ;
        RECT 16.46 48 16.66 48.72 ;
        RECT 16.535 10.305 18.025 11.86 ;
        RECT 16.895 17.18 33.505 17.79 ;
        RECT 17.42 12.09 17.62 12.81 ;
        RECT 17.9 9.36 18.1 10.08 ;
        RECT 18.38 26.56 18.58 27.28 ;
        RECT 21.695 35.42 41.665 36.03 ;
        RECT 21.74 48 21.94 48.72 ;
        RECT 22.175 37.34 50.785 37.95 ;
        RECT 22.22 68.265 22.42 68.985 ;
        RECT 22.595 40.945 24.445 42.5 ;
        RECT 22.655 34.46 51.265 35.07 ;
        RECT 22.655 40.945 24.265 42.5 ;
        RECT 23.18 42.73 23.38 43.45 ;
        RECT 23.615 18.14 29.665 21.21 ;
        RECT 23.66 12.27 23.86 15.43 ;
        RECT 24.14 7.2 24.34 10.36 ;
        RECT 24.62 40 24.82 40.72 ;
        RECT 26.54 26.56 26.74 27.28 ;
        RECT 27.02 51.435 27.22 52.155 ;
        RECT 28.46 64.84 28.66 65.56 ;
        RECT 28.835 27.505 30.685 29.06 ;
        RECT 28.94 2.9 29.14 5.74 ;
        RECT 28.94 9.36 29.14 10.08 ;
        RECT 29.015 27.505 32.545 29.06 ;
        RECT 29.315 10.305 31.165 11.86 ;
        RECT 29.375 10.305 30.985 11.86 ;
        RECT 29.9 12.09 30.1 12.81 ;
        RECT 30.275 40.945 32.125 42.5 ;
        RECT 30.38 40 30.58 40.72 ;
        RECT 30.455 40.945 31.945 42.5 ;
        RECT 30.86 42.73 31.06 43.45 ;
        RECT 31.82 29.29 32.02 30.01 ;
        RECT 33.26 51.435 33.46 52.155 ;
        RECT 33.74 64.84 33.94 65.56 ;
        RECT 36.14 42.005 36.34 42.725 ;
        RECT 37.955 10.305 39.805 11.86 ;
        RECT 38.015 10.305 39.625 11.86 ;
        RECT 38.015 21.5 45.505 24.57 ;
        RECT 38.54 12.09 38.74 12.81 ;
        RECT 39.02 64.84 39.22 65.56 ;
        RECT 39.455 17.18 56.065 17.79 ;
        RECT 39.5 51.435 39.7 52.155 ;
        RECT 39.98 2.9 40.18 5.74 ;
        RECT 39.98 9.36 40.18 10.08 ;
        RECT 40.415 27.505 43.945 29.06 ;
        RECT 40.835 40.945 42.685 42.5 ;
        RECT 40.94 29.29 41.14 30.01 ;
        RECT 41.015 40.945 42.505 42.5 ;
        RECT 41.9 42.73 42.1 43.45 ;
        RECT 42.275 27.505 44.125 29.06 ;
        RECT 42.38 40 42.58 40.72 ;
        RECT 44.3 64.84 44.5 65.56 ;
        RECT 44.78 7.2 44.98 10.36 ;
        RECT 45.26 12.27 45.46 15.43 ;
        RECT 45.695 16.22 64.225 16.83 ;
        RECT 45.74 51.435 45.94 52.155 ;
        RECT 46.22 26.56 46.42 27.28 ;
        RECT 48.14 40 48.34 40.72 ;
        RECT 48.515 40.945 50.365 42.5 ;
        RECT 48.695 40.945 50.305 42.5 ;
        RECT 49.1 11.365 49.3 12.085 ;
        RECT 49.58 42.73 49.78 43.45 ;
        RECT 50.54 68.265 50.74 68.985 ;
        RECT 51.02 48 51.22 48.72 ;
        RECT 54.38 26.56 54.58 27.28 ;
        RECT 54.755 10.305 56.605 11.86 ;
        RECT 54.86 9.36 55.06 10.08 ;
        RECT 54.935 10.305 56.425 11.86 ;
        RECT 55.34 12.09 55.54 12.81 ;
        RECT 55.955 27.505 57.805 29.06 ;
        RECT 56.135 27.505 59.425 29.06 ;
        RECT 56.3 48 56.5 48.72 ;
        RECT 56.435 40.945 58.285 42.5 ;
        RECT 56.615 40.945 58.105 42.5 ;
        RECT 56.78 68.265 56.98 68.985 ;
        RECT 57.26 42.73 57.46 43.45 ;
        RECT 58.22 40 58.42 40.72 ;
        RECT 58.7 29.29 58.9 30.01 ;
        RECT 62.54 59.225 62.74 59.945 ;
        RECT 63.02 57.045 63.22 57.765 ;
        RECT 63.395 10.305 65.245 11.86 ;
        RECT 63.5 9.36 63.7 10.08 ;
        RECT 63.575 10.305 65.065 11.86 ;
        RECT 64.46 12.09 64.66 12.81 ;
        RECT 64.595 40.945 66.445 42.5 ;
        RECT 64.775 40.945 66.265 42.5 ;
        RECT 65.42 42.73 65.62 43.45 ;
        RECT 65.9 40 66.1 40.72 ;
        RECT 68.3 28.565 68.5 29.285 ;
        RECT 69.26 59.225 69.46 59.945 ;
        RECT 69.74 57.045 69.94 57.765 ;
        RECT 70.7 11.365 70.9 12.085 ;
        RECT 71.18 42.005 71.38 42.725 ;
      LAYER Metal3 ;
        RECT 1.58 4.175 1.78 42.705 ;
        RECT 2.06 4.175 2.26 12.065 ;
        RECT 3.02 57.065 3.22 71.185 ;
        RECT 3.5 45.935 3.7 59.925 ;
        RECT 4.46 4.175 4.66 29.265 ;
        RECT 6.86 40.02 7.06 47.185 ;
        RECT 7.34 42.73 7.54 46.225 ;
        RECT 7.82 32.495 8.02 42.485 ;
        RECT 8.3 12.09 8.5 71.185 ;
        RECT 8.78 10.325 8.98 16.875 ;
        RECT 9.26 6.095 9.46 10.08 ;
        RECT 9.74 57.065 9.94 71.185 ;
        RECT 10.22 46.895 10.42 59.925 ;
        RECT 13.58 27.525 13.78 37.035 ;
        RECT 14.06 29.29 14.26 33.195 ;
        RECT 14.54 40.02 14.74 46.705 ;
        RECT 15.02 33.455 15.22 42.485 ;
        RECT 15.5 42.73 15.7 46.225 ;
        RECT 15.98 36.335 16.18 68.965 ;
        RECT 16.46 33.455 16.66 48.72 ;
        RECT 16.94 10.325 17.14 17.835 ;
        RECT 17.42 12.09 17.62 71.185 ;
        RECT 17.9 6.575 18.1 10.08 ;
        RECT 18.38 16.175 18.58 27.28 ;
        RECT 21.74 35.375 21.94 48.72 ;
        RECT 22.22 37.295 22.42 68.965 ;
        RECT 22.7 34.415 22.9 42.485 ;
        RECT 23.18 42.73 23.38 47.185 ;
        RECT 23.66 12.27 23.86 21.255 ;
        RECT 24.14 4.175 24.34 10.36 ;
        RECT 24.62 40.02 24.82 46.705 ;
        RECT 26.54 17.135 26.74 27.28 ;
        RECT 27.02 16.175 27.22 52.155 ;
        RECT 28.46 4.175 28.66 65.54 ;
        RECT 28.94 1.775 29.14 3.6 ;
        RECT 28.94 5.04 29.14 10.08 ;
        RECT 29.42 10.325 29.62 21.255 ;
        RECT 29.9 12.09 30.1 37.035 ;
        RECT 30.38 40.02 30.58 47.665 ;
        RECT 30.86 42.73 31.06 47.185 ;
        RECT 31.34 35.375 31.54 42.485 ;
        RECT 31.82 29.29 32.02 35.115 ;
        RECT 32.3 27.525 32.5 37.995 ;
        RECT 33.26 17.135 33.46 52.155 ;
        RECT 33.74 4.175 33.94 65.54 ;
        RECT 36.14 4.175 36.34 42.705 ;
        RECT 38.06 10.325 38.26 24.615 ;
        RECT 38.54 12.09 38.74 37.995 ;
        RECT 39.02 4.175 39.22 65.54 ;
        RECT 39.5 17.135 39.7 52.155 ;
        RECT 39.98 1.775 40.18 3.6 ;
        RECT 39.98 5.04 40.18 10.08 ;
        RECT 40.46 27.525 40.66 37.995 ;
        RECT 40.94 29.29 41.14 36.075 ;
        RECT 41.42 35.375 41.62 42.485 ;
        RECT 41.9 42.73 42.1 47.665 ;
        RECT 42.38 40.02 42.58 47.185 ;
        RECT 44.3 4.175 44.5 65.54 ;
        RECT 44.78 4.175 44.98 10.36 ;
        RECT 45.26 12.27 45.46 24.615 ;
        RECT 45.74 16.175 45.94 52.155 ;
        RECT 46.22 17.135 46.42 27.28 ;
        RECT 48.14 40.02 48.34 46.225 ;
        RECT 49.1 4.175 49.3 12.065 ;
        RECT 49.58 42.73 49.78 47.665 ;
        RECT 50.06 34.415 50.26 42.485 ;
        RECT 50.54 37.295 50.74 68.965 ;
        RECT 51.02 34.415 51.22 48.72 ;
        RECT 54.38 16.175 54.58 27.28 ;
        RECT 54.86 6.095 55.06 10.08 ;
        RECT 55.34 12.09 55.54 71.185 ;
        RECT 55.82 10.325 56.02 17.835 ;
        RECT 56.3 32.495 56.5 48.72 ;
        RECT 56.78 36.335 56.98 68.965 ;
        RECT 57.26 42.73 57.46 46.705 ;
        RECT 57.74 33.455 57.94 42.485 ;
        RECT 58.22 40.02 58.42 46.225 ;
        RECT 58.7 29.29 58.9 34.155 ;
        RECT 59.18 27.525 59.38 37.035 ;
        RECT 62.54 47.375 62.74 59.925 ;
        RECT 63.02 57.065 63.22 71.185 ;
        RECT 63.5 6.575 63.7 10.08 ;
        RECT 63.98 10.325 64.18 16.875 ;
        RECT 64.46 12.09 64.66 71.185 ;
        RECT 64.94 32.495 65.14 42.485 ;
        RECT 65.42 42.73 65.62 46.705 ;
        RECT 65.9 40.02 66.1 47.665 ;
        RECT 68.3 4.175 68.5 29.265 ;
        RECT 69.26 46.415 69.46 59.925 ;
        RECT 69.74 57.065 69.94 71.185 ;
        RECT 70.7 4.175 70.9 12.065 ;
        RECT 71.18 4.175 71.38 42.705 ;
  END
END irb_cml_div2_ka

END LIBRARY
