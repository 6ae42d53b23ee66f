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
        RECT 88.415 6.14 129.495 6.34 ;
    END
  END EN_N
  PIN EN_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 6.14 41.185 6.34 ;
    END
  END EN_P
  PIN OUT_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 34.46 52.705 34.66 ;
    END
  END OUT_N
  PIN OUT_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 76.895 34.46 129.495 34.66 ;
    END
  END OUT_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.44 129.6 2.4 ;
    END
  END VBIAS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 69.12 129.6 70.08 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.84 129.6 4.8 ;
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
        RECT 36.095 57.735 37.2 58.035 ;
        RECT 36.095 58.035 36.385 58.485 ;
        RECT 36.24 56.075 37.2 56.375 ;
        RECT 36.24 57.735 37.2 58.035 ;
        RECT 36.575 55.625 36.865 56.075 ;
        RECT 38.495 57.735 39.6 58.035 ;
        RECT 38.495 58.035 38.785 58.485 ;
        RECT 38.64 56.075 39.6 56.375 ;
        RECT 38.64 57.735 39.6 58.035 ;
        RECT 38.975 55.625 39.265 56.075 ;
        RECT 39.345 8.79 41.295 9.03 ;
        RECT 39.395 11.06 41.245 11.3 ;
        RECT 39.935 11.3 40.225 11.75 ;
        RECT 39.97 9.265 40.67 10.82 ;
        RECT 40.895 8.34 41.185 8.79 ;
        RECT 41.04 56.075 42 56.375 ;
        RECT 41.04 57.735 42 58.035 ;
        RECT 41.04 57.735 42.145 58.035 ;
        RECT 41.375 55.625 41.665 56.075 ;
        RECT 41.855 58.035 42.145 58.485 ;
        RECT 43.44 56.075 44.4 56.375 ;
        RECT 43.44 57.735 44.4 58.035 ;
        RECT 43.44 57.735 44.545 58.035 ;
        RECT 43.775 55.625 44.065 56.075 ;
        RECT 44.255 58.035 44.545 58.485 ;
        RECT 45.695 57.735 46.8 58.035 ;
        RECT 45.695 58.035 45.985 58.485 ;
        RECT 45.84 56.075 46.8 56.375 ;
        RECT 45.84 57.735 46.8 58.035 ;
        RECT 46.175 55.625 46.465 56.075 ;
        RECT 47.025 8.79 48.975 9.03 ;
        RECT 47.025 8.79 49.345 9.03 ;
        RECT 47.075 11.06 48.925 11.3 ;
        RECT 47.135 11.3 47.425 11.75 ;
        RECT 47.24 41.175 48.76 41.775 ;
        RECT 47.615 41.775 47.905 42.225 ;
        RECT 47.65 9.265 48.35 10.82 ;
        RECT 48.095 46.58 48.385 47.03 ;
        RECT 48.095 47.03 48.71 47.33 ;
        RECT 48.25 47.03 48.71 47.33 ;
        RECT 48.25 66.775 48.71 67.075 ;
        RECT 48.25 66.775 48.865 67.075 ;
        RECT 48.575 67.075 48.865 67.525 ;
        RECT 49.055 8.34 49.345 8.79 ;
        RECT 50.14 55.85 52.1 56.15 ;
        RECT 50.14 57.96 52.1 58.26 ;
        RECT 50.495 58.26 50.785 58.71 ;
        RECT 50.975 55.4 51.265 55.85 ;
        RECT 52.305 39.99 54.255 40.23 ;
        RECT 52.355 42.26 54.205 42.5 ;
        RECT 52.415 39.54 52.705 39.99 ;
        RECT 52.895 42.5 53.185 42.95 ;
        RECT 52.93 40.465 53.63 42.02 ;
        RECT 53.5 55.85 55.46 56.15 ;
        RECT 53.5 57.96 55.46 58.26 ;
        RECT 53.855 58.26 54.145 58.71 ;
        RECT 54.335 55.4 54.625 55.85 ;
        RECT 54.705 8.79 56.655 9.03 ;
        RECT 54.755 11.06 56.605 11.3 ;
        RECT 54.92 30.135 56.44 30.735 ;
        RECT 55.295 30.735 55.585 31.185 ;
        RECT 55.33 9.265 56.03 10.82 ;
        RECT 55.775 11.3 56.065 11.75 ;
        RECT 56.255 8.34 56.545 8.79 ;
        RECT 56.735 50.015 57.025 50.465 ;
        RECT 56.735 50.465 57.35 50.765 ;
        RECT 56.89 50.465 57.35 50.765 ;
        RECT 56.89 63.35 57.35 63.65 ;
        RECT 56.89 63.35 57.505 63.65 ;
        RECT 57.215 63.65 57.505 64.1 ;
        RECT 58.655 42.26 61.885 42.5 ;
        RECT 58.655 42.5 58.945 42.95 ;
        RECT 58.8 54.815 59.76 55.115 ;
        RECT 58.8 58.995 59.76 59.295 ;
        RECT 58.8 58.995 59.905 59.295 ;
        RECT 59.135 54.365 59.425 54.815 ;
        RECT 59.615 59.295 59.905 59.745 ;
        RECT 59.985 28.95 61.935 29.19 ;
        RECT 59.985 28.95 63.265 29.19 ;
        RECT 59.985 39.99 61.935 40.23 ;
        RECT 59.985 39.99 63.745 40.23 ;
        RECT 60.035 31.22 61.885 31.46 ;
        RECT 60.035 42.26 61.885 42.5 ;
        RECT 60.575 31.46 60.865 31.91 ;
        RECT 60.61 29.425 61.31 30.98 ;
        RECT 60.61 40.465 61.31 42.02 ;
        RECT 61.055 58.995 62.16 59.295 ;
        RECT 61.055 59.295 61.345 59.745 ;
        RECT 61.2 54.815 62.16 55.115 ;
        RECT 61.2 58.995 62.16 59.295 ;
        RECT 61.535 54.365 61.825 54.815 ;
        RECT 62.015 11.06 64.285 11.3 ;
        RECT 62.015 11.3 62.305 11.75 ;
        RECT 62.385 8.79 64.335 9.03 ;
        RECT 62.385 8.79 65.665 9.03 ;
        RECT 62.435 11.06 64.285 11.3 ;
        RECT 62.975 28.5 63.265 28.95 ;
        RECT 63.01 9.265 63.71 10.82 ;
        RECT 63.455 39.54 63.745 39.99 ;
        RECT 63.58 55.85 65.54 56.15 ;
        RECT 63.58 57.96 65.54 58.26 ;
        RECT 63.935 58.26 64.225 58.71 ;
        RECT 64.415 55.4 64.705 55.85 ;
        RECT 65.375 8.34 65.665 8.79 ;
        RECT 65.855 39.54 66.145 39.99 ;
        RECT 65.855 39.99 69.615 40.23 ;
        RECT 66.335 28.5 66.625 28.95 ;
        RECT 66.335 28.95 69.615 29.19 ;
        RECT 66.96 54.815 67.92 55.115 ;
        RECT 66.96 58.995 67.92 59.295 ;
        RECT 66.96 58.995 68.065 59.295 ;
        RECT 67.295 54.365 67.585 54.815 ;
        RECT 67.665 28.95 69.615 29.19 ;
        RECT 67.665 39.99 69.615 40.23 ;
        RECT 67.715 31.22 69.565 31.46 ;
        RECT 67.715 42.26 69.565 42.5 ;
        RECT 67.715 42.26 70.945 42.5 ;
        RECT 67.775 59.295 68.065 59.745 ;
        RECT 67.88 9.975 69.4 10.575 ;
        RECT 68.255 10.575 68.545 11.025 ;
        RECT 68.29 29.425 68.99 30.98 ;
        RECT 68.29 40.465 68.99 42.02 ;
        RECT 68.735 31.46 69.025 31.91 ;
        RECT 69.215 58.995 70.32 59.295 ;
        RECT 69.215 59.295 69.505 59.745 ;
        RECT 69.36 54.815 70.32 55.115 ;
        RECT 69.36 58.995 70.32 59.295 ;
        RECT 69.695 54.365 69.985 54.815 ;
        RECT 70.655 42.5 70.945 42.95 ;
        RECT 71.615 63.35 72.23 63.65 ;
        RECT 71.615 63.65 71.905 64.1 ;
        RECT 71.77 50.465 72.23 50.765 ;
        RECT 71.77 50.465 72.385 50.765 ;
        RECT 71.77 63.35 72.23 63.65 ;
        RECT 72.095 50.015 72.385 50.465 ;
        RECT 72.575 8.34 72.865 8.79 ;
        RECT 72.575 8.79 74.895 9.03 ;
        RECT 72.945 8.79 74.895 9.03 ;
        RECT 72.995 11.06 74.845 11.3 ;
        RECT 73.16 30.135 74.68 30.735 ;
        RECT 73.535 30.735 73.825 31.185 ;
        RECT 73.57 9.265 74.27 10.82 ;
        RECT 73.66 55.85 75.62 56.15 ;
        RECT 73.66 57.96 75.62 58.26 ;
        RECT 74.015 11.3 74.305 11.75 ;
        RECT 74.495 55.4 74.785 55.85 ;
        RECT 74.975 58.26 75.265 58.71 ;
        RECT 75.345 39.99 77.295 40.23 ;
        RECT 75.395 42.26 77.245 42.5 ;
        RECT 75.97 40.465 76.67 42.02 ;
        RECT 76.415 42.5 76.705 42.95 ;
        RECT 76.895 39.54 77.185 39.99 ;
        RECT 77.02 55.85 78.98 56.15 ;
        RECT 77.02 57.96 78.98 58.26 ;
        RECT 77.855 55.4 78.145 55.85 ;
        RECT 78.335 58.26 78.625 58.71 ;
        RECT 79.775 8.34 80.065 8.79 ;
        RECT 79.775 8.79 82.575 9.03 ;
        RECT 80.255 66.775 80.87 67.075 ;
        RECT 80.255 67.075 80.545 67.525 ;
        RECT 80.41 47.03 80.87 47.33 ;
        RECT 80.41 47.03 81.025 47.33 ;
        RECT 80.41 66.775 80.87 67.075 ;
        RECT 80.625 8.79 82.575 9.03 ;
        RECT 80.675 11.06 82.525 11.3 ;
        RECT 80.735 46.58 81.025 47.03 ;
        RECT 80.84 41.175 82.36 41.775 ;
        RECT 81.215 11.3 81.505 11.75 ;
        RECT 81.25 9.265 81.95 10.82 ;
        RECT 81.695 41.775 81.985 42.225 ;
        RECT 82.32 56.075 83.28 56.375 ;
        RECT 82.32 57.735 83.28 58.035 ;
        RECT 82.32 57.735 83.425 58.035 ;
        RECT 82.655 55.625 82.945 56.075 ;
        RECT 83.135 58.035 83.425 58.485 ;
        RECT 84.575 57.735 85.68 58.035 ;
        RECT 84.575 58.035 84.865 58.485 ;
        RECT 84.72 56.075 85.68 56.375 ;
        RECT 84.72 57.735 85.68 58.035 ;
        RECT 85.055 55.625 85.345 56.075 ;
        RECT 86.975 57.735 88.08 58.035 ;
        RECT 86.975 58.035 87.265 58.485 ;
        RECT 87.12 56.075 88.08 56.375 ;
        RECT 87.12 57.735 88.08 58.035 ;
        RECT 87.455 55.625 87.745 56.075 ;
        RECT 88.305 8.79 90.255 9.03 ;
        RECT 88.355 11.06 90.205 11.3 ;
        RECT 88.415 8.34 88.705 8.79 ;
        RECT 88.93 9.265 89.63 10.82 ;
        RECT 89.375 11.3 89.665 11.75 ;
        RECT 89.52 56.075 90.48 56.375 ;
        RECT 89.52 57.735 90.48 58.035 ;
        RECT 89.52 57.735 90.625 58.035 ;
        RECT 89.855 55.625 90.145 56.075 ;
        RECT 90.335 58.035 90.625 58.485 ;
        RECT 91.92 56.075 92.88 56.375 ;
        RECT 91.92 57.735 92.88 58.035 ;
        RECT 91.92 57.735 93.025 58.035 ;
        RECT 92.255 55.625 92.545 56.075 ;
        RECT 92.735 58.035 93.025 58.485 ;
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
        RECT 1.1 10.325 1.3 11.045 ;
        RECT 5.795 9.265 7.645 10.82 ;
        RECT 5.855 45.5 93.025 45.7 ;
        RECT 5.9 8.32 6.1 9.04 ;
        RECT 5.975 9.265 7.465 10.82 ;
        RECT 6.335 14.3 114.625 14.5 ;
        RECT 6.38 11.05 6.58 11.77 ;
        RECT 6.815 18.14 122.785 18.75 ;
        RECT 13.475 9.265 15.325 10.82 ;
        RECT 13.655 9.265 15.145 10.82 ;
        RECT 14.015 15.26 108.385 15.46 ;
        RECT 14.06 11.05 14.26 11.77 ;
        RECT 14.495 19.1 115.105 19.71 ;
        RECT 14.975 14.78 123.265 14.98 ;
        RECT 15.02 8.32 15.22 9.04 ;
        RECT 21.155 9.265 23.005 10.82 ;
        RECT 21.215 15.74 115.585 15.94 ;
        RECT 21.26 8.32 21.46 9.04 ;
        RECT 21.335 9.265 22.825 10.82 ;
        RECT 21.695 16.22 96.385 16.42 ;
        RECT 21.74 11.05 21.94 11.77 ;
        RECT 22.175 20.06 107.425 20.67 ;
        RECT 28.835 9.265 30.685 10.82 ;
        RECT 29.015 9.265 30.505 10.82 ;
        RECT 29.375 21.02 97.345 21.63 ;
        RECT 29.9 11.05 30.1 11.77 ;
        RECT 30.335 16.7 107.905 16.9 ;
        RECT 30.38 8.32 30.58 9.04 ;
        RECT 34.7 10.325 34.9 11.045 ;
        RECT 36.095 45.98 123.745 46.18 ;
        RECT 36.14 57.785 36.34 58.505 ;
        RECT 36.62 55.605 36.82 56.325 ;
        RECT 38.54 57.785 38.74 58.505 ;
        RECT 39.02 55.605 39.22 56.325 ;
        RECT 39.395 9.265 41.245 10.82 ;
        RECT 39.575 9.265 41.065 10.82 ;
        RECT 39.98 11.05 40.18 11.77 ;
        RECT 40.415 17.18 63.265 17.79 ;
        RECT 40.94 8.32 41.14 9.04 ;
        RECT 41.42 55.605 41.62 56.325 ;
        RECT 41.9 57.785 42.1 58.505 ;
        RECT 43.82 55.605 44.02 56.325 ;
        RECT 44.3 57.785 44.5 58.505 ;
        RECT 45.74 57.785 45.94 58.505 ;
        RECT 46.22 55.605 46.42 56.325 ;
        RECT 46.655 9.265 48.745 10.82 ;
        RECT 46.655 21.98 51.265 22.59 ;
        RECT 47.075 9.265 48.925 10.82 ;
        RECT 47.135 36.86 80.545 37.47 ;
        RECT 47.18 11.05 47.38 11.77 ;
        RECT 47.66 41.525 47.86 42.245 ;
        RECT 48.095 35.9 71.425 36.51 ;
        RECT 48.14 46.56 48.34 47.28 ;
        RECT 48.62 66.825 48.82 67.545 ;
        RECT 49.1 2.9 49.3 5.74 ;
        RECT 49.1 8.32 49.3 9.04 ;
        RECT 50.54 58.01 50.74 58.73 ;
        RECT 51.02 55.38 51.22 56.1 ;
        RECT 52.355 40.465 54.205 42.02 ;
        RECT 52.46 39.52 52.66 40.24 ;
        RECT 52.535 40.465 54.025 42.02 ;
        RECT 52.94 42.25 53.14 42.97 ;
        RECT 53.375 34.94 81.025 35.55 ;
        RECT 53.9 58.01 54.1 58.73 ;
        RECT 54.335 21.98 65.185 22.59 ;
        RECT 54.38 55.38 54.58 56.1 ;
        RECT 54.755 9.265 56.605 10.82 ;
        RECT 54.815 9.265 56.425 10.82 ;
        RECT 54.815 22.94 78.145 23.55 ;
        RECT 55.34 30.485 55.54 31.205 ;
        RECT 55.775 23.9 59.905 24.1 ;
        RECT 55.82 11.05 56.02 11.77 ;
        RECT 56.3 2.9 56.5 5.74 ;
        RECT 56.3 8.32 56.5 9.04 ;
        RECT 56.78 49.995 56.98 50.715 ;
        RECT 57.26 63.4 57.46 64.12 ;
        RECT 58.175 40.465 61.705 42.02 ;
        RECT 58.7 42.25 58.9 42.97 ;
        RECT 59.18 54.345 59.38 55.065 ;
        RECT 59.66 59.045 59.86 59.765 ;
        RECT 60.035 29.425 61.885 30.98 ;
        RECT 60.035 40.465 61.885 42.02 ;
        RECT 60.215 29.425 62.785 30.98 ;
        RECT 60.62 31.21 60.82 31.93 ;
        RECT 61.055 23.9 74.305 24.1 ;
        RECT 61.1 59.045 61.3 59.765 ;
        RECT 61.58 54.345 61.78 55.065 ;
        RECT 62.015 24.38 69.505 24.58 ;
        RECT 62.06 11.05 62.26 11.77 ;
        RECT 62.435 9.265 64.285 10.82 ;
        RECT 62.615 9.265 65.185 10.82 ;
        RECT 63.02 28.48 63.22 29.2 ;
        RECT 63.5 39.52 63.7 40.24 ;
        RECT 63.98 58.01 64.18 58.73 ;
        RECT 64.415 24.86 82.465 25.47 ;
        RECT 64.46 55.38 64.66 56.1 ;
        RECT 65.42 2.9 65.62 5.74 ;
        RECT 65.42 8.32 65.62 9.04 ;
        RECT 65.9 39.52 66.1 40.24 ;
        RECT 66.335 17.18 89.185 17.79 ;
        RECT 66.38 28.48 66.58 29.2 ;
        RECT 66.815 29.425 69.385 30.98 ;
        RECT 67.34 54.345 67.54 55.065 ;
        RECT 67.715 29.425 69.565 30.98 ;
        RECT 67.715 40.465 69.565 42.02 ;
        RECT 67.775 21.98 81.505 22.18 ;
        RECT 67.82 59.045 68.02 59.765 ;
        RECT 67.895 40.465 71.425 42.02 ;
        RECT 68.3 10.325 68.5 11.045 ;
        RECT 68.78 31.21 68.98 31.93 ;
        RECT 69.26 59.045 69.46 59.765 ;
        RECT 69.74 54.345 69.94 55.065 ;
        RECT 70.7 42.25 70.9 42.97 ;
        RECT 71.66 63.4 71.86 64.12 ;
        RECT 72.14 49.995 72.34 50.715 ;
        RECT 72.62 2.9 72.82 5.74 ;
        RECT 72.62 8.32 72.82 9.04 ;
        RECT 72.995 9.265 74.845 10.82 ;
        RECT 73.055 9.265 74.665 10.82 ;
        RECT 73.055 25.82 74.785 26.43 ;
        RECT 73.58 30.485 73.78 31.205 ;
        RECT 74.06 11.05 74.26 11.77 ;
        RECT 74.54 55.38 74.74 56.1 ;
        RECT 75.02 58.01 75.22 58.73 ;
        RECT 75.395 40.465 77.245 42.02 ;
        RECT 75.575 40.465 77.065 42.02 ;
        RECT 76.46 42.25 76.66 42.97 ;
        RECT 76.94 39.52 77.14 40.24 ;
        RECT 77.9 55.38 78.1 56.1 ;
        RECT 78.38 58.01 78.58 58.73 ;
        RECT 79.82 2.9 80.02 5.74 ;
        RECT 79.82 8.32 80.02 9.04 ;
        RECT 80.3 66.825 80.5 67.545 ;
        RECT 80.675 9.265 82.525 10.82 ;
        RECT 80.78 46.56 80.98 47.28 ;
        RECT 80.855 9.265 82.465 10.82 ;
        RECT 81.26 11.05 81.46 11.77 ;
        RECT 81.74 41.525 81.94 42.245 ;
        RECT 82.7 55.605 82.9 56.325 ;
        RECT 83.18 57.785 83.38 58.505 ;
        RECT 84.62 57.785 84.82 58.505 ;
        RECT 85.1 55.605 85.3 56.325 ;
        RECT 87.02 57.785 87.22 58.505 ;
        RECT 87.5 55.605 87.7 56.325 ;
        RECT 88.355 9.265 90.205 10.82 ;
        RECT 88.46 8.32 88.66 9.04 ;
        RECT 88.535 9.265 90.025 10.82 ;
        RECT 89.42 11.05 89.62 11.77 ;
        RECT 89.9 55.605 90.1 56.325 ;
        RECT 90.38 57.785 90.58 58.505 ;
        RECT 92.3 55.605 92.5 56.325 ;
        RECT 92.78 57.785 92.98 58.505 ;
        RECT 96.035 9.265 97.885 10.82 ;
        RECT 96.14 8.32 96.34 9.04 ;
        RECT 96.215 9.265 97.705 10.82 ;
        RECT 96.62 11.05 96.82 11.77 ;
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
        RECT 127.82 10.325 128.02 11.045 ;
      LAYER Metal3 ;
        RECT 1.1 4.175 1.3 11.025 ;
        RECT 5.9 8.34 6.1 45.745 ;
        RECT 6.38 11.05 6.58 14.545 ;
        RECT 6.86 9.285 7.06 18.795 ;
        RECT 14.06 11.05 14.26 15.505 ;
        RECT 14.54 9.285 14.74 19.755 ;
        RECT 15.02 8.34 15.22 15.025 ;
        RECT 21.26 8.34 21.46 15.985 ;
        RECT 21.74 11.05 21.94 16.465 ;
        RECT 22.22 9.285 22.42 20.715 ;
        RECT 29.42 9.285 29.62 21.675 ;
        RECT 29.9 11.05 30.1 34.705 ;
        RECT 30.38 8.34 30.58 16.945 ;
        RECT 34.7 4.175 34.9 11.025 ;
        RECT 36.14 45.935 36.34 58.485 ;
        RECT 36.62 55.625 36.82 69.745 ;
        RECT 38.54 14.255 38.74 58.485 ;
        RECT 39.02 55.625 39.22 69.745 ;
        RECT 39.98 11.05 40.18 69.745 ;
        RECT 40.46 9.285 40.66 17.835 ;
        RECT 40.94 6.095 41.14 9.04 ;
        RECT 41.42 55.625 41.62 69.745 ;
        RECT 41.9 15.215 42.1 58.485 ;
        RECT 43.82 55.625 44.02 69.745 ;
        RECT 44.3 16.175 44.5 58.485 ;
        RECT 45.74 34.415 45.94 58.485 ;
        RECT 46.22 55.625 46.42 69.745 ;
        RECT 46.7 9.285 46.9 22.635 ;
        RECT 47.18 11.05 47.38 37.515 ;
        RECT 47.66 4.175 47.86 42.225 ;
        RECT 48.14 35.855 48.34 47.28 ;
        RECT 48.62 36.815 48.82 67.525 ;
        RECT 49.1 1.775 49.3 3.6 ;
        RECT 49.1 5.04 49.3 9.04 ;
        RECT 50.54 4.175 50.74 58.71 ;
        RECT 51.02 21.935 51.22 56.1 ;
        RECT 52.46 34.415 52.66 40.24 ;
        RECT 52.94 42.25 53.14 46.225 ;
        RECT 53.42 34.895 53.62 42.005 ;
        RECT 53.9 4.175 54.1 58.71 ;
        RECT 54.38 21.935 54.58 56.1 ;
        RECT 54.86 9.285 55.06 23.595 ;
        RECT 55.34 4.175 55.54 31.185 ;
        RECT 55.82 11.05 56.02 24.145 ;
        RECT 56.3 1.775 56.5 3.6 ;
        RECT 56.3 5.04 56.5 9.04 ;
        RECT 56.78 17.135 56.98 50.715 ;
        RECT 57.26 4.175 57.46 64.1 ;
        RECT 58.22 35.855 58.42 42.005 ;
        RECT 58.7 42.25 58.9 46.225 ;
        RECT 59.18 18.095 59.38 55.065 ;
        RECT 59.66 23.855 59.86 59.745 ;
        RECT 60.62 31.21 60.82 35.595 ;
        RECT 61.1 23.855 61.3 59.745 ;
        RECT 61.58 20.015 61.78 55.065 ;
        RECT 62.06 11.05 62.26 24.625 ;
        RECT 62.54 29.445 62.74 37.515 ;
        RECT 63.02 17.135 63.22 29.2 ;
        RECT 63.5 39.54 63.7 45.745 ;
        RECT 63.98 4.175 64.18 58.71 ;
        RECT 64.46 24.815 64.66 56.1 ;
        RECT 64.94 9.285 65.14 22.635 ;
        RECT 65.42 1.775 65.62 3.6 ;
        RECT 65.42 5.04 65.62 9.04 ;
        RECT 65.9 39.54 66.1 46.225 ;
        RECT 66.38 17.135 66.58 29.2 ;
        RECT 66.86 29.445 67.06 37.515 ;
        RECT 67.34 20.975 67.54 55.065 ;
        RECT 67.82 21.935 68.02 59.745 ;
        RECT 68.3 4.175 68.5 11.025 ;
        RECT 68.78 31.21 68.98 36.555 ;
        RECT 69.26 24.335 69.46 59.745 ;
        RECT 69.74 19.055 69.94 55.065 ;
        RECT 70.7 42.25 70.9 45.745 ;
        RECT 71.18 35.855 71.38 42.005 ;
        RECT 71.66 4.175 71.86 64.1 ;
        RECT 72.14 17.135 72.34 50.715 ;
        RECT 72.62 1.775 72.82 3.6 ;
        RECT 72.62 5.04 72.82 9.04 ;
        RECT 73.1 9.285 73.3 26.475 ;
        RECT 73.58 4.175 73.78 31.185 ;
        RECT 74.06 11.05 74.26 24.145 ;
        RECT 74.54 25.775 74.74 56.1 ;
        RECT 75.02 4.175 75.22 58.71 ;
        RECT 75.98 34.895 76.18 42.005 ;
        RECT 76.46 42.25 76.66 45.745 ;
        RECT 76.94 34.415 77.14 40.24 ;
        RECT 77.9 22.895 78.1 56.1 ;
        RECT 78.38 4.175 78.58 58.71 ;
        RECT 79.82 1.775 80.02 3.6 ;
        RECT 79.82 5.04 80.02 9.04 ;
        RECT 80.3 36.815 80.5 67.525 ;
        RECT 80.78 34.895 80.98 47.28 ;
        RECT 81.26 11.05 81.46 22.225 ;
        RECT 81.74 4.175 81.94 42.225 ;
        RECT 82.22 9.285 82.42 25.515 ;
        RECT 82.7 55.625 82.9 69.745 ;
        RECT 83.18 34.415 83.38 58.485 ;
        RECT 84.62 16.655 84.82 58.485 ;
        RECT 85.1 55.625 85.3 69.745 ;
        RECT 87.02 15.695 87.22 58.485 ;
        RECT 87.5 55.625 87.7 69.745 ;
        RECT 88.46 6.095 88.66 9.04 ;
        RECT 88.94 9.285 89.14 17.835 ;
        RECT 89.42 11.05 89.62 69.745 ;
        RECT 89.9 55.625 90.1 69.745 ;
        RECT 90.38 14.735 90.58 58.485 ;
        RECT 92.3 55.625 92.5 69.745 ;
        RECT 92.78 45.455 92.98 58.485 ;
        RECT 96.14 8.34 96.34 16.465 ;
        RECT 96.62 11.05 96.82 34.705 ;
        RECT 97.1 9.285 97.3 21.675 ;
        RECT 102.38 4.175 102.58 11.025 ;
        RECT 107.18 9.285 107.38 20.715 ;
        RECT 107.66 11.05 107.86 16.945 ;
        RECT 108.14 8.34 108.34 15.505 ;
        RECT 114.38 8.34 114.58 14.545 ;
        RECT 114.86 9.285 115.06 19.755 ;
        RECT 115.34 11.05 115.54 15.985 ;
        RECT 122.54 9.285 122.74 18.795 ;
        RECT 123.02 11.05 123.22 15.025 ;
        RECT 123.5 8.34 123.7 46.225 ;
        RECT 127.82 4.175 128.02 11.025 ;
  END
END irb_cml_ro5

END LIBRARY
