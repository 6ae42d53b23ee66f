VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irb_cml_div2_ka
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN irb_cml_div2_ka 0 0 ;
  SIZE 72.96 BY 68.04 ;
  SYMMETRY X Y ;
  PIN CLK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.815 6.62 72.96 6.82 ;
    END
  END CLK_N
  PIN CLK_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 6.14 54.145 6.34 ;
    END
  END CLK_P
  PIN OUT_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 39.47 42.625 39.67 ;
    END
  END OUT_N
  PIN OUT_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 30.335 39.95 72.96 40.15 ;
    END
  END OUT_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.84 72.96 4.8 ;
    END
  END VBIAS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 62.955 72.96 63.915 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.44 72.96 2.4 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.92 34.275 2.44 34.875 ;
        RECT 1.535 34.875 1.825 35.325 ;
        RECT 1.88 10.455 3.4 11.055 ;
        RECT 2.015 51.705 3.36 52.005 ;
        RECT 2.015 52.005 2.305 52.455 ;
        RECT 2.4 50.045 3.36 50.345 ;
        RECT 2.4 51.705 3.36 52.005 ;
        RECT 2.495 11.055 2.785 11.505 ;
        RECT 2.975 49.595 3.265 50.045 ;
        RECT 3.8 20.925 5.32 21.525 ;
        RECT 4.415 21.525 4.705 21.975 ;
        RECT 6.335 32.64 6.625 33.09 ;
        RECT 6.335 33.09 8.415 33.33 ;
        RECT 6.465 33.09 8.415 33.33 ;
        RECT 6.515 35.36 8.365 35.6 ;
        RECT 7.09 33.565 7.79 35.12 ;
        RECT 7.295 35.6 7.585 36.05 ;
        RECT 7.775 51.705 8.88 52.005 ;
        RECT 7.775 52.005 8.065 52.455 ;
        RECT 7.92 50.045 8.88 50.345 ;
        RECT 7.92 51.705 8.88 52.005 ;
        RECT 8.255 49.595 8.545 50.045 ;
        RECT 9.105 9.27 11.055 9.51 ;
        RECT 9.155 11.54 11.005 11.78 ;
        RECT 9.215 8.82 9.505 9.27 ;
        RECT 9.695 11.78 9.985 12.23 ;
        RECT 9.73 9.745 10.43 11.3 ;
        RECT 13.055 40.55 13.345 41 ;
        RECT 13.055 41 13.67 41.3 ;
        RECT 13.21 41 13.67 41.3 ;
        RECT 13.21 60.745 13.67 61.045 ;
        RECT 13.21 60.745 13.825 61.045 ;
        RECT 13.535 61.045 13.825 61.495 ;
        RECT 14.495 19.29 14.785 19.74 ;
        RECT 14.495 19.74 17.055 19.98 ;
        RECT 14.625 33.09 16.575 33.33 ;
        RECT 14.675 35.36 16.525 35.6 ;
        RECT 14.975 32.64 15.265 33.09 ;
        RECT 15.105 19.74 17.055 19.98 ;
        RECT 15.155 22.01 17.005 22.25 ;
        RECT 15.25 33.565 15.95 35.12 ;
        RECT 15.455 35.6 15.745 36.05 ;
        RECT 15.73 20.215 16.43 21.77 ;
        RECT 16.415 22.25 16.705 22.7 ;
        RECT 17.855 40.55 18.145 41 ;
        RECT 17.855 41 18.47 41.3 ;
        RECT 18.01 41 18.47 41.3 ;
        RECT 18.01 60.745 18.47 61.045 ;
        RECT 18.01 60.745 18.625 61.045 ;
        RECT 18.335 61.045 18.625 61.495 ;
        RECT 18.705 9.27 20.655 9.51 ;
        RECT 18.755 11.54 20.605 11.78 ;
        RECT 18.815 8.82 19.105 9.27 ;
        RECT 19.295 11.78 19.585 12.23 ;
        RECT 19.33 9.745 20.03 11.3 ;
        RECT 22.175 32.64 22.465 33.09 ;
        RECT 22.175 33.09 24.495 33.33 ;
        RECT 22.545 33.09 24.495 33.33 ;
        RECT 22.595 35.36 24.445 35.6 ;
        RECT 22.78 49.82 24.74 50.12 ;
        RECT 22.78 51.93 24.74 52.23 ;
        RECT 23.135 35.6 23.425 36.05 ;
        RECT 23.17 33.565 23.87 35.12 ;
        RECT 23.615 49.37 23.905 49.82 ;
        RECT 24.095 52.23 24.385 52.68 ;
        RECT 27.455 22.01 30.685 22.25 ;
        RECT 27.455 22.25 27.745 22.7 ;
        RECT 27.935 8.82 28.225 9.27 ;
        RECT 27.935 9.27 30.255 9.51 ;
        RECT 28.305 9.27 30.255 9.51 ;
        RECT 28.355 11.54 30.205 11.78 ;
        RECT 28.785 19.74 30.735 19.98 ;
        RECT 28.785 19.74 32.545 19.98 ;
        RECT 28.835 22.01 30.685 22.25 ;
        RECT 28.895 57.32 29.51 57.62 ;
        RECT 28.895 57.62 29.185 58.07 ;
        RECT 28.93 9.745 29.63 11.3 ;
        RECT 29.05 44.435 29.51 44.735 ;
        RECT 29.05 44.435 29.665 44.735 ;
        RECT 29.05 57.32 29.51 57.62 ;
        RECT 29.375 43.985 29.665 44.435 ;
        RECT 29.41 20.215 30.11 21.77 ;
        RECT 29.855 11.78 30.145 12.23 ;
        RECT 30.225 33.09 32.175 33.33 ;
        RECT 30.275 35.36 32.125 35.6 ;
        RECT 30.335 32.64 30.625 33.09 ;
        RECT 30.815 35.6 31.105 36.05 ;
        RECT 30.85 33.565 31.55 35.12 ;
        RECT 32.255 19.29 32.545 19.74 ;
        RECT 33.695 43.985 33.985 44.435 ;
        RECT 33.695 44.435 34.31 44.735 ;
        RECT 33.85 44.435 34.31 44.735 ;
        RECT 33.85 57.32 34.31 57.62 ;
        RECT 33.85 57.32 34.465 57.62 ;
        RECT 34.175 57.62 34.465 58.07 ;
        RECT 35.72 34.275 37.24 34.875 ;
        RECT 36.095 34.875 36.385 35.325 ;
        RECT 37.905 9.27 39.855 9.51 ;
        RECT 37.905 9.27 40.225 9.51 ;
        RECT 37.955 11.54 39.805 11.78 ;
        RECT 38.495 57.32 39.11 57.62 ;
        RECT 38.495 57.62 38.785 58.07 ;
        RECT 38.53 9.745 39.23 11.3 ;
        RECT 38.65 44.435 39.11 44.735 ;
        RECT 38.65 44.435 39.265 44.735 ;
        RECT 38.65 57.32 39.11 57.62 ;
        RECT 38.975 43.985 39.265 44.435 ;
        RECT 39.455 11.78 39.745 12.23 ;
        RECT 39.935 8.82 40.225 9.27 ;
        RECT 40.415 19.29 40.705 19.74 ;
        RECT 40.415 19.74 44.175 19.98 ;
        RECT 40.785 33.09 42.735 33.33 ;
        RECT 40.835 35.36 42.685 35.6 ;
        RECT 41.41 33.565 42.11 35.12 ;
        RECT 41.855 35.6 42.145 36.05 ;
        RECT 42.225 19.74 44.175 19.98 ;
        RECT 42.275 22.01 44.125 22.25 ;
        RECT 42.275 22.01 45.505 22.25 ;
        RECT 42.335 32.64 42.625 33.09 ;
        RECT 42.85 20.215 43.55 21.77 ;
        RECT 43.295 43.985 43.585 44.435 ;
        RECT 43.295 44.435 43.91 44.735 ;
        RECT 43.45 44.435 43.91 44.735 ;
        RECT 43.45 57.32 43.91 57.62 ;
        RECT 43.45 57.32 44.065 57.62 ;
        RECT 43.775 57.62 44.065 58.07 ;
        RECT 45.215 22.25 45.505 22.7 ;
        RECT 45.32 10.455 46.84 11.055 ;
        RECT 45.695 11.055 45.985 11.505 ;
        RECT 48.22 49.82 50.18 50.12 ;
        RECT 48.22 51.93 50.18 52.23 ;
        RECT 48.465 33.09 50.415 33.33 ;
        RECT 48.465 33.09 50.785 33.33 ;
        RECT 48.515 35.36 50.365 35.6 ;
        RECT 48.575 52.23 48.865 52.68 ;
        RECT 49.055 49.37 49.345 49.82 ;
        RECT 49.09 33.565 49.79 35.12 ;
        RECT 49.535 35.6 49.825 36.05 ;
        RECT 50.495 32.64 50.785 33.09 ;
        RECT 52.305 9.27 54.255 9.51 ;
        RECT 52.355 11.54 54.205 11.78 ;
        RECT 52.93 9.745 53.63 11.3 ;
        RECT 53.375 11.78 53.665 12.23 ;
        RECT 53.855 8.82 54.145 9.27 ;
        RECT 54.335 60.745 54.95 61.045 ;
        RECT 54.335 61.045 54.625 61.495 ;
        RECT 54.49 41 54.95 41.3 ;
        RECT 54.49 41 55.105 41.3 ;
        RECT 54.49 60.745 54.95 61.045 ;
        RECT 54.815 40.55 55.105 41 ;
        RECT 55.905 19.74 57.855 19.98 ;
        RECT 55.905 19.74 58.465 19.98 ;
        RECT 55.955 22.01 57.805 22.25 ;
        RECT 56.255 22.25 56.545 22.7 ;
        RECT 56.385 33.09 58.335 33.33 ;
        RECT 56.435 35.36 58.285 35.6 ;
        RECT 56.53 20.215 57.23 21.77 ;
        RECT 57.01 33.565 57.71 35.12 ;
        RECT 57.215 35.6 57.505 36.05 ;
        RECT 57.695 32.64 57.985 33.09 ;
        RECT 58.175 19.29 58.465 19.74 ;
        RECT 59.135 60.745 59.75 61.045 ;
        RECT 59.135 61.045 59.425 61.495 ;
        RECT 59.29 41 59.75 41.3 ;
        RECT 59.29 41 59.905 41.3 ;
        RECT 59.29 60.745 59.75 61.045 ;
        RECT 59.615 40.55 59.905 41 ;
        RECT 61.905 9.27 63.855 9.51 ;
        RECT 61.955 11.54 63.805 11.78 ;
        RECT 62.53 9.745 63.23 11.3 ;
        RECT 62.975 11.78 63.265 12.23 ;
        RECT 63.455 8.82 63.745 9.27 ;
        RECT 64.08 50.045 65.04 50.345 ;
        RECT 64.08 51.705 65.04 52.005 ;
        RECT 64.08 51.705 65.185 52.005 ;
        RECT 64.415 49.595 64.705 50.045 ;
        RECT 64.545 33.09 66.495 33.33 ;
        RECT 64.545 33.09 66.625 33.33 ;
        RECT 64.595 35.36 66.445 35.6 ;
        RECT 64.895 52.005 65.185 52.455 ;
        RECT 65.17 33.565 65.87 35.12 ;
        RECT 65.375 35.6 65.665 36.05 ;
        RECT 66.335 32.64 66.625 33.09 ;
        RECT 67.64 20.925 69.16 21.525 ;
        RECT 68.255 21.525 68.545 21.975 ;
        RECT 69.56 10.455 71.08 11.055 ;
        RECT 69.6 50.045 70.56 50.345 ;
        RECT 69.6 51.705 70.56 52.005 ;
        RECT 69.6 51.705 70.945 52.005 ;
        RECT 69.695 49.595 69.985 50.045 ;
        RECT 70.175 11.055 70.465 11.505 ;
        RECT 70.52 34.275 72.04 34.875 ;
        RECT 70.655 52.005 70.945 52.455 ;
        RECT 71.135 34.875 71.425 35.325 ;
      LAYER Metal2 ;
        RECT 1.58 2.9 1.78 5.74 ;
        RECT 1.58 34.625 1.78 35.345 ;
        RECT 2.015 38.51 57.985 38.71 ;
        RECT 2.06 51.755 2.26 52.475 ;
        RECT 2.54 2.9 2.74 5.74 ;
        RECT 2.54 10.805 2.74 11.525 ;
        RECT 3.02 49.575 3.22 50.295 ;
        RECT 4.46 2.9 4.66 5.74 ;
        RECT 4.46 21.275 4.66 21.995 ;
        RECT 6.38 32.62 6.58 33.34 ;
        RECT 6.515 33.565 8.365 35.12 ;
        RECT 6.695 33.565 8.185 35.12 ;
        RECT 6.815 25.16 66.145 25.77 ;
        RECT 7.34 35.35 7.54 36.07 ;
        RECT 7.82 51.755 8.02 52.475 ;
        RECT 8.3 49.575 8.5 50.295 ;
        RECT 9.155 9.745 11.005 11.3 ;
        RECT 9.26 8.8 9.46 9.52 ;
        RECT 9.335 9.745 10.825 11.3 ;
        RECT 9.74 11.53 9.94 12.25 ;
        RECT 10.175 14.69 29.665 15.3 ;
        RECT 13.055 26.12 57.025 26.73 ;
        RECT 13.1 40.53 13.3 41.25 ;
        RECT 13.535 29 59.425 29.61 ;
        RECT 13.58 60.795 13.78 61.515 ;
        RECT 14.54 19.27 14.74 19.99 ;
        RECT 14.675 33.565 16.525 35.12 ;
        RECT 14.855 33.565 16.345 35.12 ;
        RECT 14.975 38.99 70.945 39.19 ;
        RECT 15.02 32.62 15.22 33.34 ;
        RECT 15.155 20.215 17.005 21.77 ;
        RECT 15.335 20.215 17.185 21.77 ;
        RECT 15.5 35.35 15.7 36.07 ;
        RECT 16.46 22 16.66 22.72 ;
        RECT 17.855 28.04 45.505 28.65 ;
        RECT 17.9 40.53 18.1 41.25 ;
        RECT 18.335 29.96 54.625 30.57 ;
        RECT 18.38 60.795 18.58 61.515 ;
        RECT 18.755 9.745 20.605 11.3 ;
        RECT 18.86 8.8 19.06 9.52 ;
        RECT 18.935 9.745 20.425 11.3 ;
        RECT 19.34 11.53 19.54 12.25 ;
        RECT 19.775 15.65 33.985 16.26 ;
        RECT 22.22 32.62 22.42 33.34 ;
        RECT 22.595 33.565 24.445 35.12 ;
        RECT 22.655 27.08 55.105 27.69 ;
        RECT 22.655 33.565 24.265 35.12 ;
        RECT 23.18 35.35 23.38 36.07 ;
        RECT 23.615 16.61 28.705 17.22 ;
        RECT 23.66 49.35 23.86 50.07 ;
        RECT 24.14 2.9 24.34 5.74 ;
        RECT 24.14 51.98 24.34 52.7 ;
        RECT 27.5 22 27.7 22.72 ;
        RECT 27.98 8.8 28.18 9.52 ;
        RECT 28.355 9.745 30.205 11.3 ;
        RECT 28.415 9.745 30.025 11.3 ;
        RECT 28.835 20.215 30.685 21.77 ;
        RECT 28.94 2.9 29.14 5.74 ;
        RECT 28.94 57.37 29.14 58.09 ;
        RECT 29.015 20.215 32.065 21.77 ;
        RECT 29.42 43.965 29.62 44.685 ;
        RECT 29.9 11.53 30.1 12.25 ;
        RECT 30.275 33.565 32.125 35.12 ;
        RECT 30.38 32.62 30.58 33.34 ;
        RECT 30.455 33.565 31.945 35.12 ;
        RECT 30.86 35.35 31.06 36.07 ;
        RECT 32.3 19.27 32.5 19.99 ;
        RECT 33.74 43.965 33.94 44.685 ;
        RECT 34.22 2.9 34.42 5.74 ;
        RECT 34.22 57.37 34.42 58.09 ;
        RECT 36.14 2.9 36.34 5.74 ;
        RECT 36.14 34.625 36.34 35.345 ;
        RECT 37.955 9.745 39.805 11.3 ;
        RECT 38.015 9.745 39.625 11.3 ;
        RECT 38.015 16.61 49.345 17.22 ;
        RECT 38.54 2.9 38.74 5.74 ;
        RECT 38.54 57.37 38.74 58.09 ;
        RECT 38.975 15.65 53.185 16.26 ;
        RECT 39.02 43.965 39.22 44.685 ;
        RECT 39.5 11.53 39.7 12.25 ;
        RECT 39.98 8.8 40.18 9.52 ;
        RECT 40.46 19.27 40.66 19.99 ;
        RECT 40.835 33.565 42.685 35.12 ;
        RECT 40.895 20.215 43.945 21.77 ;
        RECT 41.015 33.565 42.505 35.12 ;
        RECT 41.9 35.35 42.1 36.07 ;
        RECT 42.275 20.215 44.125 21.77 ;
        RECT 42.38 32.62 42.58 33.34 ;
        RECT 43.295 14.69 62.785 15.3 ;
        RECT 43.34 43.965 43.54 44.685 ;
        RECT 43.82 2.9 44.02 5.74 ;
        RECT 43.82 57.37 44.02 58.09 ;
        RECT 45.26 22 45.46 22.72 ;
        RECT 45.74 2.9 45.94 5.74 ;
        RECT 45.74 10.805 45.94 11.525 ;
        RECT 48.515 33.565 50.365 35.12 ;
        RECT 48.62 2.9 48.82 5.74 ;
        RECT 48.62 51.98 48.82 52.7 ;
        RECT 48.695 33.565 50.305 35.12 ;
        RECT 49.1 49.35 49.3 50.07 ;
        RECT 49.58 35.35 49.78 36.07 ;
        RECT 50.54 32.62 50.74 33.34 ;
        RECT 52.355 9.745 54.205 11.3 ;
        RECT 52.535 9.745 54.025 11.3 ;
        RECT 53.42 11.53 53.62 12.25 ;
        RECT 53.9 8.8 54.1 9.52 ;
        RECT 54.38 60.795 54.58 61.515 ;
        RECT 54.86 40.53 55.06 41.25 ;
        RECT 55.775 20.215 57.625 21.77 ;
        RECT 55.955 20.215 57.805 21.77 ;
        RECT 56.3 22 56.5 22.72 ;
        RECT 56.435 33.565 58.285 35.12 ;
        RECT 56.615 33.565 58.105 35.12 ;
        RECT 57.26 35.35 57.46 36.07 ;
        RECT 57.74 32.62 57.94 33.34 ;
        RECT 58.22 19.27 58.42 19.99 ;
        RECT 59.18 60.795 59.38 61.515 ;
        RECT 59.66 40.53 59.86 41.25 ;
        RECT 61.955 9.745 63.805 11.3 ;
        RECT 62.135 9.745 63.625 11.3 ;
        RECT 63.02 11.53 63.22 12.25 ;
        RECT 63.5 8.8 63.7 9.52 ;
        RECT 64.46 49.575 64.66 50.295 ;
        RECT 64.595 33.565 66.445 35.12 ;
        RECT 64.775 33.565 66.265 35.12 ;
        RECT 64.94 51.755 65.14 52.475 ;
        RECT 65.42 35.35 65.62 36.07 ;
        RECT 66.38 32.62 66.58 33.34 ;
        RECT 68.3 2.9 68.5 5.74 ;
        RECT 68.3 21.275 68.5 21.995 ;
        RECT 69.74 49.575 69.94 50.295 ;
        RECT 70.22 2.9 70.42 5.74 ;
        RECT 70.22 10.805 70.42 11.525 ;
        RECT 70.7 51.755 70.9 52.475 ;
        RECT 71.18 2.9 71.38 5.74 ;
        RECT 71.18 34.625 71.38 35.345 ;
      LAYER Metal3 ;
        RECT 1.58 1.775 1.78 3.6 ;
        RECT 1.58 5.04 1.78 35.325 ;
        RECT 2.06 38.465 2.26 52.455 ;
        RECT 2.54 1.775 2.74 3.6 ;
        RECT 2.54 5.04 2.74 11.505 ;
        RECT 3.02 49.595 3.22 63.58 ;
        RECT 4.46 1.775 4.66 3.6 ;
        RECT 4.46 5.04 4.66 21.975 ;
        RECT 6.38 32.64 6.58 39.715 ;
        RECT 6.86 25.115 7.06 35.105 ;
        RECT 7.34 35.35 7.54 38.755 ;
        RECT 7.82 39.425 8.02 52.455 ;
        RECT 8.3 49.595 8.5 63.58 ;
        RECT 9.26 6.095 9.46 9.52 ;
        RECT 9.74 11.53 9.94 63.58 ;
        RECT 10.22 9.765 10.42 15.345 ;
        RECT 13.1 26.075 13.3 41.25 ;
        RECT 13.58 28.955 13.78 61.495 ;
        RECT 14.54 14.645 14.74 19.99 ;
        RECT 15.02 32.64 15.22 39.235 ;
        RECT 15.5 35.35 15.7 38.755 ;
        RECT 15.98 26.075 16.18 35.105 ;
        RECT 16.46 22 16.66 25.815 ;
        RECT 16.94 20.235 17.14 29.655 ;
        RECT 17.9 27.995 18.1 41.25 ;
        RECT 18.38 29.915 18.58 61.495 ;
        RECT 18.86 6.575 19.06 9.52 ;
        RECT 19.34 11.53 19.54 63.58 ;
        RECT 19.82 9.765 20.02 16.305 ;
        RECT 22.22 32.64 22.42 39.235 ;
        RECT 22.7 27.035 22.9 35.105 ;
        RECT 23.18 35.35 23.38 39.715 ;
        RECT 23.66 16.565 23.86 50.07 ;
        RECT 24.14 1.775 24.34 3.6 ;
        RECT 24.14 5.04 24.34 52.68 ;
        RECT 27.5 22 27.7 27.735 ;
        RECT 27.98 4.175 28.18 9.52 ;
        RECT 28.46 9.765 28.66 17.265 ;
        RECT 28.94 1.775 29.14 3.6 ;
        RECT 28.94 5.04 29.14 58.07 ;
        RECT 29.42 14.645 29.62 44.685 ;
        RECT 29.9 11.53 30.1 29.655 ;
        RECT 30.38 32.64 30.58 40.195 ;
        RECT 30.86 35.35 31.06 39.715 ;
        RECT 31.34 27.995 31.54 35.105 ;
        RECT 31.82 20.235 32.02 30.615 ;
        RECT 32.3 15.605 32.5 19.99 ;
        RECT 33.74 15.605 33.94 44.685 ;
        RECT 34.22 1.775 34.42 3.6 ;
        RECT 34.22 5.04 34.42 58.07 ;
        RECT 36.14 1.775 36.34 3.6 ;
        RECT 36.14 5.04 36.34 35.325 ;
        RECT 38.06 9.765 38.26 17.265 ;
        RECT 38.54 1.775 38.74 3.6 ;
        RECT 38.54 5.04 38.74 58.07 ;
        RECT 39.02 15.605 39.22 44.685 ;
        RECT 39.5 11.53 39.7 30.615 ;
        RECT 39.98 4.175 40.18 9.52 ;
        RECT 40.46 15.605 40.66 19.99 ;
        RECT 40.94 20.235 41.14 30.615 ;
        RECT 41.42 27.995 41.62 35.105 ;
        RECT 41.9 35.35 42.1 40.195 ;
        RECT 42.38 32.64 42.58 39.715 ;
        RECT 43.34 14.645 43.54 44.685 ;
        RECT 43.82 1.775 44.02 3.6 ;
        RECT 43.82 5.04 44.02 58.07 ;
        RECT 45.26 22 45.46 28.695 ;
        RECT 45.74 1.775 45.94 3.6 ;
        RECT 45.74 5.04 45.94 11.505 ;
        RECT 48.62 1.775 48.82 3.6 ;
        RECT 48.62 5.04 48.82 52.68 ;
        RECT 49.1 16.565 49.3 50.07 ;
        RECT 49.58 35.35 49.78 40.195 ;
        RECT 50.06 27.035 50.26 35.105 ;
        RECT 50.54 32.64 50.74 38.755 ;
        RECT 52.94 9.765 53.14 16.305 ;
        RECT 53.42 11.53 53.62 63.58 ;
        RECT 53.9 6.095 54.1 9.52 ;
        RECT 54.38 29.915 54.58 61.495 ;
        RECT 54.86 27.035 55.06 41.25 ;
        RECT 55.82 20.235 56.02 29.655 ;
        RECT 56.3 22 56.5 26.775 ;
        RECT 56.78 26.075 56.98 35.105 ;
        RECT 57.26 35.35 57.46 39.235 ;
        RECT 57.74 32.64 57.94 38.755 ;
        RECT 58.22 14.645 58.42 19.99 ;
        RECT 59.18 28.955 59.38 61.495 ;
        RECT 59.66 25.115 59.86 41.25 ;
        RECT 62.54 9.765 62.74 15.345 ;
        RECT 63.02 11.53 63.22 63.58 ;
        RECT 63.5 6.575 63.7 9.52 ;
        RECT 64.46 49.595 64.66 63.58 ;
        RECT 64.94 39.905 65.14 52.455 ;
        RECT 65.42 35.35 65.62 39.235 ;
        RECT 65.9 25.115 66.1 35.105 ;
        RECT 66.38 32.64 66.58 40.195 ;
        RECT 68.3 1.775 68.5 3.6 ;
        RECT 68.3 5.04 68.5 21.975 ;
        RECT 69.74 49.595 69.94 63.58 ;
        RECT 70.22 1.775 70.42 3.6 ;
        RECT 70.22 5.04 70.42 11.505 ;
        RECT 70.7 38.945 70.9 52.455 ;
        RECT 71.18 1.775 71.38 3.6 ;
        RECT 71.18 5.04 71.38 35.325 ;
  END
END irb_cml_div2_ka

END LIBRARY
