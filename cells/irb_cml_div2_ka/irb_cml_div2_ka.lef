VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irb_cml_div2_ka
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN irb_cml_div2_ka 0 0 ;
  SIZE 72.96 BY 60.48 ;
  SYMMETRY X Y ;
  PIN CLK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.815 5.18 72.96 5.38 ;
    END
  END CLK_N
  PIN CLK_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 4.7 54.145 4.9 ;
    END
  END CLK_P
  PIN OUT_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 33.71 42.625 33.91 ;
    END
  END OUT_N
  PIN OUT_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 30.335 34.19 72.96 34.39 ;
    END
  END OUT_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.88 72.96 3.84 ;
    END
  END VBIAS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 56.715 72.96 57.675 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.96 72.96 1.92 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.92 28.515 2.44 29.115 ;
        RECT 1.88 9.015 3.4 9.615 ;
        RECT 2.015 45.945 3.36 46.245 ;
        RECT 2.4 44.285 3.36 44.585 ;
        RECT 2.4 45.945 3.36 46.245 ;
        RECT 3.8 18.045 5.32 18.645 ;
        RECT 6.335 27.33 8.415 27.57 ;
        RECT 6.465 27.33 8.415 27.57 ;
        RECT 6.515 29.6 8.365 29.84 ;
        RECT 7.09 27.805 7.79 29.36 ;
        RECT 7.775 45.945 8.88 46.245 ;
        RECT 7.92 44.285 8.88 44.585 ;
        RECT 7.92 45.945 8.88 46.245 ;
        RECT 9.105 7.83 11.055 8.07 ;
        RECT 9.155 10.1 11.005 10.34 ;
        RECT 9.73 8.305 10.43 9.86 ;
        RECT 13.055 35.24 13.67 35.54 ;
        RECT 13.21 35.24 13.67 35.54 ;
        RECT 13.21 54.985 13.67 55.285 ;
        RECT 13.21 54.985 13.825 55.285 ;
        RECT 14.495 16.86 17.055 17.1 ;
        RECT 14.625 27.33 16.575 27.57 ;
        RECT 14.675 29.6 16.525 29.84 ;
        RECT 15.105 16.86 17.055 17.1 ;
        RECT 15.155 19.13 17.005 19.37 ;
        RECT 15.25 27.805 15.95 29.36 ;
        RECT 15.73 17.335 16.43 18.89 ;
        RECT 17.855 35.24 18.47 35.54 ;
        RECT 18.01 35.24 18.47 35.54 ;
        RECT 18.01 54.985 18.47 55.285 ;
        RECT 18.01 54.985 18.625 55.285 ;
        RECT 18.705 7.83 20.655 8.07 ;
        RECT 18.755 10.1 20.605 10.34 ;
        RECT 19.33 8.305 20.03 9.86 ;
        RECT 22.175 27.33 24.495 27.57 ;
        RECT 22.545 27.33 24.495 27.57 ;
        RECT 22.595 29.6 24.445 29.84 ;
        RECT 22.78 44.06 24.74 44.36 ;
        RECT 22.78 46.17 24.74 46.47 ;
        RECT 23.17 27.805 23.87 29.36 ;
        RECT 27.455 19.13 30.685 19.37 ;
        RECT 27.935 7.83 30.255 8.07 ;
        RECT 28.305 7.83 30.255 8.07 ;
        RECT 28.355 10.1 30.205 10.34 ;
        RECT 28.785 16.86 30.735 17.1 ;
        RECT 28.785 16.86 32.545 17.1 ;
        RECT 28.835 19.13 30.685 19.37 ;
        RECT 28.895 51.56 29.51 51.86 ;
        RECT 28.93 8.305 29.63 9.86 ;
        RECT 29.05 38.675 29.51 38.975 ;
        RECT 29.05 38.675 29.665 38.975 ;
        RECT 29.05 51.56 29.51 51.86 ;
        RECT 29.41 17.335 30.11 18.89 ;
        RECT 30.225 27.33 32.175 27.57 ;
        RECT 30.275 29.6 32.125 29.84 ;
        RECT 30.85 27.805 31.55 29.36 ;
        RECT 33.695 38.675 34.31 38.975 ;
        RECT 33.85 38.675 34.31 38.975 ;
        RECT 33.85 51.56 34.31 51.86 ;
        RECT 33.85 51.56 34.465 51.86 ;
        RECT 35.72 28.515 37.24 29.115 ;
        RECT 37.905 7.83 39.855 8.07 ;
        RECT 37.905 7.83 40.225 8.07 ;
        RECT 37.955 10.1 39.805 10.34 ;
        RECT 38.495 51.56 39.11 51.86 ;
        RECT 38.53 8.305 39.23 9.86 ;
        RECT 38.65 38.675 39.11 38.975 ;
        RECT 38.65 38.675 39.265 38.975 ;
        RECT 38.65 51.56 39.11 51.86 ;
        RECT 40.415 16.86 44.175 17.1 ;
        RECT 40.785 27.33 42.735 27.57 ;
        RECT 40.835 29.6 42.685 29.84 ;
        RECT 41.41 27.805 42.11 29.36 ;
        RECT 42.225 16.86 44.175 17.1 ;
        RECT 42.275 19.13 44.125 19.37 ;
        RECT 42.275 19.13 45.505 19.37 ;
        RECT 42.85 17.335 43.55 18.89 ;
        RECT 43.295 38.675 43.91 38.975 ;
        RECT 43.45 38.675 43.91 38.975 ;
        RECT 43.45 51.56 43.91 51.86 ;
        RECT 43.45 51.56 44.065 51.86 ;
        RECT 45.32 9.015 46.84 9.615 ;
        RECT 48.22 44.06 50.18 44.36 ;
        RECT 48.22 46.17 50.18 46.47 ;
        RECT 48.465 27.33 50.415 27.57 ;
        RECT 48.465 27.33 50.785 27.57 ;
        RECT 48.515 29.6 50.365 29.84 ;
        RECT 49.09 27.805 49.79 29.36 ;
        RECT 52.305 7.83 54.255 8.07 ;
        RECT 52.355 10.1 54.205 10.34 ;
        RECT 52.93 8.305 53.63 9.86 ;
        RECT 54.335 54.985 54.95 55.285 ;
        RECT 54.49 35.24 54.95 35.54 ;
        RECT 54.49 35.24 55.105 35.54 ;
        RECT 54.49 54.985 54.95 55.285 ;
        RECT 55.905 16.86 57.855 17.1 ;
        RECT 55.905 16.86 58.465 17.1 ;
        RECT 55.955 19.13 57.805 19.37 ;
        RECT 56.385 27.33 58.335 27.57 ;
        RECT 56.435 29.6 58.285 29.84 ;
        RECT 56.53 17.335 57.23 18.89 ;
        RECT 57.01 27.805 57.71 29.36 ;
        RECT 59.135 54.985 59.75 55.285 ;
        RECT 59.29 35.24 59.75 35.54 ;
        RECT 59.29 35.24 59.905 35.54 ;
        RECT 59.29 54.985 59.75 55.285 ;
        RECT 61.905 7.83 63.855 8.07 ;
        RECT 61.955 10.1 63.805 10.34 ;
        RECT 62.53 8.305 63.23 9.86 ;
        RECT 64.08 44.285 65.04 44.585 ;
        RECT 64.08 45.945 65.04 46.245 ;
        RECT 64.08 45.945 65.185 46.245 ;
        RECT 64.545 27.33 66.495 27.57 ;
        RECT 64.545 27.33 66.625 27.57 ;
        RECT 64.595 29.6 66.445 29.84 ;
        RECT 65.17 27.805 65.87 29.36 ;
        RECT 67.64 18.045 69.16 18.645 ;
        RECT 69.56 9.015 71.08 9.615 ;
        RECT 69.6 44.285 70.56 44.585 ;
        RECT 69.6 45.945 70.56 46.245 ;
        RECT 69.6 45.945 70.945 46.245 ;
        RECT 70.52 28.515 72.04 29.115 ;
      LAYER Metal2 ;
        RECT 1.58 2.35 1.78 4.37 ;
        RECT 1.58 28.865 1.78 29.585 ;
        RECT 2.015 32.75 57.985 32.95 ;
        RECT 2.06 45.995 2.26 46.715 ;
        RECT 2.54 2.35 2.74 4.37 ;
        RECT 2.54 9.365 2.74 10.085 ;
        RECT 3.02 43.815 3.22 44.535 ;
        RECT 4.46 2.35 4.66 4.37 ;
        RECT 4.46 18.395 4.66 19.115 ;
        RECT 6.38 26.86 6.58 27.58 ;
        RECT 6.515 27.805 8.365 29.36 ;
        RECT 6.695 27.805 8.185 29.36 ;
        RECT 6.815 22.28 66.145 22.48 ;
        RECT 7.34 29.59 7.54 30.31 ;
        RECT 7.82 45.995 8.02 46.715 ;
        RECT 8.3 43.815 8.5 44.535 ;
        RECT 9.155 8.305 11.005 9.86 ;
        RECT 9.26 7.36 9.46 8.08 ;
        RECT 9.335 8.305 10.825 9.86 ;
        RECT 9.74 10.09 9.94 10.81 ;
        RECT 10.175 13.25 29.665 13.45 ;
        RECT 13.055 22.76 57.025 22.96 ;
        RECT 13.1 34.77 13.3 35.49 ;
        RECT 13.535 24.2 59.425 24.4 ;
        RECT 13.58 55.035 13.78 55.755 ;
        RECT 14.54 16.39 14.74 17.11 ;
        RECT 14.675 27.805 16.525 29.36 ;
        RECT 14.855 27.805 16.345 29.36 ;
        RECT 14.975 33.23 70.945 33.43 ;
        RECT 15.02 26.86 15.22 27.58 ;
        RECT 15.155 17.335 17.005 18.89 ;
        RECT 15.335 17.335 17.185 18.89 ;
        RECT 15.5 29.59 15.7 30.31 ;
        RECT 16.46 19.12 16.66 19.84 ;
        RECT 17.855 23.72 45.505 23.92 ;
        RECT 17.9 34.77 18.1 35.49 ;
        RECT 18.335 24.68 54.625 24.88 ;
        RECT 18.38 55.035 18.58 55.755 ;
        RECT 18.755 8.305 20.605 9.86 ;
        RECT 18.86 7.36 19.06 8.08 ;
        RECT 18.935 8.305 20.425 9.86 ;
        RECT 19.34 10.09 19.54 10.81 ;
        RECT 19.775 13.73 33.985 13.93 ;
        RECT 22.22 26.86 22.42 27.58 ;
        RECT 22.595 27.805 24.445 29.36 ;
        RECT 22.655 23.24 55.105 23.44 ;
        RECT 22.655 27.805 24.265 29.36 ;
        RECT 23.18 29.59 23.38 30.31 ;
        RECT 23.615 14.21 28.705 14.41 ;
        RECT 23.66 43.59 23.86 44.31 ;
        RECT 24.14 2.35 24.34 4.37 ;
        RECT 24.14 46.22 24.34 46.94 ;
        RECT 27.5 19.12 27.7 19.84 ;
        RECT 27.98 7.36 28.18 8.08 ;
        RECT 28.355 8.305 30.205 9.86 ;
        RECT 28.415 8.305 30.025 9.86 ;
        RECT 28.835 17.335 30.685 18.89 ;
        RECT 28.94 2.35 29.14 4.37 ;
        RECT 28.94 51.61 29.14 52.33 ;
        RECT 29.015 17.335 32.065 18.89 ;
        RECT 29.42 38.205 29.62 38.925 ;
        RECT 29.9 10.09 30.1 10.81 ;
        RECT 30.275 27.805 32.125 29.36 ;
        RECT 30.38 26.86 30.58 27.58 ;
        RECT 30.455 27.805 31.945 29.36 ;
        RECT 30.86 29.59 31.06 30.31 ;
        RECT 32.3 16.39 32.5 17.11 ;
        RECT 33.74 38.205 33.94 38.925 ;
        RECT 34.22 2.35 34.42 4.37 ;
        RECT 34.22 51.61 34.42 52.33 ;
        RECT 36.14 2.35 36.34 4.37 ;
        RECT 36.14 28.865 36.34 29.585 ;
        RECT 37.955 8.305 39.805 9.86 ;
        RECT 38.015 8.305 39.625 9.86 ;
        RECT 38.015 14.21 49.345 14.41 ;
        RECT 38.54 2.35 38.74 4.37 ;
        RECT 38.54 51.61 38.74 52.33 ;
        RECT 38.975 13.73 53.185 13.93 ;
        RECT 39.02 38.205 39.22 38.925 ;
        RECT 39.5 10.09 39.7 10.81 ;
        RECT 39.98 7.36 40.18 8.08 ;
        RECT 40.46 16.39 40.66 17.11 ;
        RECT 40.835 27.805 42.685 29.36 ;
        RECT 40.895 17.335 43.945 18.89 ;
        RECT 41.015 27.805 42.505 29.36 ;
        RECT 41.9 29.59 42.1 30.31 ;
        RECT 42.275 17.335 44.125 18.89 ;
        RECT 42.38 26.86 42.58 27.58 ;
        RECT 43.295 13.25 62.785 13.45 ;
        RECT 43.34 38.205 43.54 38.925 ;
        RECT 43.82 2.35 44.02 4.37 ;
        RECT 43.82 51.61 44.02 52.33 ;
        RECT 45.26 19.12 45.46 19.84 ;
        RECT 45.74 2.35 45.94 4.37 ;
        RECT 45.74 9.365 45.94 10.085 ;
        RECT 48.515 27.805 50.365 29.36 ;
        RECT 48.62 2.35 48.82 4.37 ;
        RECT 48.62 46.22 48.82 46.94 ;
        RECT 48.695 27.805 50.305 29.36 ;
        RECT 49.1 43.59 49.3 44.31 ;
        RECT 49.58 29.59 49.78 30.31 ;
        RECT 50.54 26.86 50.74 27.58 ;
        RECT 52.355 8.305 54.205 9.86 ;
        RECT 52.535 8.305 54.025 9.86 ;
        RECT 53.42 10.09 53.62 10.81 ;
        RECT 53.9 7.36 54.1 8.08 ;
        RECT 54.38 55.035 54.58 55.755 ;
        RECT 54.86 34.77 55.06 35.49 ;
        RECT 55.775 17.335 57.625 18.89 ;
        RECT 55.955 17.335 57.805 18.89 ;
        RECT 56.3 19.12 56.5 19.84 ;
        RECT 56.435 27.805 58.285 29.36 ;
        RECT 56.615 27.805 58.105 29.36 ;
        RECT 57.26 29.59 57.46 30.31 ;
        RECT 57.74 26.86 57.94 27.58 ;
        RECT 58.22 16.39 58.42 17.11 ;
        RECT 59.18 55.035 59.38 55.755 ;
        RECT 59.66 34.77 59.86 35.49 ;
        RECT 61.955 8.305 63.805 9.86 ;
        RECT 62.135 8.305 63.625 9.86 ;
        RECT 63.02 10.09 63.22 10.81 ;
        RECT 63.5 7.36 63.7 8.08 ;
        RECT 64.46 43.815 64.66 44.535 ;
        RECT 64.595 27.805 66.445 29.36 ;
        RECT 64.775 27.805 66.265 29.36 ;
        RECT 64.94 45.995 65.14 46.715 ;
        RECT 65.42 29.59 65.62 30.31 ;
        RECT 66.38 26.86 66.58 27.58 ;
        RECT 68.3 2.35 68.5 4.37 ;
        RECT 68.3 18.395 68.5 19.115 ;
        RECT 69.74 43.815 69.94 44.535 ;
        RECT 70.22 2.35 70.42 4.37 ;
        RECT 70.22 9.365 70.42 10.085 ;
        RECT 70.7 45.995 70.9 46.715 ;
        RECT 71.18 2.35 71.38 4.37 ;
        RECT 71.18 28.865 71.38 29.585 ;
      LAYER Metal3 ;
        RECT 1.58 1.295 1.78 2.64 ;
        RECT 1.58 4.08 1.78 29.585 ;
        RECT 2.06 32.705 2.26 46.715 ;
        RECT 2.54 1.295 2.74 2.64 ;
        RECT 2.54 4.08 2.74 10.085 ;
        RECT 3.02 43.815 3.22 57.34 ;
        RECT 4.46 1.295 4.66 2.64 ;
        RECT 4.46 4.08 4.66 19.115 ;
        RECT 6.38 26.86 6.58 33.955 ;
        RECT 6.86 22.235 7.06 28.73 ;
        RECT 7.34 30.02 7.54 32.995 ;
        RECT 7.82 33.665 8.02 46.715 ;
        RECT 8.3 43.815 8.5 57.34 ;
        RECT 9.26 4.655 9.46 7.65 ;
        RECT 9.74 10.52 9.94 57.34 ;
        RECT 10.22 8.94 10.42 13.495 ;
        RECT 13.1 22.715 13.3 35.06 ;
        RECT 13.58 24.155 13.78 55.755 ;
        RECT 14.54 13.205 14.74 16.68 ;
        RECT 15.02 26.86 15.22 33.475 ;
        RECT 15.5 30.02 15.7 32.995 ;
        RECT 15.98 22.715 16.18 28.73 ;
        RECT 16.46 19.55 16.66 22.525 ;
        RECT 16.94 17.97 17.14 24.445 ;
        RECT 17.9 23.675 18.1 35.06 ;
        RECT 18.38 24.635 18.58 55.755 ;
        RECT 18.86 5.135 19.06 7.65 ;
        RECT 19.34 10.52 19.54 57.34 ;
        RECT 19.82 8.94 20.02 13.975 ;
        RECT 22.22 26.86 22.42 33.475 ;
        RECT 22.7 23.195 22.9 28.73 ;
        RECT 23.18 30.02 23.38 33.955 ;
        RECT 23.66 14.165 23.86 43.88 ;
        RECT 24.14 1.295 24.34 2.64 ;
        RECT 24.14 4.08 24.34 46.94 ;
        RECT 27.5 19.55 27.7 23.485 ;
        RECT 27.98 3.215 28.18 7.65 ;
        RECT 28.46 8.94 28.66 14.455 ;
        RECT 28.94 1.295 29.14 2.64 ;
        RECT 28.94 4.08 29.14 52.33 ;
        RECT 29.42 13.205 29.62 38.495 ;
        RECT 29.9 10.52 30.1 24.445 ;
        RECT 30.38 26.86 30.58 34.435 ;
        RECT 30.86 30.02 31.06 33.955 ;
        RECT 31.34 23.675 31.54 28.73 ;
        RECT 31.82 17.97 32.02 24.925 ;
        RECT 32.3 13.685 32.5 16.68 ;
        RECT 33.74 13.685 33.94 38.495 ;
        RECT 34.22 1.295 34.42 2.64 ;
        RECT 34.22 4.08 34.42 52.33 ;
        RECT 36.14 1.295 36.34 2.64 ;
        RECT 36.14 4.08 36.34 29.585 ;
        RECT 38.06 8.94 38.26 14.455 ;
        RECT 38.54 1.295 38.74 2.64 ;
        RECT 38.54 4.08 38.74 52.33 ;
        RECT 39.02 13.685 39.22 38.495 ;
        RECT 39.5 10.52 39.7 24.925 ;
        RECT 39.98 3.215 40.18 7.65 ;
        RECT 40.46 13.685 40.66 16.68 ;
        RECT 40.94 17.97 41.14 24.925 ;
        RECT 41.42 23.675 41.62 28.73 ;
        RECT 41.9 30.02 42.1 34.435 ;
        RECT 42.38 26.86 42.58 33.955 ;
        RECT 43.34 13.205 43.54 38.495 ;
        RECT 43.82 1.295 44.02 2.64 ;
        RECT 43.82 4.08 44.02 52.33 ;
        RECT 45.26 19.55 45.46 23.965 ;
        RECT 45.74 1.295 45.94 2.64 ;
        RECT 45.74 4.08 45.94 10.085 ;
        RECT 48.62 1.295 48.82 2.64 ;
        RECT 48.62 4.08 48.82 46.94 ;
        RECT 49.1 14.165 49.3 43.88 ;
        RECT 49.58 30.02 49.78 34.435 ;
        RECT 50.06 23.195 50.26 28.73 ;
        RECT 50.54 26.86 50.74 32.995 ;
        RECT 52.94 8.94 53.14 13.975 ;
        RECT 53.42 10.52 53.62 57.34 ;
        RECT 53.9 4.655 54.1 7.65 ;
        RECT 54.38 24.635 54.58 55.755 ;
        RECT 54.86 23.195 55.06 35.06 ;
        RECT 55.82 17.97 56.02 24.445 ;
        RECT 56.3 19.55 56.5 23.005 ;
        RECT 56.78 22.715 56.98 28.73 ;
        RECT 57.26 30.02 57.46 33.475 ;
        RECT 57.74 26.86 57.94 32.995 ;
        RECT 58.22 13.205 58.42 16.68 ;
        RECT 59.18 24.155 59.38 55.755 ;
        RECT 59.66 22.235 59.86 35.06 ;
        RECT 62.54 8.94 62.74 13.495 ;
        RECT 63.02 10.52 63.22 57.34 ;
        RECT 63.5 5.135 63.7 7.65 ;
        RECT 64.46 43.815 64.66 57.34 ;
        RECT 64.94 34.145 65.14 46.715 ;
        RECT 65.42 30.02 65.62 33.475 ;
        RECT 65.9 22.235 66.1 28.73 ;
        RECT 66.38 26.86 66.58 34.435 ;
        RECT 68.3 1.295 68.5 2.64 ;
        RECT 68.3 4.08 68.5 19.115 ;
        RECT 69.74 43.815 69.94 57.34 ;
        RECT 70.22 1.295 70.42 2.64 ;
        RECT 70.22 4.08 70.42 10.085 ;
        RECT 70.7 33.185 70.9 46.715 ;
        RECT 71.18 1.295 71.38 2.64 ;
        RECT 71.18 4.08 71.38 29.585 ;
  END
END irb_cml_div2_ka

END LIBRARY
