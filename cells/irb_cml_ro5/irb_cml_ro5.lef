VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irb_cml_ro5
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN irb_cml_ro5 0 0 ;
  SIZE 129.6 BY 71.82 ;
  SYMMETRY X Y ;
  PIN EN_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 88.415 6.14 129.6 6.34 ;
    END
  END EN_N
  PIN EN_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 6.14 41.185 6.34 ;
    END
  END EN_P
  PIN OUT_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 34.28 52.705 34.48 ;
    END
  END OUT_N
  PIN OUT_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 76.895 34.28 129.6 34.48 ;
    END
  END OUT_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.84 129.6 4.8 ;
    END
  END VBIAS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 68.715 129.6 69.675 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.44 129.6 2.4 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.68 9.975 2.2 10.575 ;
        RECT 1.055 10.575 1.345 11.025 ;
        RECT 5.745 8.79 7.695 9.03 ;
        RECT 5.795 11.06 7.645 11.3 ;
        RECT 5.855 8.34 6.145 8.79 ;
        RECT 6.335 11.3 6.625 11.75 ;
        RECT 6.37 9.265 7.07 10.82 ;
        RECT 13.425 8.79 15.375 9.03 ;
        RECT 13.475 11.06 15.325 11.3 ;
        RECT 14.015 11.3 14.305 11.75 ;
        RECT 14.05 9.265 14.75 10.82 ;
        RECT 14.975 8.34 15.265 8.79 ;
        RECT 21.105 8.79 23.055 9.03 ;
        RECT 21.155 11.06 23.005 11.3 ;
        RECT 21.215 8.34 21.505 8.79 ;
        RECT 21.695 11.3 21.985 11.75 ;
        RECT 21.73 9.265 22.43 10.82 ;
        RECT 28.785 8.79 30.735 9.03 ;
        RECT 28.835 11.06 30.685 11.3 ;
        RECT 29.41 9.265 30.11 10.82 ;
        RECT 29.855 11.3 30.145 11.75 ;
        RECT 30.335 8.34 30.625 8.79 ;
        RECT 34.28 9.975 35.8 10.575 ;
        RECT 34.655 10.575 34.945 11.025 ;
        RECT 36.095 57.465 37.2 57.765 ;
        RECT 36.095 57.765 36.385 58.215 ;
        RECT 36.24 55.805 37.2 56.105 ;
        RECT 36.24 57.465 37.2 57.765 ;
        RECT 36.575 55.355 36.865 55.805 ;
        RECT 38.495 57.465 39.6 57.765 ;
        RECT 38.495 57.765 38.785 58.215 ;
        RECT 38.64 55.805 39.6 56.105 ;
        RECT 38.64 57.465 39.6 57.765 ;
        RECT 38.975 55.355 39.265 55.805 ;
        RECT 39.345 8.79 41.295 9.03 ;
        RECT 39.395 11.06 41.245 11.3 ;
        RECT 39.935 11.3 40.225 11.75 ;
        RECT 39.97 9.265 40.67 10.82 ;
        RECT 40.895 8.34 41.185 8.79 ;
        RECT 41.04 55.805 42 56.105 ;
        RECT 41.04 57.465 42 57.765 ;
        RECT 41.04 57.465 42.145 57.765 ;
        RECT 41.375 55.355 41.665 55.805 ;
        RECT 41.855 57.765 42.145 58.215 ;
        RECT 43.44 55.805 44.4 56.105 ;
        RECT 43.44 57.465 44.4 57.765 ;
        RECT 43.44 57.465 44.545 57.765 ;
        RECT 43.775 55.355 44.065 55.805 ;
        RECT 44.255 57.765 44.545 58.215 ;
        RECT 45.695 57.465 46.8 57.765 ;
        RECT 45.695 57.765 45.985 58.215 ;
        RECT 45.84 55.805 46.8 56.105 ;
        RECT 45.84 57.465 46.8 57.765 ;
        RECT 46.175 55.355 46.465 55.805 ;
        RECT 47.025 8.79 48.975 9.03 ;
        RECT 47.025 8.79 49.345 9.03 ;
        RECT 47.075 11.06 48.925 11.3 ;
        RECT 47.135 11.3 47.425 11.75 ;
        RECT 47.24 40.995 48.76 41.595 ;
        RECT 47.615 41.595 47.905 42.045 ;
        RECT 47.65 9.265 48.35 10.82 ;
        RECT 48.095 46.31 48.385 46.76 ;
        RECT 48.095 46.76 48.71 47.06 ;
        RECT 48.25 46.76 48.71 47.06 ;
        RECT 48.25 66.505 48.71 66.805 ;
        RECT 48.25 66.505 48.865 66.805 ;
        RECT 48.575 66.805 48.865 67.255 ;
        RECT 49.055 8.34 49.345 8.79 ;
        RECT 50.14 55.58 52.1 55.88 ;
        RECT 50.14 57.69 52.1 57.99 ;
        RECT 50.495 57.99 50.785 58.44 ;
        RECT 50.975 55.13 51.265 55.58 ;
        RECT 52.305 39.81 54.255 40.05 ;
        RECT 52.355 42.08 54.205 42.32 ;
        RECT 52.415 39.36 52.705 39.81 ;
        RECT 52.895 42.32 53.185 42.77 ;
        RECT 52.93 40.285 53.63 41.84 ;
        RECT 53.5 55.58 55.46 55.88 ;
        RECT 53.5 57.69 55.46 57.99 ;
        RECT 53.855 57.99 54.145 58.44 ;
        RECT 54.335 55.13 54.625 55.58 ;
        RECT 54.705 8.79 56.655 9.03 ;
        RECT 54.755 11.06 56.605 11.3 ;
        RECT 54.92 30.045 56.44 30.645 ;
        RECT 55.295 30.645 55.585 31.095 ;
        RECT 55.33 9.265 56.03 10.82 ;
        RECT 55.775 11.3 56.065 11.75 ;
        RECT 56.255 8.34 56.545 8.79 ;
        RECT 56.735 49.745 57.025 50.195 ;
        RECT 56.735 50.195 57.35 50.495 ;
        RECT 56.89 50.195 57.35 50.495 ;
        RECT 56.89 63.08 57.35 63.38 ;
        RECT 56.89 63.08 57.505 63.38 ;
        RECT 57.215 63.38 57.505 63.83 ;
        RECT 58.655 42.08 61.885 42.32 ;
        RECT 58.655 42.32 58.945 42.77 ;
        RECT 58.8 54.545 59.76 54.845 ;
        RECT 58.8 58.725 59.76 59.025 ;
        RECT 58.8 58.725 59.905 59.025 ;
        RECT 59.135 54.095 59.425 54.545 ;
        RECT 59.615 59.025 59.905 59.475 ;
        RECT 59.985 28.86 61.935 29.1 ;
        RECT 59.985 28.86 63.265 29.1 ;
        RECT 59.985 39.81 61.935 40.05 ;
        RECT 59.985 39.81 63.745 40.05 ;
        RECT 60.035 31.13 61.885 31.37 ;
        RECT 60.035 42.08 61.885 42.32 ;
        RECT 60.575 31.37 60.865 31.82 ;
        RECT 60.61 29.335 61.31 30.89 ;
        RECT 60.61 40.285 61.31 41.84 ;
        RECT 61.055 58.725 62.16 59.025 ;
        RECT 61.055 59.025 61.345 59.475 ;
        RECT 61.2 54.545 62.16 54.845 ;
        RECT 61.2 58.725 62.16 59.025 ;
        RECT 61.535 54.095 61.825 54.545 ;
        RECT 62.015 11.06 64.285 11.3 ;
        RECT 62.015 11.3 62.305 11.75 ;
        RECT 62.385 8.79 64.335 9.03 ;
        RECT 62.385 8.79 65.665 9.03 ;
        RECT 62.435 11.06 64.285 11.3 ;
        RECT 62.975 28.41 63.265 28.86 ;
        RECT 63.01 9.265 63.71 10.82 ;
        RECT 63.455 39.36 63.745 39.81 ;
        RECT 63.58 55.58 65.54 55.88 ;
        RECT 63.58 57.69 65.54 57.99 ;
        RECT 63.935 57.99 64.225 58.44 ;
        RECT 64.415 55.13 64.705 55.58 ;
        RECT 65.375 8.34 65.665 8.79 ;
        RECT 65.855 39.36 66.145 39.81 ;
        RECT 65.855 39.81 69.615 40.05 ;
        RECT 66.335 28.41 66.625 28.86 ;
        RECT 66.335 28.86 69.615 29.1 ;
        RECT 66.96 54.545 67.92 54.845 ;
        RECT 66.96 58.725 67.92 59.025 ;
        RECT 66.96 58.725 68.065 59.025 ;
        RECT 67.295 54.095 67.585 54.545 ;
        RECT 67.665 28.86 69.615 29.1 ;
        RECT 67.665 39.81 69.615 40.05 ;
        RECT 67.715 31.13 69.565 31.37 ;
        RECT 67.715 42.08 69.565 42.32 ;
        RECT 67.715 42.08 70.945 42.32 ;
        RECT 67.775 59.025 68.065 59.475 ;
        RECT 67.88 9.975 69.4 10.575 ;
        RECT 68.255 10.575 68.545 11.025 ;
        RECT 68.29 29.335 68.99 30.89 ;
        RECT 68.29 40.285 68.99 41.84 ;
        RECT 68.735 31.37 69.025 31.82 ;
        RECT 69.215 58.725 70.32 59.025 ;
        RECT 69.215 59.025 69.505 59.475 ;
        RECT 69.36 54.545 70.32 54.845 ;
        RECT 69.36 58.725 70.32 59.025 ;
        RECT 69.695 54.095 69.985 54.545 ;
        RECT 70.655 42.32 70.945 42.77 ;
        RECT 71.615 63.08 72.23 63.38 ;
        RECT 71.615 63.38 71.905 63.83 ;
        RECT 71.77 50.195 72.23 50.495 ;
        RECT 71.77 50.195 72.385 50.495 ;
        RECT 71.77 63.08 72.23 63.38 ;
        RECT 72.095 49.745 72.385 50.195 ;
        RECT 72.575 8.34 72.865 8.79 ;
        RECT 72.575 8.79 74.895 9.03 ;
        RECT 72.945 8.79 74.895 9.03 ;
        RECT 72.995 11.06 74.845 11.3 ;
        RECT 73.16 30.045 74.68 30.645 ;
        RECT 73.535 30.645 73.825 31.095 ;
        RECT 73.57 9.265 74.27 10.82 ;
        RECT 73.66 55.58 75.62 55.88 ;
        RECT 73.66 57.69 75.62 57.99 ;
        RECT 74.015 11.3 74.305 11.75 ;
        RECT 74.495 55.13 74.785 55.58 ;
        RECT 74.975 57.99 75.265 58.44 ;
        RECT 75.345 39.81 77.295 40.05 ;
        RECT 75.395 42.08 77.245 42.32 ;
        RECT 75.97 40.285 76.67 41.84 ;
        RECT 76.415 42.32 76.705 42.77 ;
        RECT 76.895 39.36 77.185 39.81 ;
        RECT 77.02 55.58 78.98 55.88 ;
        RECT 77.02 57.69 78.98 57.99 ;
        RECT 77.855 55.13 78.145 55.58 ;
        RECT 78.335 57.99 78.625 58.44 ;
        RECT 79.775 8.34 80.065 8.79 ;
        RECT 79.775 8.79 82.575 9.03 ;
        RECT 80.255 66.505 80.87 66.805 ;
        RECT 80.255 66.805 80.545 67.255 ;
        RECT 80.41 46.76 80.87 47.06 ;
        RECT 80.41 46.76 81.025 47.06 ;
        RECT 80.41 66.505 80.87 66.805 ;
        RECT 80.625 8.79 82.575 9.03 ;
        RECT 80.675 11.06 82.525 11.3 ;
        RECT 80.735 46.31 81.025 46.76 ;
        RECT 80.84 40.995 82.36 41.595 ;
        RECT 81.215 11.3 81.505 11.75 ;
        RECT 81.25 9.265 81.95 10.82 ;
        RECT 81.695 41.595 81.985 42.045 ;
        RECT 82.32 55.805 83.28 56.105 ;
        RECT 82.32 57.465 83.28 57.765 ;
        RECT 82.32 57.465 83.425 57.765 ;
        RECT 82.655 55.355 82.945 55.805 ;
        RECT 83.135 57.765 83.425 58.215 ;
        RECT 84.575 57.465 85.68 57.765 ;
        RECT 84.575 57.765 84.865 58.215 ;
        RECT 84.72 55.805 85.68 56.105 ;
        RECT 84.72 57.465 85.68 57.765 ;
        RECT 85.055 55.355 85.345 55.805 ;
        RECT 86.975 57.465 88.08 57.765 ;
        RECT 86.975 57.765 87.265 58.215 ;
        RECT 87.12 55.805 88.08 56.105 ;
        RECT 87.12 57.465 88.08 57.765 ;
        RECT 87.455 55.355 87.745 55.805 ;
        RECT 88.305 8.79 90.255 9.03 ;
        RECT 88.355 11.06 90.205 11.3 ;
        RECT 88.415 8.34 88.705 8.79 ;
        RECT 88.93 9.265 89.63 10.82 ;
        RECT 89.375 11.3 89.665 11.75 ;
        RECT 89.52 55.805 90.48 56.105 ;
        RECT 89.52 57.465 90.48 57.765 ;
        RECT 89.52 57.465 90.625 57.765 ;
        RECT 89.855 55.355 90.145 55.805 ;
        RECT 90.335 57.765 90.625 58.215 ;
        RECT 91.92 55.805 92.88 56.105 ;
        RECT 91.92 57.465 92.88 57.765 ;
        RECT 91.92 57.465 93.025 57.765 ;
        RECT 92.255 55.355 92.545 55.805 ;
        RECT 92.735 57.765 93.025 58.215 ;
        RECT 95.985 8.79 97.935 9.03 ;
        RECT 96.035 11.06 97.885 11.3 ;
        RECT 96.095 8.34 96.385 8.79 ;
        RECT 96.575 11.3 96.865 11.75 ;
        RECT 96.61 9.265 97.31 10.82 ;
        RECT 101.48 9.975 103 10.575 ;
        RECT 102.335 10.575 102.625 11.025 ;
        RECT 106.545 8.79 108.495 9.03 ;
        RECT 106.595 11.06 108.445 11.3 ;
        RECT 107.17 9.265 107.87 10.82 ;
        RECT 107.615 11.3 107.905 11.75 ;
        RECT 108.095 8.34 108.385 8.79 ;
        RECT 114.225 8.79 116.175 9.03 ;
        RECT 114.275 11.06 116.125 11.3 ;
        RECT 114.335 8.34 114.625 8.79 ;
        RECT 114.85 9.265 115.55 10.82 ;
        RECT 115.295 11.3 115.585 11.75 ;
        RECT 121.905 8.79 123.855 9.03 ;
        RECT 121.955 11.06 123.805 11.3 ;
        RECT 122.53 9.265 123.23 10.82 ;
        RECT 122.975 11.3 123.265 11.75 ;
        RECT 123.455 8.34 123.745 8.79 ;
        RECT 127.4 9.975 128.92 10.575 ;
        RECT 127.775 10.575 128.065 11.025 ;
      LAYER Metal2 ;
        RECT 1.1 2.9 1.3 5.74 ;
        RECT 1.1 10.325 1.3 11.045 ;
        RECT 5.795 9.265 7.645 10.82 ;
        RECT 5.855 45.23 93.025 45.43 ;
        RECT 5.9 8.32 6.1 9.04 ;
        RECT 5.975 9.265 7.465 10.82 ;
        RECT 6.335 14.21 114.625 14.41 ;
        RECT 6.38 11.05 6.58 11.77 ;
        RECT 6.815 18.05 122.785 18.66 ;
        RECT 13.475 9.265 15.325 10.82 ;
        RECT 13.655 9.265 15.145 10.82 ;
        RECT 14.015 15.17 108.385 15.37 ;
        RECT 14.06 11.05 14.26 11.77 ;
        RECT 14.495 19.01 115.105 19.62 ;
        RECT 14.975 14.69 123.265 14.89 ;
        RECT 15.02 8.32 15.22 9.04 ;
        RECT 21.155 9.265 23.005 10.82 ;
        RECT 21.215 15.65 115.585 15.85 ;
        RECT 21.26 8.32 21.46 9.04 ;
        RECT 21.335 9.265 22.825 10.82 ;
        RECT 21.695 16.13 96.385 16.33 ;
        RECT 21.74 11.05 21.94 11.77 ;
        RECT 22.175 19.97 107.425 20.58 ;
        RECT 28.835 9.265 30.685 10.82 ;
        RECT 29.015 9.265 30.505 10.82 ;
        RECT 29.375 20.93 97.345 21.54 ;
        RECT 29.9 11.05 30.1 11.77 ;
        RECT 30.335 16.61 107.905 16.81 ;
        RECT 30.38 8.32 30.58 9.04 ;
        RECT 34.7 2.9 34.9 5.74 ;
        RECT 34.7 10.325 34.9 11.045 ;
        RECT 36.095 45.71 123.745 45.91 ;
        RECT 36.14 57.515 36.34 58.235 ;
        RECT 36.62 55.335 36.82 56.055 ;
        RECT 38.54 57.515 38.74 58.235 ;
        RECT 39.02 55.335 39.22 56.055 ;
        RECT 39.395 9.265 41.245 10.82 ;
        RECT 39.575 9.265 41.065 10.82 ;
        RECT 39.98 11.05 40.18 11.77 ;
        RECT 40.415 17.09 63.265 17.7 ;
        RECT 40.94 8.32 41.14 9.04 ;
        RECT 41.42 55.335 41.62 56.055 ;
        RECT 41.9 57.515 42.1 58.235 ;
        RECT 43.82 55.335 44.02 56.055 ;
        RECT 44.3 57.515 44.5 58.235 ;
        RECT 45.74 57.515 45.94 58.235 ;
        RECT 46.22 55.335 46.42 56.055 ;
        RECT 46.655 9.265 48.745 10.82 ;
        RECT 46.655 21.89 51.265 22.5 ;
        RECT 47.075 9.265 48.925 10.82 ;
        RECT 47.135 36.68 80.545 37.29 ;
        RECT 47.18 11.05 47.38 11.77 ;
        RECT 47.66 2.9 47.86 5.74 ;
        RECT 47.66 41.345 47.86 42.065 ;
        RECT 48.095 35.72 71.425 36.33 ;
        RECT 48.14 46.29 48.34 47.01 ;
        RECT 48.62 66.555 48.82 67.275 ;
        RECT 49.1 8.32 49.3 9.04 ;
        RECT 50.54 2.9 50.74 5.74 ;
        RECT 50.54 57.74 50.74 58.46 ;
        RECT 51.02 55.11 51.22 55.83 ;
        RECT 52.355 40.285 54.205 41.84 ;
        RECT 52.46 39.34 52.66 40.06 ;
        RECT 52.535 40.285 54.025 41.84 ;
        RECT 52.94 42.07 53.14 42.79 ;
        RECT 53.375 34.76 81.025 35.37 ;
        RECT 53.9 2.9 54.1 5.74 ;
        RECT 53.9 57.74 54.1 58.46 ;
        RECT 54.335 21.89 65.185 22.5 ;
        RECT 54.38 55.11 54.58 55.83 ;
        RECT 54.755 9.265 56.605 10.82 ;
        RECT 54.815 9.265 56.425 10.82 ;
        RECT 54.815 22.85 78.145 23.46 ;
        RECT 55.34 2.9 55.54 5.74 ;
        RECT 55.34 30.395 55.54 31.115 ;
        RECT 55.775 23.81 59.905 24.01 ;
        RECT 55.82 11.05 56.02 11.77 ;
        RECT 56.3 8.32 56.5 9.04 ;
        RECT 56.78 49.725 56.98 50.445 ;
        RECT 57.26 2.9 57.46 5.74 ;
        RECT 57.26 63.13 57.46 63.85 ;
        RECT 58.175 40.285 61.705 41.84 ;
        RECT 58.7 42.07 58.9 42.79 ;
        RECT 59.18 54.075 59.38 54.795 ;
        RECT 59.66 58.775 59.86 59.495 ;
        RECT 60.035 29.335 61.885 30.89 ;
        RECT 60.035 40.285 61.885 41.84 ;
        RECT 60.215 29.335 62.785 30.89 ;
        RECT 60.62 31.12 60.82 31.84 ;
        RECT 61.055 23.81 74.305 24.01 ;
        RECT 61.1 58.775 61.3 59.495 ;
        RECT 61.58 54.075 61.78 54.795 ;
        RECT 62.015 24.29 69.505 24.49 ;
        RECT 62.06 11.05 62.26 11.77 ;
        RECT 62.435 9.265 64.285 10.82 ;
        RECT 62.615 9.265 65.185 10.82 ;
        RECT 63.02 28.39 63.22 29.11 ;
        RECT 63.5 39.34 63.7 40.06 ;
        RECT 63.98 2.9 64.18 5.74 ;
        RECT 63.98 57.74 64.18 58.46 ;
        RECT 64.415 24.77 82.465 25.38 ;
        RECT 64.46 55.11 64.66 55.83 ;
        RECT 65.42 8.32 65.62 9.04 ;
        RECT 65.9 39.34 66.1 40.06 ;
        RECT 66.335 17.09 89.185 17.7 ;
        RECT 66.38 28.39 66.58 29.11 ;
        RECT 66.815 29.335 69.385 30.89 ;
        RECT 67.34 54.075 67.54 54.795 ;
        RECT 67.715 29.335 69.565 30.89 ;
        RECT 67.715 40.285 69.565 41.84 ;
        RECT 67.775 21.89 81.505 22.09 ;
        RECT 67.82 58.775 68.02 59.495 ;
        RECT 67.895 40.285 71.425 41.84 ;
        RECT 68.3 2.9 68.5 5.74 ;
        RECT 68.3 10.325 68.5 11.045 ;
        RECT 68.78 31.12 68.98 31.84 ;
        RECT 69.26 58.775 69.46 59.495 ;
        RECT 69.74 54.075 69.94 54.795 ;
        RECT 70.7 42.07 70.9 42.79 ;
        RECT 71.66 2.9 71.86 5.74 ;
        RECT 71.66 63.13 71.86 63.85 ;
        RECT 72.14 49.725 72.34 50.445 ;
        RECT 72.62 8.32 72.82 9.04 ;
        RECT 72.995 9.265 74.845 10.82 ;
        RECT 73.055 9.265 74.665 10.82 ;
        RECT 73.055 25.73 74.785 26.34 ;
        RECT 73.58 2.9 73.78 5.74 ;
        RECT 73.58 30.395 73.78 31.115 ;
        RECT 74.06 11.05 74.26 11.77 ;
        RECT 74.54 55.11 74.74 55.83 ;
        RECT 75.02 2.9 75.22 5.74 ;
        RECT 75.02 57.74 75.22 58.46 ;
        RECT 75.395 40.285 77.245 41.84 ;
        RECT 75.575 40.285 77.065 41.84 ;
        RECT 76.46 42.07 76.66 42.79 ;
        RECT 76.94 39.34 77.14 40.06 ;
        RECT 77.9 55.11 78.1 55.83 ;
        RECT 78.38 2.9 78.58 5.74 ;
        RECT 78.38 57.74 78.58 58.46 ;
        RECT 79.82 8.32 80.02 9.04 ;
        RECT 80.3 66.555 80.5 67.275 ;
        RECT 80.675 9.265 82.525 10.82 ;
        RECT 80.78 46.29 80.98 47.01 ;
        RECT 80.855 9.265 82.465 10.82 ;
        RECT 81.26 11.05 81.46 11.77 ;
        RECT 81.74 2.9 81.94 5.74 ;
        RECT 81.74 41.345 81.94 42.065 ;
        RECT 82.7 55.335 82.9 56.055 ;
        RECT 83.18 57.515 83.38 58.235 ;
        RECT 84.62 57.515 84.82 58.235 ;
        RECT 85.1 55.335 85.3 56.055 ;
        RECT 87.02 57.515 87.22 58.235 ;
        RECT 87.5 55.335 87.7 56.055 ;
        RECT 88.355 9.265 90.205 10.82 ;
        RECT 88.46 8.32 88.66 9.04 ;
        RECT 88.535 9.265 90.025 10.82 ;
        RECT 89.42 11.05 89.62 11.77 ;
        RECT 89.9 55.335 90.1 56.055 ;
        RECT 90.38 57.515 90.58 58.235 ;
        RECT 92.3 55.335 92.5 56.055 ;
        RECT 92.78 57.515 92.98 58.235 ;
        RECT 96.035 9.265 97.885 10.82 ;
        RECT 96.14 8.32 96.34 9.04 ;
        RECT 96.215 9.265 97.705 10.82 ;
        RECT 96.62 11.05 96.82 11.77 ;
        RECT 102.38 2.9 102.58 5.74 ;
        RECT 102.38 10.325 102.58 11.045 ;
        RECT 106.595 9.265 108.445 10.82 ;
        RECT 106.775 9.265 108.265 10.82 ;
        RECT 107.66 11.05 107.86 11.77 ;
        RECT 108.14 8.32 108.34 9.04 ;
        RECT 114.275 9.265 116.125 10.82 ;
        RECT 114.38 8.32 114.58 9.04 ;
        RECT 114.455 9.265 115.945 10.82 ;
        RECT 115.34 11.05 115.54 11.77 ;
        RECT 121.955 9.265 123.805 10.82 ;
        RECT 122.135 9.265 123.625 10.82 ;
        RECT 123.02 11.05 123.22 11.77 ;
        RECT 123.5 8.32 123.7 9.04 ;
        RECT 127.82 2.9 128.02 5.74 ;
        RECT 127.82 10.325 128.02 11.045 ;
      LAYER Metal3 ;
        RECT 1.1 1.775 1.3 3.6 ;
        RECT 1.1 5.04 1.3 11.025 ;
        RECT 5.9 8.34 6.1 45.475 ;
        RECT 6.38 11.05 6.58 14.455 ;
        RECT 6.86 9.285 7.06 18.705 ;
        RECT 14.06 11.05 14.26 15.415 ;
        RECT 14.54 9.285 14.74 19.665 ;
        RECT 15.02 8.34 15.22 14.935 ;
        RECT 21.26 8.34 21.46 15.895 ;
        RECT 21.74 11.05 21.94 16.375 ;
        RECT 22.22 9.285 22.42 20.625 ;
        RECT 29.42 9.285 29.62 21.585 ;
        RECT 29.9 11.05 30.1 34.525 ;
        RECT 30.38 8.34 30.58 16.855 ;
        RECT 34.7 1.775 34.9 3.6 ;
        RECT 34.7 5.04 34.9 11.025 ;
        RECT 36.14 45.665 36.34 58.215 ;
        RECT 36.62 55.355 36.82 69.34 ;
        RECT 38.54 14.165 38.74 58.215 ;
        RECT 39.02 55.355 39.22 69.34 ;
        RECT 39.98 11.05 40.18 69.34 ;
        RECT 40.46 9.285 40.66 17.745 ;
        RECT 40.94 6.095 41.14 9.04 ;
        RECT 41.42 55.355 41.62 69.34 ;
        RECT 41.9 15.125 42.1 58.215 ;
        RECT 43.82 55.355 44.02 69.34 ;
        RECT 44.3 16.085 44.5 58.215 ;
        RECT 45.74 34.235 45.94 58.215 ;
        RECT 46.22 55.355 46.42 69.34 ;
        RECT 46.7 9.285 46.9 22.545 ;
        RECT 47.18 11.05 47.38 37.335 ;
        RECT 47.66 1.775 47.86 3.6 ;
        RECT 47.66 5.04 47.86 42.045 ;
        RECT 48.14 35.675 48.34 47.01 ;
        RECT 48.62 36.635 48.82 67.255 ;
        RECT 49.1 4.175 49.3 9.04 ;
        RECT 50.54 1.775 50.74 3.6 ;
        RECT 50.54 5.04 50.74 58.44 ;
        RECT 51.02 21.845 51.22 55.83 ;
        RECT 52.46 34.235 52.66 40.06 ;
        RECT 52.94 42.07 53.14 45.955 ;
        RECT 53.42 34.715 53.62 41.825 ;
        RECT 53.9 1.775 54.1 3.6 ;
        RECT 53.9 5.04 54.1 58.44 ;
        RECT 54.38 21.845 54.58 55.83 ;
        RECT 54.86 9.285 55.06 23.505 ;
        RECT 55.34 1.775 55.54 3.6 ;
        RECT 55.34 5.04 55.54 31.095 ;
        RECT 55.82 11.05 56.02 24.055 ;
        RECT 56.3 4.175 56.5 9.04 ;
        RECT 56.78 17.045 56.98 50.445 ;
        RECT 57.26 1.775 57.46 3.6 ;
        RECT 57.26 5.04 57.46 63.83 ;
        RECT 58.22 35.675 58.42 41.825 ;
        RECT 58.7 42.07 58.9 45.955 ;
        RECT 59.18 18.005 59.38 54.795 ;
        RECT 59.66 23.765 59.86 59.475 ;
        RECT 60.62 31.12 60.82 35.415 ;
        RECT 61.1 23.765 61.3 59.475 ;
        RECT 61.58 19.925 61.78 54.795 ;
        RECT 62.06 11.05 62.26 24.535 ;
        RECT 62.54 29.355 62.74 37.335 ;
        RECT 63.02 17.045 63.22 29.11 ;
        RECT 63.5 39.36 63.7 45.475 ;
        RECT 63.98 1.775 64.18 3.6 ;
        RECT 63.98 5.04 64.18 58.44 ;
        RECT 64.46 24.725 64.66 55.83 ;
        RECT 64.94 9.285 65.14 22.545 ;
        RECT 65.42 4.175 65.62 9.04 ;
        RECT 65.9 39.36 66.1 45.955 ;
        RECT 66.38 17.045 66.58 29.11 ;
        RECT 66.86 29.355 67.06 37.335 ;
        RECT 67.34 20.885 67.54 54.795 ;
        RECT 67.82 21.845 68.02 59.475 ;
        RECT 68.3 1.775 68.5 3.6 ;
        RECT 68.3 5.04 68.5 11.025 ;
        RECT 68.78 31.12 68.98 36.375 ;
        RECT 69.26 24.245 69.46 59.475 ;
        RECT 69.74 18.965 69.94 54.795 ;
        RECT 70.7 42.07 70.9 45.475 ;
        RECT 71.18 35.675 71.38 41.825 ;
        RECT 71.66 1.775 71.86 3.6 ;
        RECT 71.66 5.04 71.86 63.83 ;
        RECT 72.14 17.045 72.34 50.445 ;
        RECT 72.62 4.175 72.82 9.04 ;
        RECT 73.1 9.285 73.3 26.385 ;
        RECT 73.58 1.775 73.78 3.6 ;
        RECT 73.58 5.04 73.78 31.095 ;
        RECT 74.06 11.05 74.26 24.055 ;
        RECT 74.54 25.685 74.74 55.83 ;
        RECT 75.02 1.775 75.22 3.6 ;
        RECT 75.02 5.04 75.22 58.44 ;
        RECT 75.98 34.715 76.18 41.825 ;
        RECT 76.46 42.07 76.66 45.475 ;
        RECT 76.94 34.235 77.14 40.06 ;
        RECT 77.9 22.805 78.1 55.83 ;
        RECT 78.38 1.775 78.58 3.6 ;
        RECT 78.38 5.04 78.58 58.44 ;
        RECT 79.82 4.175 80.02 9.04 ;
        RECT 80.3 36.635 80.5 67.255 ;
        RECT 80.78 34.715 80.98 47.01 ;
        RECT 81.26 11.05 81.46 22.135 ;
        RECT 81.74 1.775 81.94 3.6 ;
        RECT 81.74 5.04 81.94 42.045 ;
        RECT 82.22 9.285 82.42 25.425 ;
        RECT 82.7 55.355 82.9 69.34 ;
        RECT 83.18 34.235 83.38 58.215 ;
        RECT 84.62 16.565 84.82 58.215 ;
        RECT 85.1 55.355 85.3 69.34 ;
        RECT 87.02 15.605 87.22 58.215 ;
        RECT 87.5 55.355 87.7 69.34 ;
        RECT 88.46 6.095 88.66 9.04 ;
        RECT 88.94 9.285 89.14 17.745 ;
        RECT 89.42 11.05 89.62 69.34 ;
        RECT 89.9 55.355 90.1 69.34 ;
        RECT 90.38 14.645 90.58 58.215 ;
        RECT 92.3 55.355 92.5 69.34 ;
        RECT 92.78 45.185 92.98 58.215 ;
        RECT 96.14 8.34 96.34 16.375 ;
        RECT 96.62 11.05 96.82 34.525 ;
        RECT 97.1 9.285 97.3 21.585 ;
        RECT 102.38 1.775 102.58 3.6 ;
        RECT 102.38 5.04 102.58 11.025 ;
        RECT 107.18 9.285 107.38 20.625 ;
        RECT 107.66 11.05 107.86 16.855 ;
        RECT 108.14 8.34 108.34 15.415 ;
        RECT 114.38 8.34 114.58 14.455 ;
        RECT 114.86 9.285 115.06 19.665 ;
        RECT 115.34 11.05 115.54 15.895 ;
        RECT 122.54 9.285 122.74 18.705 ;
        RECT 123.02 11.05 123.22 14.935 ;
        RECT 123.5 8.34 123.7 45.955 ;
        RECT 127.82 1.775 128.02 3.6 ;
        RECT 127.82 5.04 128.02 11.025 ;
  END
END irb_cml_ro5

END LIBRARY
