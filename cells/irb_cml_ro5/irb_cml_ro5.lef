VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irb_cml_ro5
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN irb_cml_ro5 0 0 ;
  SIZE 129.6 BY 64.26 ;
  SYMMETRY X Y ;
  PIN EN_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 88.415 4.7 129.6 4.9 ;
    END
  END EN_N
  PIN EN_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 4.7 41.185 4.9 ;
    END
  END EN_P
  PIN OUT_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 28.04 52.705 28.24 ;
    END
  END OUT_N
  PIN OUT_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 76.895 28.04 129.6 28.24 ;
    END
  END OUT_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.88 129.6 3.84 ;
    END
  END VBIAS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 60.555 129.6 61.515 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.96 129.6 1.92 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.68 8.535 2.2 9.135 ;
        RECT 5.745 7.35 7.695 7.59 ;
        RECT 5.795 9.62 7.645 9.86 ;
        RECT 6.37 7.825 7.07 9.38 ;
        RECT 13.425 7.35 15.375 7.59 ;
        RECT 13.475 9.62 15.325 9.86 ;
        RECT 14.05 7.825 14.75 9.38 ;
        RECT 21.105 7.35 23.055 7.59 ;
        RECT 21.155 9.62 23.005 9.86 ;
        RECT 21.73 7.825 22.43 9.38 ;
        RECT 28.785 7.35 30.735 7.59 ;
        RECT 28.835 9.62 30.685 9.86 ;
        RECT 29.41 7.825 30.11 9.38 ;
        RECT 34.28 8.535 35.8 9.135 ;
        RECT 36.095 49.785 37.2 50.085 ;
        RECT 36.24 48.125 37.2 48.425 ;
        RECT 36.24 49.785 37.2 50.085 ;
        RECT 38.495 49.785 39.6 50.085 ;
        RECT 38.64 48.125 39.6 48.425 ;
        RECT 38.64 49.785 39.6 50.085 ;
        RECT 39.345 7.35 41.295 7.59 ;
        RECT 39.395 9.62 41.245 9.86 ;
        RECT 39.97 7.825 40.67 9.38 ;
        RECT 41.04 48.125 42 48.425 ;
        RECT 41.04 49.785 42 50.085 ;
        RECT 41.04 49.785 42.145 50.085 ;
        RECT 43.44 48.125 44.4 48.425 ;
        RECT 43.44 49.785 44.4 50.085 ;
        RECT 43.44 49.785 44.545 50.085 ;
        RECT 45.695 49.785 46.8 50.085 ;
        RECT 45.84 48.125 46.8 48.425 ;
        RECT 45.84 49.785 46.8 50.085 ;
        RECT 47.025 7.35 48.975 7.59 ;
        RECT 47.025 7.35 49.345 7.59 ;
        RECT 47.075 9.62 48.925 9.86 ;
        RECT 47.24 33.315 48.76 33.915 ;
        RECT 47.65 7.825 48.35 9.38 ;
        RECT 48.095 39.08 48.71 39.38 ;
        RECT 48.25 39.08 48.71 39.38 ;
        RECT 48.25 58.825 48.71 59.125 ;
        RECT 48.25 58.825 48.865 59.125 ;
        RECT 50.14 47.9 52.1 48.2 ;
        RECT 50.14 50.01 52.1 50.31 ;
        RECT 52.305 32.13 54.255 32.37 ;
        RECT 52.355 34.4 54.205 34.64 ;
        RECT 52.93 32.605 53.63 34.16 ;
        RECT 53.5 47.9 55.46 48.2 ;
        RECT 53.5 50.01 55.46 50.31 ;
        RECT 54.705 7.35 56.655 7.59 ;
        RECT 54.755 9.62 56.605 9.86 ;
        RECT 54.92 23.805 56.44 24.405 ;
        RECT 55.33 7.825 56.03 9.38 ;
        RECT 56.735 42.515 57.35 42.815 ;
        RECT 56.89 42.515 57.35 42.815 ;
        RECT 56.89 55.4 57.35 55.7 ;
        RECT 56.89 55.4 57.505 55.7 ;
        RECT 58.655 34.4 61.885 34.64 ;
        RECT 58.8 46.865 59.76 47.165 ;
        RECT 58.8 51.045 59.76 51.345 ;
        RECT 58.8 51.045 59.905 51.345 ;
        RECT 59.985 22.62 61.935 22.86 ;
        RECT 59.985 22.62 63.265 22.86 ;
        RECT 59.985 32.13 61.935 32.37 ;
        RECT 59.985 32.13 63.745 32.37 ;
        RECT 60.035 24.89 61.885 25.13 ;
        RECT 60.035 34.4 61.885 34.64 ;
        RECT 60.61 23.095 61.31 24.65 ;
        RECT 60.61 32.605 61.31 34.16 ;
        RECT 61.055 51.045 62.16 51.345 ;
        RECT 61.2 46.865 62.16 47.165 ;
        RECT 61.2 51.045 62.16 51.345 ;
        RECT 62.015 9.62 64.285 9.86 ;
        RECT 62.385 7.35 64.335 7.59 ;
        RECT 62.385 7.35 65.665 7.59 ;
        RECT 62.435 9.62 64.285 9.86 ;
        RECT 63.01 7.825 63.71 9.38 ;
        RECT 63.58 47.9 65.54 48.2 ;
        RECT 63.58 50.01 65.54 50.31 ;
        RECT 65.855 32.13 69.615 32.37 ;
        RECT 66.335 22.62 69.615 22.86 ;
        RECT 66.96 46.865 67.92 47.165 ;
        RECT 66.96 51.045 67.92 51.345 ;
        RECT 66.96 51.045 68.065 51.345 ;
        RECT 67.665 22.62 69.615 22.86 ;
        RECT 67.665 32.13 69.615 32.37 ;
        RECT 67.715 24.89 69.565 25.13 ;
        RECT 67.715 34.4 69.565 34.64 ;
        RECT 67.715 34.4 70.945 34.64 ;
        RECT 67.88 8.535 69.4 9.135 ;
        RECT 68.29 23.095 68.99 24.65 ;
        RECT 68.29 32.605 68.99 34.16 ;
        RECT 69.215 51.045 70.32 51.345 ;
        RECT 69.36 46.865 70.32 47.165 ;
        RECT 69.36 51.045 70.32 51.345 ;
        RECT 71.615 55.4 72.23 55.7 ;
        RECT 71.77 42.515 72.23 42.815 ;
        RECT 71.77 42.515 72.385 42.815 ;
        RECT 71.77 55.4 72.23 55.7 ;
        RECT 72.575 7.35 74.895 7.59 ;
        RECT 72.945 7.35 74.895 7.59 ;
        RECT 72.995 9.62 74.845 9.86 ;
        RECT 73.16 23.805 74.68 24.405 ;
        RECT 73.57 7.825 74.27 9.38 ;
        RECT 73.66 47.9 75.62 48.2 ;
        RECT 73.66 50.01 75.62 50.31 ;
        RECT 75.345 32.13 77.295 32.37 ;
        RECT 75.395 34.4 77.245 34.64 ;
        RECT 75.97 32.605 76.67 34.16 ;
        RECT 77.02 47.9 78.98 48.2 ;
        RECT 77.02 50.01 78.98 50.31 ;
        RECT 79.775 7.35 82.575 7.59 ;
        RECT 80.255 58.825 80.87 59.125 ;
        RECT 80.41 39.08 80.87 39.38 ;
        RECT 80.41 39.08 81.025 39.38 ;
        RECT 80.41 58.825 80.87 59.125 ;
        RECT 80.625 7.35 82.575 7.59 ;
        RECT 80.675 9.62 82.525 9.86 ;
        RECT 80.84 33.315 82.36 33.915 ;
        RECT 81.25 7.825 81.95 9.38 ;
        RECT 82.32 48.125 83.28 48.425 ;
        RECT 82.32 49.785 83.28 50.085 ;
        RECT 82.32 49.785 83.425 50.085 ;
        RECT 84.575 49.785 85.68 50.085 ;
        RECT 84.72 48.125 85.68 48.425 ;
        RECT 84.72 49.785 85.68 50.085 ;
        RECT 86.975 49.785 88.08 50.085 ;
        RECT 87.12 48.125 88.08 48.425 ;
        RECT 87.12 49.785 88.08 50.085 ;
        RECT 88.305 7.35 90.255 7.59 ;
        RECT 88.355 9.62 90.205 9.86 ;
        RECT 88.93 7.825 89.63 9.38 ;
        RECT 89.52 48.125 90.48 48.425 ;
        RECT 89.52 49.785 90.48 50.085 ;
        RECT 89.52 49.785 90.625 50.085 ;
        RECT 91.92 48.125 92.88 48.425 ;
        RECT 91.92 49.785 92.88 50.085 ;
        RECT 91.92 49.785 93.025 50.085 ;
        RECT 95.985 7.35 97.935 7.59 ;
        RECT 96.035 9.62 97.885 9.86 ;
        RECT 96.61 7.825 97.31 9.38 ;
        RECT 101.48 8.535 103 9.135 ;
        RECT 106.545 7.35 108.495 7.59 ;
        RECT 106.595 9.62 108.445 9.86 ;
        RECT 107.17 7.825 107.87 9.38 ;
        RECT 114.225 7.35 116.175 7.59 ;
        RECT 114.275 9.62 116.125 9.86 ;
        RECT 114.85 7.825 115.55 9.38 ;
        RECT 121.905 7.35 123.855 7.59 ;
        RECT 121.955 9.62 123.805 9.86 ;
        RECT 122.53 7.825 123.23 9.38 ;
        RECT 127.4 8.535 128.92 9.135 ;
      LAYER Metal2 ;
        RECT 1.1 2.35 1.3 4.37 ;
        RECT 1.1 8.885 1.3 9.605 ;
        RECT 5.795 7.825 7.645 9.38 ;
        RECT 5.855 37.55 93.025 37.75 ;
        RECT 5.9 6.88 6.1 7.6 ;
        RECT 5.975 7.825 7.465 9.38 ;
        RECT 6.335 12.77 114.625 12.97 ;
        RECT 6.38 9.61 6.58 10.33 ;
        RECT 6.815 16.13 122.785 16.33 ;
        RECT 13.475 7.825 15.325 9.38 ;
        RECT 13.655 7.825 15.145 9.38 ;
        RECT 14.015 13.73 108.385 13.93 ;
        RECT 14.06 9.61 14.26 10.33 ;
        RECT 14.495 16.61 115.105 16.81 ;
        RECT 14.975 13.25 123.265 13.45 ;
        RECT 15.02 6.88 15.22 7.6 ;
        RECT 21.155 7.825 23.005 9.38 ;
        RECT 21.215 14.21 115.585 14.41 ;
        RECT 21.26 6.88 21.46 7.6 ;
        RECT 21.335 7.825 22.825 9.38 ;
        RECT 21.695 14.69 96.385 14.89 ;
        RECT 21.74 9.61 21.94 10.33 ;
        RECT 22.175 17.09 107.425 17.29 ;
        RECT 28.835 7.825 30.685 9.38 ;
        RECT 29.015 7.825 30.505 9.38 ;
        RECT 29.375 17.57 97.345 17.77 ;
        RECT 29.9 9.61 30.1 10.33 ;
        RECT 30.335 15.17 107.905 15.37 ;
        RECT 30.38 6.88 30.58 7.6 ;
        RECT 34.7 2.35 34.9 4.37 ;
        RECT 34.7 8.885 34.9 9.605 ;
        RECT 36.095 38.03 123.745 38.23 ;
        RECT 36.14 49.835 36.34 50.555 ;
        RECT 36.62 47.655 36.82 48.375 ;
        RECT 38.54 49.835 38.74 50.555 ;
        RECT 39.02 47.655 39.22 48.375 ;
        RECT 39.395 7.825 41.245 9.38 ;
        RECT 39.575 7.825 41.065 9.38 ;
        RECT 39.98 9.61 40.18 10.33 ;
        RECT 40.415 15.65 63.265 15.85 ;
        RECT 40.94 6.88 41.14 7.6 ;
        RECT 41.42 47.655 41.62 48.375 ;
        RECT 41.9 49.835 42.1 50.555 ;
        RECT 43.82 47.655 44.02 48.375 ;
        RECT 44.3 49.835 44.5 50.555 ;
        RECT 45.74 49.835 45.94 50.555 ;
        RECT 46.22 47.655 46.42 48.375 ;
        RECT 46.655 7.825 48.745 9.38 ;
        RECT 46.655 18.05 51.265 18.25 ;
        RECT 47.075 7.825 48.925 9.38 ;
        RECT 47.135 29.48 80.545 29.68 ;
        RECT 47.18 9.61 47.38 10.33 ;
        RECT 47.66 2.35 47.86 4.37 ;
        RECT 47.66 33.665 47.86 34.385 ;
        RECT 48.095 29 71.425 29.2 ;
        RECT 48.14 38.61 48.34 39.33 ;
        RECT 48.62 58.875 48.82 59.595 ;
        RECT 49.1 6.88 49.3 7.6 ;
        RECT 50.54 2.35 50.74 4.37 ;
        RECT 50.54 50.06 50.74 50.78 ;
        RECT 51.02 47.43 51.22 48.15 ;
        RECT 52.355 32.605 54.205 34.16 ;
        RECT 52.46 31.66 52.66 32.38 ;
        RECT 52.535 32.605 54.025 34.16 ;
        RECT 52.94 34.39 53.14 35.11 ;
        RECT 53.375 28.52 81.025 28.72 ;
        RECT 53.9 2.35 54.1 4.37 ;
        RECT 53.9 50.06 54.1 50.78 ;
        RECT 54.335 18.05 65.185 18.25 ;
        RECT 54.38 47.43 54.58 48.15 ;
        RECT 54.755 7.825 56.605 9.38 ;
        RECT 54.815 7.825 56.425 9.38 ;
        RECT 54.815 18.53 78.145 18.73 ;
        RECT 55.34 2.35 55.54 4.37 ;
        RECT 55.34 24.155 55.54 24.875 ;
        RECT 55.775 19.01 59.905 19.21 ;
        RECT 55.82 9.61 56.02 10.33 ;
        RECT 56.3 6.88 56.5 7.6 ;
        RECT 56.78 42.045 56.98 42.765 ;
        RECT 57.26 2.35 57.46 4.37 ;
        RECT 57.26 55.45 57.46 56.17 ;
        RECT 58.175 32.605 61.705 34.16 ;
        RECT 58.7 34.39 58.9 35.11 ;
        RECT 59.18 46.395 59.38 47.115 ;
        RECT 59.66 51.095 59.86 51.815 ;
        RECT 60.035 23.095 61.885 24.65 ;
        RECT 60.035 32.605 61.885 34.16 ;
        RECT 60.215 23.095 62.785 24.65 ;
        RECT 60.62 24.88 60.82 25.6 ;
        RECT 61.055 19.01 74.305 19.21 ;
        RECT 61.1 51.095 61.3 51.815 ;
        RECT 61.58 46.395 61.78 47.115 ;
        RECT 62.015 19.49 69.505 19.69 ;
        RECT 62.06 9.61 62.26 10.33 ;
        RECT 62.435 7.825 64.285 9.38 ;
        RECT 62.615 7.825 65.185 9.38 ;
        RECT 63.02 22.15 63.22 22.87 ;
        RECT 63.5 31.66 63.7 32.38 ;
        RECT 63.98 2.35 64.18 4.37 ;
        RECT 63.98 50.06 64.18 50.78 ;
        RECT 64.415 19.97 82.465 20.17 ;
        RECT 64.46 47.43 64.66 48.15 ;
        RECT 65.42 6.88 65.62 7.6 ;
        RECT 65.9 31.66 66.1 32.38 ;
        RECT 66.335 15.65 89.185 15.85 ;
        RECT 66.38 22.15 66.58 22.87 ;
        RECT 66.815 23.095 69.385 24.65 ;
        RECT 67.34 46.395 67.54 47.115 ;
        RECT 67.715 23.095 69.565 24.65 ;
        RECT 67.715 32.605 69.565 34.16 ;
        RECT 67.775 18.05 81.505 18.25 ;
        RECT 67.82 51.095 68.02 51.815 ;
        RECT 67.895 32.605 71.425 34.16 ;
        RECT 68.3 2.35 68.5 4.37 ;
        RECT 68.3 8.885 68.5 9.605 ;
        RECT 68.78 24.88 68.98 25.6 ;
        RECT 69.26 51.095 69.46 51.815 ;
        RECT 69.74 46.395 69.94 47.115 ;
        RECT 70.7 34.39 70.9 35.11 ;
        RECT 71.66 2.35 71.86 4.37 ;
        RECT 71.66 55.45 71.86 56.17 ;
        RECT 72.14 42.045 72.34 42.765 ;
        RECT 72.62 6.88 72.82 7.6 ;
        RECT 72.995 7.825 74.845 9.38 ;
        RECT 73.055 7.825 74.665 9.38 ;
        RECT 73.055 19.49 74.785 19.69 ;
        RECT 73.58 2.35 73.78 4.37 ;
        RECT 73.58 24.155 73.78 24.875 ;
        RECT 74.06 9.61 74.26 10.33 ;
        RECT 74.54 47.43 74.74 48.15 ;
        RECT 75.02 2.35 75.22 4.37 ;
        RECT 75.02 50.06 75.22 50.78 ;
        RECT 75.395 32.605 77.245 34.16 ;
        RECT 75.575 32.605 77.065 34.16 ;
        RECT 76.46 34.39 76.66 35.11 ;
        RECT 76.94 31.66 77.14 32.38 ;
        RECT 77.9 47.43 78.1 48.15 ;
        RECT 78.38 2.35 78.58 4.37 ;
        RECT 78.38 50.06 78.58 50.78 ;
        RECT 79.82 6.88 80.02 7.6 ;
        RECT 80.3 58.875 80.5 59.595 ;
        RECT 80.675 7.825 82.525 9.38 ;
        RECT 80.78 38.61 80.98 39.33 ;
        RECT 80.855 7.825 82.465 9.38 ;
        RECT 81.26 9.61 81.46 10.33 ;
        RECT 81.74 2.35 81.94 4.37 ;
        RECT 81.74 33.665 81.94 34.385 ;
        RECT 82.7 47.655 82.9 48.375 ;
        RECT 83.18 49.835 83.38 50.555 ;
        RECT 84.62 49.835 84.82 50.555 ;
        RECT 85.1 47.655 85.3 48.375 ;
        RECT 87.02 49.835 87.22 50.555 ;
        RECT 87.5 47.655 87.7 48.375 ;
        RECT 88.355 7.825 90.205 9.38 ;
        RECT 88.46 6.88 88.66 7.6 ;
        RECT 88.535 7.825 90.025 9.38 ;
        RECT 89.42 9.61 89.62 10.33 ;
        RECT 89.9 47.655 90.1 48.375 ;
        RECT 90.38 49.835 90.58 50.555 ;
        RECT 92.3 47.655 92.5 48.375 ;
        RECT 92.78 49.835 92.98 50.555 ;
        RECT 96.035 7.825 97.885 9.38 ;
        RECT 96.14 6.88 96.34 7.6 ;
        RECT 96.215 7.825 97.705 9.38 ;
        RECT 96.62 9.61 96.82 10.33 ;
        RECT 102.38 2.35 102.58 4.37 ;
        RECT 102.38 8.885 102.58 9.605 ;
        RECT 106.595 7.825 108.445 9.38 ;
        RECT 106.775 7.825 108.265 9.38 ;
        RECT 107.66 9.61 107.86 10.33 ;
        RECT 108.14 6.88 108.34 7.6 ;
        RECT 114.275 7.825 116.125 9.38 ;
        RECT 114.38 6.88 114.58 7.6 ;
        RECT 114.455 7.825 115.945 9.38 ;
        RECT 115.34 9.61 115.54 10.33 ;
        RECT 121.955 7.825 123.805 9.38 ;
        RECT 122.135 7.825 123.625 9.38 ;
        RECT 123.02 9.61 123.22 10.33 ;
        RECT 123.5 6.88 123.7 7.6 ;
        RECT 127.82 2.35 128.02 4.37 ;
        RECT 127.82 8.885 128.02 9.605 ;
      LAYER Metal3 ;
        RECT 1.1 1.295 1.3 2.64 ;
        RECT 1.1 4.08 1.3 9.605 ;
        RECT 5.9 6.88 6.1 37.795 ;
        RECT 6.38 10.04 6.58 13.015 ;
        RECT 6.86 8.46 7.06 16.375 ;
        RECT 14.06 10.04 14.26 13.975 ;
        RECT 14.54 8.46 14.74 16.855 ;
        RECT 15.02 6.88 15.22 13.495 ;
        RECT 21.26 6.88 21.46 14.455 ;
        RECT 21.74 10.04 21.94 14.935 ;
        RECT 22.22 8.46 22.42 17.335 ;
        RECT 29.42 8.46 29.62 17.815 ;
        RECT 29.9 10.04 30.1 28.285 ;
        RECT 30.38 6.88 30.58 15.415 ;
        RECT 34.7 1.295 34.9 2.64 ;
        RECT 34.7 4.08 34.9 9.605 ;
        RECT 36.14 37.985 36.34 50.555 ;
        RECT 36.62 47.655 36.82 61.18 ;
        RECT 38.54 12.725 38.74 50.555 ;
        RECT 39.02 47.655 39.22 61.18 ;
        RECT 39.98 10.04 40.18 61.18 ;
        RECT 40.46 8.46 40.66 15.895 ;
        RECT 40.94 4.655 41.14 7.17 ;
        RECT 41.42 47.655 41.62 61.18 ;
        RECT 41.9 13.685 42.1 50.555 ;
        RECT 43.82 47.655 44.02 61.18 ;
        RECT 44.3 14.645 44.5 50.555 ;
        RECT 45.74 27.995 45.94 50.555 ;
        RECT 46.22 47.655 46.42 61.18 ;
        RECT 46.7 8.46 46.9 18.295 ;
        RECT 47.18 10.04 47.38 29.725 ;
        RECT 47.66 1.295 47.86 2.64 ;
        RECT 47.66 4.08 47.86 34.385 ;
        RECT 48.14 28.955 48.34 38.9 ;
        RECT 48.62 29.435 48.82 59.595 ;
        RECT 49.1 3.215 49.3 7.17 ;
        RECT 50.54 1.295 50.74 2.64 ;
        RECT 50.54 4.08 50.74 50.78 ;
        RECT 51.02 18.005 51.22 47.72 ;
        RECT 52.46 27.995 52.66 31.95 ;
        RECT 52.94 34.82 53.14 38.275 ;
        RECT 53.42 28.475 53.62 33.53 ;
        RECT 53.9 1.295 54.1 2.64 ;
        RECT 53.9 4.08 54.1 50.78 ;
        RECT 54.38 18.005 54.58 47.72 ;
        RECT 54.86 8.46 55.06 18.775 ;
        RECT 55.34 1.295 55.54 2.64 ;
        RECT 55.34 4.08 55.54 24.875 ;
        RECT 55.82 10.04 56.02 19.255 ;
        RECT 56.3 3.215 56.5 7.17 ;
        RECT 56.78 15.605 56.98 42.335 ;
        RECT 57.26 1.295 57.46 2.64 ;
        RECT 57.26 4.08 57.46 56.17 ;
        RECT 58.22 28.955 58.42 33.53 ;
        RECT 58.7 34.82 58.9 38.275 ;
        RECT 59.18 16.085 59.38 46.685 ;
        RECT 59.66 18.965 59.86 51.815 ;
        RECT 60.62 25.31 60.82 28.765 ;
        RECT 61.1 18.965 61.3 51.815 ;
        RECT 61.58 17.045 61.78 46.685 ;
        RECT 62.06 10.04 62.26 19.735 ;
        RECT 62.54 23.73 62.74 29.725 ;
        RECT 63.02 15.605 63.22 22.44 ;
        RECT 63.5 31.66 63.7 37.795 ;
        RECT 63.98 1.295 64.18 2.64 ;
        RECT 63.98 4.08 64.18 50.78 ;
        RECT 64.46 19.925 64.66 47.72 ;
        RECT 64.94 8.46 65.14 18.295 ;
        RECT 65.42 3.215 65.62 7.17 ;
        RECT 65.9 31.66 66.1 38.275 ;
        RECT 66.38 15.605 66.58 22.44 ;
        RECT 66.86 23.73 67.06 29.725 ;
        RECT 67.34 17.525 67.54 46.685 ;
        RECT 67.82 18.005 68.02 51.815 ;
        RECT 68.3 1.295 68.5 2.64 ;
        RECT 68.3 4.08 68.5 9.605 ;
        RECT 68.78 25.31 68.98 29.245 ;
        RECT 69.26 19.445 69.46 51.815 ;
        RECT 69.74 16.565 69.94 46.685 ;
        RECT 70.7 34.82 70.9 37.795 ;
        RECT 71.18 28.955 71.38 33.53 ;
        RECT 71.66 1.295 71.86 2.64 ;
        RECT 71.66 4.08 71.86 56.17 ;
        RECT 72.14 15.605 72.34 42.335 ;
        RECT 72.62 3.215 72.82 7.17 ;
        RECT 73.1 8.46 73.3 19.735 ;
        RECT 73.58 1.295 73.78 2.64 ;
        RECT 73.58 4.08 73.78 24.875 ;
        RECT 74.06 10.04 74.26 19.255 ;
        RECT 74.54 19.445 74.74 47.72 ;
        RECT 75.02 1.295 75.22 2.64 ;
        RECT 75.02 4.08 75.22 50.78 ;
        RECT 75.98 28.475 76.18 33.53 ;
        RECT 76.46 34.82 76.66 37.795 ;
        RECT 76.94 27.995 77.14 31.95 ;
        RECT 77.9 18.485 78.1 47.72 ;
        RECT 78.38 1.295 78.58 2.64 ;
        RECT 78.38 4.08 78.58 50.78 ;
        RECT 79.82 3.215 80.02 7.17 ;
        RECT 80.3 29.435 80.5 59.595 ;
        RECT 80.78 28.475 80.98 38.9 ;
        RECT 81.26 10.04 81.46 18.295 ;
        RECT 81.74 1.295 81.94 2.64 ;
        RECT 81.74 4.08 81.94 34.385 ;
        RECT 82.22 8.46 82.42 20.215 ;
        RECT 82.7 47.655 82.9 61.18 ;
        RECT 83.18 27.995 83.38 50.555 ;
        RECT 84.62 15.125 84.82 50.555 ;
        RECT 85.1 47.655 85.3 61.18 ;
        RECT 87.02 14.165 87.22 50.555 ;
        RECT 87.5 47.655 87.7 61.18 ;
        RECT 88.46 4.655 88.66 7.17 ;
        RECT 88.94 8.46 89.14 15.895 ;
        RECT 89.42 10.04 89.62 61.18 ;
        RECT 89.9 47.655 90.1 61.18 ;
        RECT 90.38 13.205 90.58 50.555 ;
        RECT 92.3 47.655 92.5 61.18 ;
        RECT 92.78 37.505 92.98 50.555 ;
        RECT 96.14 6.88 96.34 14.935 ;
        RECT 96.62 10.04 96.82 28.285 ;
        RECT 97.1 8.46 97.3 17.815 ;
        RECT 102.38 1.295 102.58 2.64 ;
        RECT 102.38 4.08 102.58 9.605 ;
        RECT 107.18 8.46 107.38 17.335 ;
        RECT 107.66 10.04 107.86 15.415 ;
        RECT 108.14 6.88 108.34 13.975 ;
        RECT 114.38 6.88 114.58 13.015 ;
        RECT 114.86 8.46 115.06 16.855 ;
        RECT 115.34 10.04 115.54 14.455 ;
        RECT 122.54 8.46 122.74 16.375 ;
        RECT 123.02 10.04 123.22 13.495 ;
        RECT 123.5 6.88 123.7 38.275 ;
        RECT 127.82 1.295 128.02 2.64 ;
        RECT 127.82 4.08 128.02 9.605 ;
  END
END irb_cml_ro5

END LIBRARY
