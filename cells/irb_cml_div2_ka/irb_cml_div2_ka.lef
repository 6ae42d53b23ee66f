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
        RECT 0 39.74 42.625 39.94 ;
    END
  END OUT_N
  PIN OUT_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 30.335 40.22 72.96 40.42 ;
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
        RECT 0 63.36 72.96 64.32 ;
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
        RECT 0.92 34.455 2.44 35.055 ;
        RECT 1.535 35.055 1.825 35.505 ;
        RECT 1.88 10.455 3.4 11.055 ;
        RECT 2.015 51.975 3.36 52.275 ;
        RECT 2.015 52.275 2.305 52.725 ;
        RECT 2.4 50.315 3.36 50.615 ;
        RECT 2.4 51.975 3.36 52.275 ;
        RECT 2.495 11.055 2.785 11.505 ;
        RECT 2.975 49.865 3.265 50.315 ;
        RECT 3.8 21.015 5.32 21.615 ;
        RECT 4.415 21.615 4.705 22.065 ;
        RECT 6.335 32.82 6.625 33.27 ;
        RECT 6.335 33.27 8.415 33.51 ;
        RECT 6.465 33.27 8.415 33.51 ;
        RECT 6.515 35.54 8.365 35.78 ;
        RECT 7.09 33.745 7.79 35.3 ;
        RECT 7.295 35.78 7.585 36.23 ;
        RECT 7.775 51.975 8.88 52.275 ;
        RECT 7.775 52.275 8.065 52.725 ;
        RECT 7.92 50.315 8.88 50.615 ;
        RECT 7.92 51.975 8.88 52.275 ;
        RECT 8.255 49.865 8.545 50.315 ;
        RECT 9.105 9.27 11.055 9.51 ;
        RECT 9.155 11.54 11.005 11.78 ;
        RECT 9.215 8.82 9.505 9.27 ;
        RECT 9.695 11.78 9.985 12.23 ;
        RECT 9.73 9.745 10.43 11.3 ;
        RECT 13.055 40.82 13.345 41.27 ;
        RECT 13.055 41.27 13.67 41.57 ;
        RECT 13.21 41.27 13.67 41.57 ;
        RECT 13.21 61.015 13.67 61.315 ;
        RECT 13.21 61.015 13.825 61.315 ;
        RECT 13.535 61.315 13.825 61.765 ;
        RECT 14.495 19.38 14.785 19.83 ;
        RECT 14.495 19.83 17.055 20.07 ;
        RECT 14.625 33.27 16.575 33.51 ;
        RECT 14.675 35.54 16.525 35.78 ;
        RECT 14.975 32.82 15.265 33.27 ;
        RECT 15.105 19.83 17.055 20.07 ;
        RECT 15.155 22.1 17.005 22.34 ;
        RECT 15.25 33.745 15.95 35.3 ;
        RECT 15.455 35.78 15.745 36.23 ;
        RECT 15.73 20.305 16.43 21.86 ;
        RECT 16.415 22.34 16.705 22.79 ;
        RECT 17.855 40.82 18.145 41.27 ;
        RECT 17.855 41.27 18.47 41.57 ;
        RECT 18.01 41.27 18.47 41.57 ;
        RECT 18.01 61.015 18.47 61.315 ;
        RECT 18.01 61.015 18.625 61.315 ;
        RECT 18.335 61.315 18.625 61.765 ;
        RECT 18.705 9.27 20.655 9.51 ;
        RECT 18.755 11.54 20.605 11.78 ;
        RECT 18.815 8.82 19.105 9.27 ;
        RECT 19.295 11.78 19.585 12.23 ;
        RECT 19.33 9.745 20.03 11.3 ;
        RECT 22.175 32.82 22.465 33.27 ;
        RECT 22.175 33.27 24.495 33.51 ;
        RECT 22.545 33.27 24.495 33.51 ;
        RECT 22.595 35.54 24.445 35.78 ;
        RECT 22.78 50.09 24.74 50.39 ;
        RECT 22.78 52.2 24.74 52.5 ;
        RECT 23.135 35.78 23.425 36.23 ;
        RECT 23.17 33.745 23.87 35.3 ;
        RECT 23.615 49.64 23.905 50.09 ;
        RECT 24.095 52.5 24.385 52.95 ;
        RECT 27.455 22.1 30.685 22.34 ;
        RECT 27.455 22.34 27.745 22.79 ;
        RECT 27.935 8.82 28.225 9.27 ;
        RECT 27.935 9.27 30.255 9.51 ;
        RECT 28.305 9.27 30.255 9.51 ;
        RECT 28.355 11.54 30.205 11.78 ;
        RECT 28.785 19.83 30.735 20.07 ;
        RECT 28.785 19.83 32.545 20.07 ;
        RECT 28.835 22.1 30.685 22.34 ;
        RECT 28.895 57.59 29.51 57.89 ;
        RECT 28.895 57.89 29.185 58.34 ;
        RECT 28.93 9.745 29.63 11.3 ;
        RECT 29.05 44.705 29.51 45.005 ;
        RECT 29.05 44.705 29.665 45.005 ;
        RECT 29.05 57.59 29.51 57.89 ;
        RECT 29.375 44.255 29.665 44.705 ;
        RECT 29.41 20.305 30.11 21.86 ;
        RECT 29.855 11.78 30.145 12.23 ;
        RECT 30.225 33.27 32.175 33.51 ;
        RECT 30.275 35.54 32.125 35.78 ;
        RECT 30.335 32.82 30.625 33.27 ;
        RECT 30.815 35.78 31.105 36.23 ;
        RECT 30.85 33.745 31.55 35.3 ;
        RECT 32.255 19.38 32.545 19.83 ;
        RECT 33.695 44.255 33.985 44.705 ;
        RECT 33.695 44.705 34.31 45.005 ;
        RECT 33.85 44.705 34.31 45.005 ;
        RECT 33.85 57.59 34.31 57.89 ;
        RECT 33.85 57.59 34.465 57.89 ;
        RECT 34.175 57.89 34.465 58.34 ;
        RECT 35.72 34.455 37.24 35.055 ;
        RECT 36.095 35.055 36.385 35.505 ;
        RECT 37.905 9.27 39.855 9.51 ;
        RECT 37.905 9.27 40.225 9.51 ;
        RECT 37.955 11.54 39.805 11.78 ;
        RECT 38.495 57.59 39.11 57.89 ;
        RECT 38.495 57.89 38.785 58.34 ;
        RECT 38.53 9.745 39.23 11.3 ;
        RECT 38.65 44.705 39.11 45.005 ;
        RECT 38.65 44.705 39.265 45.005 ;
        RECT 38.65 57.59 39.11 57.89 ;
        RECT 38.975 44.255 39.265 44.705 ;
        RECT 39.455 11.78 39.745 12.23 ;
        RECT 39.935 8.82 40.225 9.27 ;
        RECT 40.415 19.38 40.705 19.83 ;
        RECT 40.415 19.83 44.175 20.07 ;
        RECT 40.785 33.27 42.735 33.51 ;
        RECT 40.835 35.54 42.685 35.78 ;
        RECT 41.41 33.745 42.11 35.3 ;
        RECT 41.855 35.78 42.145 36.23 ;
        RECT 42.225 19.83 44.175 20.07 ;
        RECT 42.275 22.1 44.125 22.34 ;
        RECT 42.275 22.1 45.505 22.34 ;
        RECT 42.335 32.82 42.625 33.27 ;
        RECT 42.85 20.305 43.55 21.86 ;
        RECT 43.295 44.255 43.585 44.705 ;
        RECT 43.295 44.705 43.91 45.005 ;
        RECT 43.45 44.705 43.91 45.005 ;
        RECT 43.45 57.59 43.91 57.89 ;
        RECT 43.45 57.59 44.065 57.89 ;
        RECT 43.775 57.89 44.065 58.34 ;
        RECT 45.215 22.34 45.505 22.79 ;
        RECT 45.32 10.455 46.84 11.055 ;
        RECT 45.695 11.055 45.985 11.505 ;
        RECT 48.22 50.09 50.18 50.39 ;
        RECT 48.22 52.2 50.18 52.5 ;
        RECT 48.465 33.27 50.415 33.51 ;
        RECT 48.465 33.27 50.785 33.51 ;
        RECT 48.515 35.54 50.365 35.78 ;
        RECT 48.575 52.5 48.865 52.95 ;
        RECT 49.055 49.64 49.345 50.09 ;
        RECT 49.09 33.745 49.79 35.3 ;
        RECT 49.535 35.78 49.825 36.23 ;
        RECT 50.495 32.82 50.785 33.27 ;
        RECT 52.305 9.27 54.255 9.51 ;
        RECT 52.355 11.54 54.205 11.78 ;
        RECT 52.93 9.745 53.63 11.3 ;
        RECT 53.375 11.78 53.665 12.23 ;
        RECT 53.855 8.82 54.145 9.27 ;
        RECT 54.335 61.015 54.95 61.315 ;
        RECT 54.335 61.315 54.625 61.765 ;
        RECT 54.49 41.27 54.95 41.57 ;
        RECT 54.49 41.27 55.105 41.57 ;
        RECT 54.49 61.015 54.95 61.315 ;
        RECT 54.815 40.82 55.105 41.27 ;
        RECT 55.905 19.83 57.855 20.07 ;
        RECT 55.905 19.83 58.465 20.07 ;
        RECT 55.955 22.1 57.805 22.34 ;
        RECT 56.255 22.34 56.545 22.79 ;
        RECT 56.385 33.27 58.335 33.51 ;
        RECT 56.435 35.54 58.285 35.78 ;
        RECT 56.53 20.305 57.23 21.86 ;
        RECT 57.01 33.745 57.71 35.3 ;
        RECT 57.215 35.78 57.505 36.23 ;
        RECT 57.695 32.82 57.985 33.27 ;
        RECT 58.175 19.38 58.465 19.83 ;
        RECT 59.135 61.015 59.75 61.315 ;
        RECT 59.135 61.315 59.425 61.765 ;
        RECT 59.29 41.27 59.75 41.57 ;
        RECT 59.29 41.27 59.905 41.57 ;
        RECT 59.29 61.015 59.75 61.315 ;
        RECT 59.615 40.82 59.905 41.27 ;
        RECT 61.905 9.27 63.855 9.51 ;
        RECT 61.955 11.54 63.805 11.78 ;
        RECT 62.53 9.745 63.23 11.3 ;
        RECT 62.975 11.78 63.265 12.23 ;
        RECT 63.455 8.82 63.745 9.27 ;
        RECT 64.08 50.315 65.04 50.615 ;
        RECT 64.08 51.975 65.04 52.275 ;
        RECT 64.08 51.975 65.185 52.275 ;
        RECT 64.415 49.865 64.705 50.315 ;
        RECT 64.545 33.27 66.495 33.51 ;
        RECT 64.545 33.27 66.625 33.51 ;
        RECT 64.595 35.54 66.445 35.78 ;
        RECT 64.895 52.275 65.185 52.725 ;
        RECT 65.17 33.745 65.87 35.3 ;
        RECT 65.375 35.78 65.665 36.23 ;
        RECT 66.335 32.82 66.625 33.27 ;
        RECT 67.64 21.015 69.16 21.615 ;
        RECT 68.255 21.615 68.545 22.065 ;
        RECT 69.56 10.455 71.08 11.055 ;
        RECT 69.6 50.315 70.56 50.615 ;
        RECT 69.6 51.975 70.56 52.275 ;
        RECT 69.6 51.975 70.945 52.275 ;
        RECT 69.695 49.865 69.985 50.315 ;
        RECT 70.175 11.055 70.465 11.505 ;
        RECT 70.52 34.455 72.04 35.055 ;
        RECT 70.655 52.275 70.945 52.725 ;
        RECT 71.135 35.055 71.425 35.505 ;
      LAYER Metal2 ;
        RECT 1.58 2.9 1.78 5.74 ;
        RECT 1.58 34.805 1.78 35.525 ;
        RECT 2.015 38.78 57.985 38.98 ;
        RECT 2.06 52.025 2.26 52.745 ;
        RECT 2.54 2.9 2.74 5.74 ;
        RECT 2.54 10.805 2.74 11.525 ;
        RECT 3.02 49.845 3.22 50.565 ;
        RECT 4.46 2.9 4.66 5.74 ;
        RECT 4.46 21.365 4.66 22.085 ;
        RECT 6.38 32.8 6.58 33.52 ;
        RECT 6.515 33.745 8.365 35.3 ;
        RECT 6.695 33.745 8.185 35.3 ;
        RECT 6.815 25.34 66.145 25.95 ;
        RECT 7.34 35.53 7.54 36.25 ;
        RECT 7.82 52.025 8.02 52.745 ;
        RECT 8.3 49.845 8.5 50.565 ;
        RECT 9.155 9.745 11.005 11.3 ;
        RECT 9.26 8.8 9.46 9.52 ;
        RECT 9.335 9.745 10.825 11.3 ;
        RECT 9.74 11.53 9.94 12.25 ;
        RECT 10.175 14.78 29.665 15.39 ;
        RECT 13.055 26.3 57.025 26.91 ;
        RECT 13.1 40.8 13.3 41.52 ;
        RECT 13.535 29.18 59.425 29.79 ;
        RECT 13.58 61.065 13.78 61.785 ;
        RECT 14.54 19.36 14.74 20.08 ;
        RECT 14.675 33.745 16.525 35.3 ;
        RECT 14.855 33.745 16.345 35.3 ;
        RECT 14.975 39.26 70.945 39.46 ;
        RECT 15.02 32.8 15.22 33.52 ;
        RECT 15.155 20.305 17.005 21.86 ;
        RECT 15.335 20.305 17.185 21.86 ;
        RECT 15.5 35.53 15.7 36.25 ;
        RECT 16.46 22.09 16.66 22.81 ;
        RECT 17.855 28.22 45.505 28.83 ;
        RECT 17.9 40.8 18.1 41.52 ;
        RECT 18.335 30.14 54.625 30.75 ;
        RECT 18.38 61.065 18.58 61.785 ;
        RECT 18.755 9.745 20.605 11.3 ;
        RECT 18.86 8.8 19.06 9.52 ;
        RECT 18.935 9.745 20.425 11.3 ;
        RECT 19.34 11.53 19.54 12.25 ;
        RECT 19.775 15.74 33.985 16.35 ;
        RECT 22.22 32.8 22.42 33.52 ;
        RECT 22.595 33.745 24.445 35.3 ;
        RECT 22.655 27.26 55.105 27.87 ;
        RECT 22.655 33.745 24.265 35.3 ;
        RECT 23.18 35.53 23.38 36.25 ;
        RECT 23.615 16.7 28.705 17.31 ;
        RECT 23.66 49.62 23.86 50.34 ;
        RECT 24.14 2.9 24.34 5.74 ;
        RECT 24.14 52.25 24.34 52.97 ;
        RECT 27.5 22.09 27.7 22.81 ;
        RECT 27.98 8.8 28.18 9.52 ;
        RECT 28.355 9.745 30.205 11.3 ;
        RECT 28.415 9.745 30.025 11.3 ;
        RECT 28.835 20.305 30.685 21.86 ;
        RECT 28.94 2.9 29.14 5.74 ;
        RECT 28.94 57.64 29.14 58.36 ;
        RECT 29.015 20.305 32.065 21.86 ;
        RECT 29.42 44.235 29.62 44.955 ;
        RECT 29.9 11.53 30.1 12.25 ;
        RECT 30.275 33.745 32.125 35.3 ;
        RECT 30.38 32.8 30.58 33.52 ;
        RECT 30.455 33.745 31.945 35.3 ;
        RECT 30.86 35.53 31.06 36.25 ;
        RECT 32.3 19.36 32.5 20.08 ;
        RECT 33.74 44.235 33.94 44.955 ;
        RECT 34.22 2.9 34.42 5.74 ;
        RECT 34.22 57.64 34.42 58.36 ;
        RECT 36.14 2.9 36.34 5.74 ;
        RECT 36.14 34.805 36.34 35.525 ;
        RECT 37.955 9.745 39.805 11.3 ;
        RECT 38.015 9.745 39.625 11.3 ;
        RECT 38.015 16.7 49.345 17.31 ;
        RECT 38.54 2.9 38.74 5.74 ;
        RECT 38.54 57.64 38.74 58.36 ;
        RECT 38.975 15.74 53.185 16.35 ;
        RECT 39.02 44.235 39.22 44.955 ;
        RECT 39.5 11.53 39.7 12.25 ;
        RECT 39.98 8.8 40.18 9.52 ;
        RECT 40.46 19.36 40.66 20.08 ;
        RECT 40.835 33.745 42.685 35.3 ;
        RECT 40.895 20.305 43.945 21.86 ;
        RECT 41.015 33.745 42.505 35.3 ;
        RECT 41.9 35.53 42.1 36.25 ;
        RECT 42.275 20.305 44.125 21.86 ;
        RECT 42.38 32.8 42.58 33.52 ;
        RECT 43.295 14.78 62.785 15.39 ;
        RECT 43.34 44.235 43.54 44.955 ;
        RECT 43.82 2.9 44.02 5.74 ;
        RECT 43.82 57.64 44.02 58.36 ;
        RECT 45.26 22.09 45.46 22.81 ;
        RECT 45.74 2.9 45.94 5.74 ;
        RECT 45.74 10.805 45.94 11.525 ;
        RECT 48.515 33.745 50.365 35.3 ;
        RECT 48.62 2.9 48.82 5.74 ;
        RECT 48.62 52.25 48.82 52.97 ;
        RECT 48.695 33.745 50.305 35.3 ;
        RECT 49.1 49.62 49.3 50.34 ;
        RECT 49.58 35.53 49.78 36.25 ;
        RECT 50.54 32.8 50.74 33.52 ;
        RECT 52.355 9.745 54.205 11.3 ;
        RECT 52.535 9.745 54.025 11.3 ;
        RECT 53.42 11.53 53.62 12.25 ;
        RECT 53.9 8.8 54.1 9.52 ;
        RECT 54.38 61.065 54.58 61.785 ;
        RECT 54.86 40.8 55.06 41.52 ;
        RECT 55.775 20.305 57.625 21.86 ;
        RECT 55.955 20.305 57.805 21.86 ;
        RECT 56.3 22.09 56.5 22.81 ;
        RECT 56.435 33.745 58.285 35.3 ;
        RECT 56.615 33.745 58.105 35.3 ;
        RECT 57.26 35.53 57.46 36.25 ;
        RECT 57.74 32.8 57.94 33.52 ;
        RECT 58.22 19.36 58.42 20.08 ;
        RECT 59.18 61.065 59.38 61.785 ;
        RECT 59.66 40.8 59.86 41.52 ;
        RECT 61.955 9.745 63.805 11.3 ;
        RECT 62.135 9.745 63.625 11.3 ;
        RECT 63.02 11.53 63.22 12.25 ;
        RECT 63.5 8.8 63.7 9.52 ;
        RECT 64.46 49.845 64.66 50.565 ;
        RECT 64.595 33.745 66.445 35.3 ;
        RECT 64.775 33.745 66.265 35.3 ;
        RECT 64.94 52.025 65.14 52.745 ;
        RECT 65.42 35.53 65.62 36.25 ;
        RECT 66.38 32.8 66.58 33.52 ;
        RECT 68.3 2.9 68.5 5.74 ;
        RECT 68.3 21.365 68.5 22.085 ;
        RECT 69.74 49.845 69.94 50.565 ;
        RECT 70.22 2.9 70.42 5.74 ;
        RECT 70.22 10.805 70.42 11.525 ;
        RECT 70.7 52.025 70.9 52.745 ;
        RECT 71.18 2.9 71.38 5.74 ;
        RECT 71.18 34.805 71.38 35.525 ;
      LAYER Metal3 ;
        RECT 1.58 1.775 1.78 3.6 ;
        RECT 1.58 5.04 1.78 35.505 ;
        RECT 2.06 38.735 2.26 52.725 ;
        RECT 2.54 1.775 2.74 3.6 ;
        RECT 2.54 5.04 2.74 11.505 ;
        RECT 3.02 49.865 3.22 63.985 ;
        RECT 4.46 1.775 4.66 3.6 ;
        RECT 4.46 5.04 4.66 22.065 ;
        RECT 6.38 32.82 6.58 39.985 ;
        RECT 6.86 25.295 7.06 35.285 ;
        RECT 7.34 35.53 7.54 39.025 ;
        RECT 7.82 39.695 8.02 52.725 ;
        RECT 8.3 49.865 8.5 63.985 ;
        RECT 9.26 6.095 9.46 9.52 ;
        RECT 9.74 11.53 9.94 63.985 ;
        RECT 10.22 9.765 10.42 15.435 ;
        RECT 13.1 26.255 13.3 41.52 ;
        RECT 13.58 29.135 13.78 61.765 ;
        RECT 14.54 14.735 14.74 20.08 ;
        RECT 15.02 32.82 15.22 39.505 ;
        RECT 15.5 35.53 15.7 39.025 ;
        RECT 15.98 26.255 16.18 35.285 ;
        RECT 16.46 22.09 16.66 25.995 ;
        RECT 16.94 20.325 17.14 29.835 ;
        RECT 17.9 28.175 18.1 41.52 ;
        RECT 18.38 30.095 18.58 61.765 ;
        RECT 18.86 6.575 19.06 9.52 ;
        RECT 19.34 11.53 19.54 63.985 ;
        RECT 19.82 9.765 20.02 16.395 ;
        RECT 22.22 32.82 22.42 39.505 ;
        RECT 22.7 27.215 22.9 35.285 ;
        RECT 23.18 35.53 23.38 39.985 ;
        RECT 23.66 16.655 23.86 50.34 ;
        RECT 24.14 1.775 24.34 3.6 ;
        RECT 24.14 5.04 24.34 52.95 ;
        RECT 27.5 22.09 27.7 27.915 ;
        RECT 27.98 4.175 28.18 9.52 ;
        RECT 28.46 9.765 28.66 17.355 ;
        RECT 28.94 1.775 29.14 3.6 ;
        RECT 28.94 5.04 29.14 58.34 ;
        RECT 29.42 14.735 29.62 44.955 ;
        RECT 29.9 11.53 30.1 29.835 ;
        RECT 30.38 32.82 30.58 40.465 ;
        RECT 30.86 35.53 31.06 39.985 ;
        RECT 31.34 28.175 31.54 35.285 ;
        RECT 31.82 20.325 32.02 30.795 ;
        RECT 32.3 15.695 32.5 20.08 ;
        RECT 33.74 15.695 33.94 44.955 ;
        RECT 34.22 1.775 34.42 3.6 ;
        RECT 34.22 5.04 34.42 58.34 ;
        RECT 36.14 1.775 36.34 3.6 ;
        RECT 36.14 5.04 36.34 35.505 ;
        RECT 38.06 9.765 38.26 17.355 ;
        RECT 38.54 1.775 38.74 3.6 ;
        RECT 38.54 5.04 38.74 58.34 ;
        RECT 39.02 15.695 39.22 44.955 ;
        RECT 39.5 11.53 39.7 30.795 ;
        RECT 39.98 4.175 40.18 9.52 ;
        RECT 40.46 15.695 40.66 20.08 ;
        RECT 40.94 20.325 41.14 30.795 ;
        RECT 41.42 28.175 41.62 35.285 ;
        RECT 41.9 35.53 42.1 40.465 ;
        RECT 42.38 32.82 42.58 39.985 ;
        RECT 43.34 14.735 43.54 44.955 ;
        RECT 43.82 1.775 44.02 3.6 ;
        RECT 43.82 5.04 44.02 58.34 ;
        RECT 45.26 22.09 45.46 28.875 ;
        RECT 45.74 1.775 45.94 3.6 ;
        RECT 45.74 5.04 45.94 11.505 ;
        RECT 48.62 1.775 48.82 3.6 ;
        RECT 48.62 5.04 48.82 52.95 ;
        RECT 49.1 16.655 49.3 50.34 ;
        RECT 49.58 35.53 49.78 40.465 ;
        RECT 50.06 27.215 50.26 35.285 ;
        RECT 50.54 32.82 50.74 39.025 ;
        RECT 52.94 9.765 53.14 16.395 ;
        RECT 53.42 11.53 53.62 63.985 ;
        RECT 53.9 6.095 54.1 9.52 ;
        RECT 54.38 30.095 54.58 61.765 ;
        RECT 54.86 27.215 55.06 41.52 ;
        RECT 55.82 20.325 56.02 29.835 ;
        RECT 56.3 22.09 56.5 26.955 ;
        RECT 56.78 26.255 56.98 35.285 ;
        RECT 57.26 35.53 57.46 39.505 ;
        RECT 57.74 32.82 57.94 39.025 ;
        RECT 58.22 14.735 58.42 20.08 ;
        RECT 59.18 29.135 59.38 61.765 ;
        RECT 59.66 25.295 59.86 41.52 ;
        RECT 62.54 9.765 62.74 15.435 ;
        RECT 63.02 11.53 63.22 63.985 ;
        RECT 63.5 6.575 63.7 9.52 ;
        RECT 64.46 49.865 64.66 63.985 ;
        RECT 64.94 40.175 65.14 52.725 ;
        RECT 65.42 35.53 65.62 39.505 ;
        RECT 65.9 25.295 66.1 35.285 ;
        RECT 66.38 32.82 66.58 40.465 ;
        RECT 68.3 1.775 68.5 3.6 ;
        RECT 68.3 5.04 68.5 22.065 ;
        RECT 69.74 49.865 69.94 63.985 ;
        RECT 70.22 1.775 70.42 3.6 ;
        RECT 70.22 5.04 70.42 11.505 ;
        RECT 70.7 39.215 70.9 52.725 ;
        RECT 71.18 1.775 71.38 3.6 ;
        RECT 71.18 5.04 71.38 35.505 ;
  END
END irb_cml_div2_ka

END LIBRARY
