VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irb_glitch_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN irb_glitch_1 0 0 ;
  SIZE 58.56 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN FLAG
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 57.975 0.455 58.185 1.165 ;
        RECT 57.975 0.5 58.185 1.2 ;
        RECT 57.975 0.875 58.185 1.585 ;
        RECT 57.975 1.295 58.185 2.005 ;
        RECT 57.975 1.715 58.185 2.425 ;
        RECT 57.975 2.1 58.185 3.18 ;
        RECT 57.975 2.135 58.185 2.845 ;
        RECT 57.975 2.555 58.185 3.265 ;
    END
  END FLAG
  PIN RST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 41.13 1.285 41.43 2.015 ;
        RECT 41.175 1.295 41.385 2.005 ;
        RECT 41.175 1.715 41.385 2.005 ;
        RECT 42.09 1.285 42.39 1.595 ;
        RECT 42.135 1.295 42.345 2.005 ;
        RECT 42.135 1.715 42.345 2.005 ;
        RECT 42.135 1.715 42.345 2.425 ;
        RECT 42.135 2.135 42.345 2.845 ;
        RECT 42.135 2.555 42.345 3.265 ;
        RECT 42.135 2.975 42.345 3.265 ;
        RECT 45.975 1.295 46.185 1.585 ;
        RECT 45.975 1.295 46.185 2.005 ;
        RECT 45.975 1.715 46.185 2.425 ;
        RECT 45.975 2.135 46.185 2.845 ;
        RECT 45.975 2.555 46.185 3.265 ;
        RECT 45.975 2.975 46.185 3.265 ;
        RECT 53.61 1.285 53.91 1.595 ;
        RECT 53.655 0.875 53.865 1.165 ;
        RECT 53.655 0.875 53.865 1.585 ;
        RECT 53.655 1.295 53.865 1.585 ;
        RECT 54.57 1.285 54.87 1.595 ;
        RECT 54.615 0.875 54.825 1.165 ;
        RECT 54.615 0.875 54.825 1.585 ;
      LAYER Metal2 ;
        RECT 41.135 1.76 41.905 1.96 ;
        RECT 41.615 1.76 42.385 1.96 ;
        RECT 42.095 3.02 42.865 3.22 ;
        RECT 42.575 3.02 43.345 3.22 ;
        RECT 43.055 3.02 43.825 3.22 ;
        RECT 43.535 3.02 44.305 3.22 ;
        RECT 44.015 3.02 44.785 3.22 ;
        RECT 44.495 3.02 45.265 3.22 ;
        RECT 44.975 3.02 45.745 3.22 ;
        RECT 45.455 3.02 46.225 3.22 ;
        RECT 45.935 1.34 46.705 1.54 ;
        RECT 46.415 1.34 47.185 1.54 ;
        RECT 46.895 1.34 47.665 1.54 ;
        RECT 47.375 1.34 48.145 1.54 ;
        RECT 47.855 1.34 48.625 1.54 ;
        RECT 48.335 1.34 49.105 1.54 ;
        RECT 48.815 1.34 49.585 1.54 ;
        RECT 49.295 1.34 50.065 1.54 ;
        RECT 49.775 1.34 50.545 1.54 ;
        RECT 50.255 1.34 51.025 1.54 ;
        RECT 50.735 1.34 51.505 1.54 ;
        RECT 51.215 1.34 51.985 1.54 ;
        RECT 51.695 1.34 52.465 1.54 ;
        RECT 52.175 1.34 52.945 1.54 ;
        RECT 52.655 1.34 53.425 1.54 ;
        RECT 53.135 1.34 53.905 1.54 ;
        RECT 53.615 0.92 54.385 1.12 ;
        RECT 54.095 0.92 54.865 1.12 ;
    END
  END RST
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 58.56 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 58.56 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.375 2.1 0.585 3.78 ;
        RECT 0.375 2.135 0.585 2.845 ;
        RECT 0.375 2.555 0.585 3.265 ;
        RECT 0.81 1.705 1.11 2.015 ;
        RECT 0.855 1.295 1.065 1.585 ;
        RECT 0.855 1.295 1.065 2.005 ;
        RECT 1.335 2.1 1.545 3.78 ;
        RECT 1.335 2.135 1.545 2.845 ;
        RECT 1.335 2.555 1.545 3.265 ;
        RECT 1.77 1.705 2.07 2.015 ;
        RECT 1.815 1.295 2.025 1.585 ;
        RECT 1.815 1.295 2.025 2.005 ;
        RECT 2.295 2.1 2.505 3.78 ;
        RECT 2.295 2.135 2.505 2.845 ;
        RECT 2.295 2.555 2.505 3.265 ;
        RECT 2.73 1.705 3.03 2.015 ;
        RECT 2.775 1.295 2.985 1.585 ;
        RECT 2.775 1.295 2.985 2.005 ;
        RECT 3.255 2.1 3.465 3.78 ;
        RECT 3.255 2.135 3.465 2.845 ;
        RECT 3.255 2.555 3.465 3.265 ;
        RECT 3.69 1.705 3.99 2.015 ;
        RECT 3.735 1.295 3.945 1.585 ;
        RECT 3.735 1.295 3.945 2.005 ;
        RECT 4.215 2.1 4.425 3.78 ;
        RECT 4.215 2.135 4.425 2.845 ;
        RECT 4.215 2.555 4.425 3.265 ;
        RECT 4.65 1.705 4.95 2.015 ;
        RECT 4.695 1.295 4.905 1.585 ;
        RECT 4.695 1.295 4.905 2.005 ;
        RECT 5.175 2.1 5.385 3.78 ;
        RECT 5.175 2.135 5.385 2.845 ;
        RECT 5.175 2.555 5.385 3.265 ;
        RECT 5.61 1.705 5.91 2.015 ;
        RECT 5.655 1.295 5.865 1.585 ;
        RECT 5.655 1.295 5.865 2.005 ;
        RECT 6.135 2.1 6.345 3.78 ;
        RECT 6.135 2.135 6.345 2.845 ;
        RECT 6.135 2.555 6.345 3.265 ;
        RECT 6.57 1.705 6.87 2.015 ;
        RECT 6.615 1.295 6.825 1.585 ;
        RECT 6.615 1.295 6.825 2.005 ;
        RECT 7.095 2.1 7.305 3.78 ;
        RECT 7.095 2.135 7.305 2.845 ;
        RECT 7.095 2.555 7.305 3.265 ;
        RECT 7.53 1.705 7.83 2.015 ;
        RECT 7.575 1.295 7.785 1.585 ;
        RECT 7.575 1.295 7.785 2.005 ;
        RECT 8.055 2.1 8.265 3.78 ;
        RECT 8.055 2.135 8.265 2.845 ;
        RECT 8.055 2.555 8.265 3.265 ;
        RECT 8.49 1.705 8.79 2.015 ;
        RECT 8.535 1.295 8.745 1.585 ;
        RECT 8.535 1.295 8.745 2.005 ;
        RECT 9.015 2.1 9.225 3.78 ;
        RECT 9.015 2.135 9.225 2.845 ;
        RECT 9.015 2.555 9.225 3.265 ;
        RECT 9.45 1.705 9.75 2.015 ;
        RECT 9.495 1.295 9.705 1.585 ;
        RECT 9.495 1.295 9.705 2.005 ;
        RECT 9.975 2.1 10.185 3.78 ;
        RECT 9.975 2.135 10.185 2.845 ;
        RECT 9.975 2.555 10.185 3.265 ;
        RECT 10.41 1.705 10.71 2.015 ;
        RECT 10.455 1.295 10.665 1.585 ;
        RECT 10.455 1.295 10.665 2.005 ;
        RECT 10.935 2.1 11.145 3.78 ;
        RECT 10.935 2.135 11.145 2.845 ;
        RECT 10.935 2.555 11.145 3.265 ;
        RECT 11.37 1.705 11.67 2.015 ;
        RECT 11.415 1.295 11.625 1.585 ;
        RECT 11.415 1.295 11.625 2.005 ;
        RECT 11.895 2.1 12.105 3.78 ;
        RECT 11.895 2.135 12.105 2.845 ;
        RECT 11.895 2.555 12.105 3.265 ;
        RECT 12.33 1.705 12.63 2.015 ;
        RECT 12.375 1.295 12.585 1.585 ;
        RECT 12.375 1.295 12.585 2.005 ;
        RECT 12.855 2.1 13.065 3.78 ;
        RECT 12.855 2.135 13.065 2.845 ;
        RECT 12.855 2.555 13.065 3.265 ;
        RECT 13.29 1.705 13.59 2.015 ;
        RECT 13.335 1.295 13.545 1.585 ;
        RECT 13.335 1.295 13.545 2.005 ;
        RECT 13.815 2.1 14.025 3.78 ;
        RECT 13.815 2.135 14.025 2.845 ;
        RECT 13.815 2.555 14.025 3.265 ;
        RECT 14.25 1.705 14.55 2.015 ;
        RECT 14.295 1.295 14.505 1.585 ;
        RECT 14.295 1.295 14.505 2.005 ;
        RECT 14.775 2.1 14.985 3.78 ;
        RECT 14.775 2.135 14.985 2.845 ;
        RECT 14.775 2.555 14.985 3.265 ;
        RECT 15.21 1.705 15.51 2.015 ;
        RECT 15.255 1.295 15.465 1.585 ;
        RECT 15.255 1.295 15.465 2.005 ;
        RECT 15.735 2.1 15.945 3.78 ;
        RECT 15.735 2.135 15.945 2.845 ;
        RECT 15.735 2.555 15.945 3.265 ;
        RECT 16.17 1.705 16.47 2.015 ;
        RECT 16.215 1.295 16.425 1.585 ;
        RECT 16.215 1.295 16.425 2.005 ;
        RECT 16.695 2.1 16.905 3.78 ;
        RECT 16.695 2.135 16.905 2.845 ;
        RECT 16.695 2.555 16.905 3.265 ;
        RECT 17.13 1.705 17.43 2.015 ;
        RECT 17.175 1.295 17.385 1.585 ;
        RECT 17.175 1.295 17.385 2.005 ;
        RECT 17.655 2.1 17.865 3.78 ;
        RECT 17.655 2.135 17.865 2.845 ;
        RECT 17.655 2.555 17.865 3.265 ;
        RECT 18.09 1.705 18.39 2.015 ;
        RECT 18.135 1.295 18.345 1.585 ;
        RECT 18.135 1.295 18.345 2.005 ;
        RECT 18.615 2.1 18.825 3.78 ;
        RECT 18.615 2.135 18.825 2.845 ;
        RECT 18.615 2.555 18.825 3.265 ;
        RECT 19.05 1.705 19.35 2.015 ;
        RECT 19.095 1.295 19.305 1.585 ;
        RECT 19.095 1.295 19.305 2.005 ;
        RECT 19.575 2.1 19.785 3.78 ;
        RECT 19.575 2.135 19.785 2.845 ;
        RECT 19.575 2.555 19.785 3.265 ;
        RECT 20.01 1.705 20.31 2.015 ;
        RECT 20.055 1.295 20.265 1.585 ;
        RECT 20.055 1.295 20.265 2.005 ;
        RECT 20.535 2.1 20.745 3.78 ;
        RECT 20.535 2.135 20.745 2.845 ;
        RECT 20.535 2.555 20.745 3.265 ;
        RECT 20.97 1.705 21.27 2.015 ;
        RECT 21.015 1.295 21.225 1.585 ;
        RECT 21.015 1.295 21.225 2.005 ;
        RECT 21.495 2.1 21.705 3.78 ;
        RECT 21.495 2.135 21.705 2.845 ;
        RECT 21.495 2.555 21.705 3.265 ;
        RECT 21.93 1.705 22.23 2.015 ;
        RECT 21.975 1.295 22.185 1.585 ;
        RECT 21.975 1.295 22.185 2.005 ;
        RECT 22.455 2.1 22.665 3.78 ;
        RECT 22.455 2.135 22.665 2.845 ;
        RECT 22.455 2.555 22.665 3.265 ;
        RECT 22.89 1.705 23.19 2.015 ;
        RECT 22.935 1.295 23.145 1.585 ;
        RECT 22.935 1.295 23.145 2.005 ;
        RECT 23.415 2.1 23.625 3.78 ;
        RECT 23.415 2.135 23.625 2.845 ;
        RECT 23.415 2.555 23.625 3.265 ;
        RECT 23.85 1.705 24.15 2.015 ;
        RECT 23.895 1.295 24.105 1.585 ;
        RECT 23.895 1.295 24.105 2.005 ;
        RECT 24.375 2.1 24.585 3.78 ;
        RECT 24.375 2.135 24.585 2.845 ;
        RECT 24.375 2.555 24.585 3.265 ;
        RECT 24.81 1.705 25.11 2.015 ;
        RECT 24.855 1.295 25.065 1.585 ;
        RECT 24.855 1.295 25.065 2.005 ;
        RECT 25.335 2.1 25.545 3.78 ;
        RECT 25.335 2.135 25.545 2.845 ;
        RECT 25.335 2.555 25.545 3.265 ;
        RECT 25.77 1.705 26.07 2.015 ;
        RECT 25.815 1.295 26.025 1.585 ;
        RECT 25.815 1.295 26.025 2.005 ;
        RECT 26.295 2.1 26.505 3.78 ;
        RECT 26.295 2.135 26.505 2.845 ;
        RECT 26.295 2.555 26.505 3.265 ;
        RECT 26.73 1.705 27.03 2.015 ;
        RECT 26.775 1.295 26.985 1.585 ;
        RECT 26.775 1.295 26.985 2.005 ;
        RECT 27.255 2.1 27.465 3.78 ;
        RECT 27.255 2.135 27.465 2.845 ;
        RECT 27.255 2.555 27.465 3.265 ;
        RECT 27.69 1.705 27.99 2.015 ;
        RECT 27.735 1.295 27.945 1.585 ;
        RECT 27.735 1.295 27.945 2.005 ;
        RECT 28.215 2.1 28.425 3.78 ;
        RECT 28.215 2.135 28.425 2.845 ;
        RECT 28.215 2.555 28.425 3.265 ;
        RECT 28.65 1.705 28.95 2.015 ;
        RECT 28.695 1.295 28.905 1.585 ;
        RECT 28.695 1.295 28.905 2.005 ;
        RECT 29.175 2.1 29.385 3.78 ;
        RECT 29.175 2.135 29.385 2.845 ;
        RECT 29.175 2.555 29.385 3.265 ;
        RECT 29.61 1.705 29.91 2.015 ;
        RECT 29.655 1.295 29.865 1.585 ;
        RECT 29.655 1.295 29.865 2.005 ;
        RECT 30.135 2.1 30.345 3.78 ;
        RECT 30.135 2.135 30.345 2.845 ;
        RECT 30.135 2.555 30.345 3.265 ;
        RECT 30.57 1.705 30.87 2.015 ;
        RECT 30.615 1.295 30.825 1.585 ;
        RECT 30.615 1.295 30.825 2.005 ;
        RECT 31.095 2.1 31.305 3.78 ;
        RECT 31.095 2.135 31.305 2.845 ;
        RECT 31.095 2.555 31.305 3.265 ;
        RECT 31.53 1.705 31.83 2.015 ;
        RECT 31.575 1.295 31.785 1.585 ;
        RECT 31.575 1.295 31.785 2.005 ;
        RECT 32.055 2.1 32.265 3.78 ;
        RECT 32.055 2.135 32.265 2.845 ;
        RECT 32.055 2.555 32.265 3.265 ;
        RECT 32.49 1.705 32.79 2.015 ;
        RECT 32.535 1.295 32.745 1.585 ;
        RECT 32.535 1.295 32.745 2.005 ;
        RECT 33.015 2.1 33.225 3.78 ;
        RECT 33.015 2.135 33.225 2.845 ;
        RECT 33.015 2.555 33.225 3.265 ;
        RECT 33.45 1.705 33.75 2.015 ;
        RECT 33.495 1.295 33.705 1.585 ;
        RECT 33.495 1.295 33.705 2.005 ;
        RECT 33.975 2.1 34.185 3.78 ;
        RECT 33.975 2.135 34.185 2.845 ;
        RECT 33.975 2.555 34.185 3.265 ;
        RECT 34.41 1.705 34.71 2.015 ;
        RECT 34.455 1.295 34.665 1.585 ;
        RECT 34.455 1.295 34.665 2.005 ;
        RECT 34.935 0 35.145 1.2 ;
        RECT 34.935 0.455 35.145 1.165 ;
        RECT 34.935 2.1 35.145 3.78 ;
        RECT 34.935 2.135 35.145 2.845 ;
        RECT 34.935 2.555 35.145 3.265 ;
        RECT 35.37 1.285 35.67 2.015 ;
        RECT 35.415 1.295 35.625 1.585 ;
        RECT 35.415 1.295 35.625 2.005 ;
        RECT 35.895 0.455 36.105 0.745 ;
        RECT 35.895 0.455 36.105 1.165 ;
        RECT 35.895 0.5 36.105 1.2 ;
        RECT 35.895 2.1 36.105 3.78 ;
        RECT 35.895 2.135 36.105 2.845 ;
        RECT 35.895 2.555 36.105 3.265 ;
        RECT 36.33 1.285 36.63 2.015 ;
        RECT 36.375 1.295 36.585 1.585 ;
        RECT 36.375 1.295 36.585 2.005 ;
        RECT 36.855 0 37.065 1.2 ;
        RECT 36.855 0.455 37.065 1.165 ;
        RECT 36.855 2.1 37.065 3.78 ;
        RECT 36.855 2.135 37.065 2.845 ;
        RECT 36.855 2.555 37.065 3.265 ;
        RECT 37.29 1.285 37.59 2.015 ;
        RECT 37.335 1.295 37.545 1.585 ;
        RECT 37.335 1.295 37.545 2.005 ;
        RECT 37.815 0.455 38.025 0.745 ;
        RECT 37.815 0.455 38.025 1.165 ;
        RECT 37.815 0.5 38.025 1.2 ;
        RECT 37.815 2.1 38.025 3.78 ;
        RECT 37.815 2.135 38.025 2.845 ;
        RECT 37.815 2.555 38.025 3.265 ;
        RECT 38.25 1.285 38.55 2.015 ;
        RECT 38.295 1.295 38.505 1.585 ;
        RECT 38.295 1.295 38.505 2.005 ;
        RECT 38.775 0 38.985 1.2 ;
        RECT 38.775 0.455 38.985 1.165 ;
        RECT 38.775 2.1 38.985 3.78 ;
        RECT 38.775 2.135 38.985 2.845 ;
        RECT 38.775 2.555 38.985 3.265 ;
        RECT 39.735 0.455 39.945 0.745 ;
        RECT 39.735 0.455 39.945 1.165 ;
        RECT 39.735 0.5 39.945 1.2 ;
        RECT 39.735 0.875 39.945 1.585 ;
        RECT 39.735 1.295 39.945 2.005 ;
        RECT 39.735 1.715 39.945 2.425 ;
        RECT 39.735 2.135 39.945 2.425 ;
        RECT 40.17 1.285 40.47 1.595 ;
        RECT 40.215 0 40.425 0.745 ;
        RECT 40.215 0.455 40.425 1.165 ;
        RECT 40.215 0.875 40.425 1.585 ;
        RECT 40.695 0.455 40.905 0.745 ;
        RECT 40.695 0.455 40.905 1.165 ;
        RECT 40.695 0.5 40.905 1.2 ;
        RECT 40.695 0.875 40.905 1.585 ;
        RECT 40.695 1.295 40.905 1.585 ;
        RECT 40.695 2.1 40.905 3.78 ;
        RECT 40.695 2.135 40.905 2.845 ;
        RECT 40.695 2.555 40.905 3.265 ;
        RECT 41.655 0.455 41.865 1.165 ;
        RECT 41.655 0.5 41.865 1.2 ;
        RECT 41.655 2.1 41.865 3.18 ;
        RECT 41.655 2.135 41.865 2.845 ;
        RECT 41.655 2.555 41.865 2.845 ;
        RECT 41.655 2.555 41.865 3.265 ;
        RECT 42.615 0 42.825 1.2 ;
        RECT 42.615 0.455 42.825 1.165 ;
        RECT 43.05 1.285 43.35 1.595 ;
        RECT 43.095 1.295 43.305 2.005 ;
        RECT 43.095 1.715 43.305 2.005 ;
        RECT 43.575 0.455 43.785 1.165 ;
        RECT 43.575 0.5 43.785 1.2 ;
        RECT 43.575 0.875 43.785 1.585 ;
        RECT 43.575 1.295 43.785 2.005 ;
        RECT 43.575 1.715 43.785 2.005 ;
        RECT 44.01 1.285 44.31 1.595 ;
        RECT 44.055 1.295 44.265 1.585 ;
        RECT 44.535 0.455 44.745 1.165 ;
        RECT 44.535 0.5 44.745 1.2 ;
        RECT 44.535 0.875 44.745 1.585 ;
        RECT 44.535 1.295 44.745 1.585 ;
        RECT 44.535 2.1 44.745 3.78 ;
        RECT 44.535 2.135 44.745 2.845 ;
        RECT 44.535 2.555 44.745 3.265 ;
        RECT 44.97 1.285 45.27 2.015 ;
        RECT 45.015 1.295 45.225 2.005 ;
        RECT 45.015 1.715 45.225 2.005 ;
        RECT 45.495 0.455 45.705 1.165 ;
        RECT 45.495 0.5 45.705 1.2 ;
        RECT 45.495 0.875 45.705 1.585 ;
        RECT 45.495 1.295 45.705 2.005 ;
        RECT 45.495 1.715 45.705 2.005 ;
        RECT 45.495 1.715 45.705 2.425 ;
        RECT 45.495 2.1 45.705 3.18 ;
        RECT 45.495 2.135 45.705 2.845 ;
        RECT 45.495 2.555 45.705 3.265 ;
        RECT 46.455 0.455 46.665 0.745 ;
        RECT 46.455 0.455 46.665 1.165 ;
        RECT 46.455 0.5 46.665 1.2 ;
        RECT 46.89 1.285 47.19 1.595 ;
        RECT 46.935 0 47.145 0.745 ;
        RECT 46.935 0.455 47.145 1.165 ;
        RECT 46.935 0.875 47.145 1.585 ;
        RECT 47.415 0.455 47.625 1.165 ;
        RECT 47.415 0.5 47.625 1.2 ;
        RECT 47.415 0.875 47.625 1.585 ;
        RECT 47.415 1.295 47.625 2.005 ;
        RECT 47.415 1.715 47.625 2.425 ;
        RECT 47.415 2.135 47.625 2.425 ;
        RECT 47.85 1.285 48.15 1.595 ;
        RECT 47.895 0 48.105 0.745 ;
        RECT 47.895 0.455 48.105 1.165 ;
        RECT 47.895 0.875 48.105 1.585 ;
        RECT 48.375 0.455 48.585 0.745 ;
        RECT 48.375 0.455 48.585 1.165 ;
        RECT 48.375 0.5 48.585 1.2 ;
        RECT 48.81 1.285 49.11 1.595 ;
        RECT 48.855 0 49.065 0.745 ;
        RECT 48.855 0.455 49.065 1.165 ;
        RECT 48.855 0.875 49.065 1.585 ;
        RECT 49.335 0.455 49.545 1.165 ;
        RECT 49.335 0.5 49.545 1.2 ;
        RECT 49.335 0.875 49.545 1.585 ;
        RECT 49.335 1.295 49.545 2.005 ;
        RECT 49.335 1.715 49.545 2.425 ;
        RECT 49.335 2.135 49.545 2.425 ;
        RECT 49.77 1.285 50.07 1.595 ;
        RECT 49.815 1.295 50.025 2.005 ;
        RECT 49.815 1.715 50.025 2.425 ;
        RECT 49.815 2.135 50.025 2.845 ;
        RECT 49.815 2.555 50.025 3.265 ;
        RECT 49.815 2.975 50.025 3.265 ;
        RECT 50.295 0 50.505 1.2 ;
        RECT 50.295 0.455 50.505 1.165 ;
        RECT 50.295 2.1 50.505 3.78 ;
        RECT 50.295 2.135 50.505 2.845 ;
        RECT 50.295 2.555 50.505 3.265 ;
        RECT 50.73 1.285 51.03 2.015 ;
        RECT 50.775 1.295 50.985 2.005 ;
        RECT 50.775 1.715 50.985 2.425 ;
        RECT 50.775 2.135 50.985 2.425 ;
        RECT 51.255 0.455 51.465 1.165 ;
        RECT 51.255 0.5 51.465 1.2 ;
        RECT 51.255 2.1 51.465 3.18 ;
        RECT 51.255 2.135 51.465 2.845 ;
        RECT 51.255 2.555 51.465 3.265 ;
        RECT 51.255 2.975 51.465 3.265 ;
        RECT 51.69 1.285 51.99 2.015 ;
        RECT 51.735 1.295 51.945 2.005 ;
        RECT 51.735 1.715 51.945 2.425 ;
        RECT 51.735 2.135 51.945 2.425 ;
        RECT 52.215 0.455 52.425 1.165 ;
        RECT 52.215 0.5 52.425 1.2 ;
        RECT 52.215 2.1 52.425 3.78 ;
        RECT 52.215 2.135 52.425 2.845 ;
        RECT 52.215 2.555 52.425 3.265 ;
        RECT 52.65 1.285 52.95 2.015 ;
        RECT 52.695 1.295 52.905 2.005 ;
        RECT 52.695 1.715 52.905 2.425 ;
        RECT 52.695 2.135 52.905 2.425 ;
        RECT 53.175 0.455 53.385 1.165 ;
        RECT 53.175 0.5 53.385 1.2 ;
        RECT 53.175 0.875 53.385 1.585 ;
        RECT 53.175 1.295 53.385 2.005 ;
        RECT 53.175 1.715 53.385 2.425 ;
        RECT 53.175 2.1 53.385 3.18 ;
        RECT 53.175 2.135 53.385 2.845 ;
        RECT 53.175 2.555 53.385 3.265 ;
        RECT 53.175 2.975 53.385 3.265 ;
        RECT 54.135 0 54.345 1.2 ;
        RECT 54.135 0.455 54.345 1.165 ;
        RECT 55.095 0.455 55.305 1.165 ;
        RECT 55.095 0.5 55.305 1.2 ;
        RECT 55.095 0.875 55.305 1.585 ;
        RECT 55.095 1.295 55.305 1.585 ;
        RECT 55.095 2.1 55.305 3.78 ;
        RECT 55.095 2.135 55.305 2.845 ;
        RECT 55.095 2.555 55.305 3.265 ;
        RECT 55.53 1.705 55.83 2.015 ;
        RECT 55.575 1.715 55.785 2.005 ;
        RECT 56.055 2.1 56.265 3.18 ;
        RECT 56.055 2.135 56.265 2.425 ;
        RECT 56.055 2.135 56.265 2.845 ;
        RECT 56.055 2.555 56.265 3.265 ;
        RECT 56.49 1.705 56.79 2.015 ;
        RECT 56.535 1.295 56.745 1.585 ;
        RECT 56.535 1.295 56.745 2.005 ;
        RECT 56.535 1.715 56.745 2.425 ;
        RECT 56.535 2.135 56.745 2.845 ;
        RECT 56.535 2.555 56.745 2.845 ;
        RECT 57.015 0 57.225 1.2 ;
        RECT 57.015 0.455 57.225 1.165 ;
        RECT 57.015 2.1 57.225 3.78 ;
        RECT 57.015 2.135 57.225 2.845 ;
        RECT 57.015 2.555 57.225 3.265 ;
        RECT 57.45 1.285 57.75 2.015 ;
        RECT 57.495 1.295 57.705 2.005 ;
        RECT 57.495 1.715 57.705 2.425 ;
        RECT 57.495 2.135 57.705 2.425 ;
      LAYER Via1 ;
        RECT 0.865 1.345 1.055 1.535 ;
        RECT 1.825 1.345 2.015 1.535 ;
        RECT 2.785 1.345 2.975 1.535 ;
        RECT 3.745 1.345 3.935 1.535 ;
        RECT 4.705 1.345 4.895 1.535 ;
        RECT 5.665 1.345 5.855 1.535 ;
        RECT 6.625 1.345 6.815 1.535 ;
        RECT 7.585 1.345 7.775 1.535 ;
        RECT 8.545 1.345 8.735 1.535 ;
        RECT 9.505 1.345 9.695 1.535 ;
        RECT 10.465 1.345 10.655 1.535 ;
        RECT 11.425 1.345 11.615 1.535 ;
        RECT 12.385 1.345 12.575 1.535 ;
        RECT 13.345 1.345 13.535 1.535 ;
        RECT 14.305 1.345 14.495 1.535 ;
        RECT 15.265 1.345 15.455 1.535 ;
        RECT 16.225 1.345 16.415 1.535 ;
        RECT 17.185 1.345 17.375 1.535 ;
        RECT 18.145 1.345 18.335 1.535 ;
        RECT 19.105 1.345 19.295 1.535 ;
        RECT 20.065 1.345 20.255 1.535 ;
        RECT 21.025 1.345 21.215 1.535 ;
        RECT 21.985 1.345 22.175 1.535 ;
        RECT 22.945 1.345 23.135 1.535 ;
        RECT 23.905 1.345 24.095 1.535 ;
        RECT 24.865 1.345 25.055 1.535 ;
        RECT 25.825 1.345 26.015 1.535 ;
        RECT 26.785 1.345 26.975 1.535 ;
        RECT 27.745 1.345 27.935 1.535 ;
        RECT 28.705 1.345 28.895 1.535 ;
        RECT 29.665 1.345 29.855 1.535 ;
        RECT 30.625 1.345 30.815 1.535 ;
        RECT 31.585 1.345 31.775 1.535 ;
        RECT 32.545 1.345 32.735 1.535 ;
        RECT 33.505 1.345 33.695 1.535 ;
        RECT 34.465 1.345 34.655 1.535 ;
        RECT 35.425 1.345 35.615 1.535 ;
        RECT 35.905 0.505 36.095 0.695 ;
        RECT 36.385 1.345 36.575 1.535 ;
        RECT 37.345 1.345 37.535 1.535 ;
        RECT 37.825 0.505 38.015 0.695 ;
        RECT 38.305 1.345 38.495 1.535 ;
        RECT 39.745 0.505 39.935 0.695 ;
        RECT 39.745 2.185 39.935 2.375 ;
        RECT 40.705 0.505 40.895 0.695 ;
        RECT 40.705 1.345 40.895 1.535 ;
        RECT 41.185 1.765 41.375 1.955 ;
        RECT 41.665 2.605 41.855 2.795 ;
        RECT 42.145 1.765 42.335 1.955 ;
        RECT 42.145 3.025 42.335 3.215 ;
        RECT 43.105 1.765 43.295 1.955 ;
        RECT 43.585 1.765 43.775 1.955 ;
        RECT 44.065 1.345 44.255 1.535 ;
        RECT 44.545 1.345 44.735 1.535 ;
        RECT 45.025 1.765 45.215 1.955 ;
        RECT 45.505 1.765 45.695 1.955 ;
        RECT 45.985 1.345 46.175 1.535 ;
        RECT 45.985 3.025 46.175 3.215 ;
        RECT 46.465 0.505 46.655 0.695 ;
        RECT 47.425 2.185 47.615 2.375 ;
        RECT 48.385 0.505 48.575 0.695 ;
        RECT 49.345 2.185 49.535 2.375 ;
        RECT 49.825 3.025 50.015 3.215 ;
        RECT 50.785 2.185 50.975 2.375 ;
        RECT 51.265 3.025 51.455 3.215 ;
        RECT 51.745 2.185 51.935 2.375 ;
        RECT 52.705 2.185 52.895 2.375 ;
        RECT 53.185 3.025 53.375 3.215 ;
        RECT 53.665 0.925 53.855 1.115 ;
        RECT 53.665 1.345 53.855 1.535 ;
        RECT 54.625 0.925 54.815 1.115 ;
        RECT 55.105 1.345 55.295 1.535 ;
        RECT 55.585 1.765 55.775 1.955 ;
        RECT 56.065 2.185 56.255 2.375 ;
        RECT 56.545 1.345 56.735 1.535 ;
        RECT 56.545 2.605 56.735 2.795 ;
        RECT 57.505 2.185 57.695 2.375 ;
      LAYER Metal2 ;
        RECT 0.815 1.34 1.585 1.54 ;
        RECT 1.295 1.34 2.065 1.54 ;
        RECT 1.775 1.34 2.545 1.54 ;
        RECT 2.255 1.34 3.025 1.54 ;
        RECT 2.735 1.34 3.505 1.54 ;
        RECT 3.215 1.34 3.985 1.54 ;
        RECT 3.695 1.34 4.465 1.54 ;
        RECT 4.175 1.34 4.945 1.54 ;
        RECT 4.655 1.34 5.425 1.54 ;
        RECT 5.135 1.34 5.905 1.54 ;
        RECT 5.615 1.34 6.385 1.54 ;
        RECT 6.095 1.34 6.865 1.54 ;
        RECT 6.575 1.34 7.345 1.54 ;
        RECT 7.055 1.34 7.825 1.54 ;
        RECT 7.535 1.34 8.305 1.54 ;
        RECT 8.015 1.34 8.785 1.54 ;
        RECT 8.495 1.34 9.265 1.54 ;
        RECT 8.975 1.34 9.745 1.54 ;
        RECT 9.455 1.34 10.225 1.54 ;
        RECT 9.935 1.34 10.705 1.54 ;
        RECT 10.415 1.34 11.185 1.54 ;
        RECT 10.895 1.34 11.665 1.54 ;
        RECT 11.375 1.34 12.145 1.54 ;
        RECT 11.855 1.34 12.625 1.54 ;
        RECT 12.335 1.34 13.105 1.54 ;
        RECT 12.815 1.34 13.585 1.54 ;
        RECT 13.295 1.34 14.065 1.54 ;
        RECT 13.775 1.34 14.545 1.54 ;
        RECT 14.255 1.34 15.025 1.54 ;
        RECT 14.735 1.34 15.505 1.54 ;
        RECT 15.215 1.34 15.985 1.54 ;
        RECT 15.695 1.34 16.465 1.54 ;
        RECT 16.175 1.34 16.945 1.54 ;
        RECT 16.655 1.34 17.425 1.54 ;
        RECT 17.135 1.34 17.905 1.54 ;
        RECT 17.615 1.34 18.385 1.54 ;
        RECT 18.095 1.34 18.865 1.54 ;
        RECT 18.575 1.34 19.345 1.54 ;
        RECT 19.055 1.34 19.825 1.54 ;
        RECT 19.535 1.34 20.305 1.54 ;
        RECT 20.015 1.34 20.785 1.54 ;
        RECT 20.495 1.34 21.265 1.54 ;
        RECT 20.975 1.34 21.745 1.54 ;
        RECT 21.455 1.34 22.225 1.54 ;
        RECT 21.935 1.34 22.705 1.54 ;
        RECT 22.415 1.34 23.185 1.54 ;
        RECT 22.895 1.34 23.665 1.54 ;
        RECT 23.375 1.34 24.145 1.54 ;
        RECT 23.855 1.34 24.625 1.54 ;
        RECT 24.335 1.34 25.105 1.54 ;
        RECT 24.815 1.34 25.585 1.54 ;
        RECT 25.295 1.34 26.065 1.54 ;
        RECT 25.775 1.34 26.545 1.54 ;
        RECT 26.255 1.34 27.025 1.54 ;
        RECT 26.735 1.34 27.505 1.54 ;
        RECT 27.215 1.34 27.985 1.54 ;
        RECT 27.695 1.34 28.465 1.54 ;
        RECT 28.175 1.34 28.945 1.54 ;
        RECT 28.655 1.34 29.425 1.54 ;
        RECT 29.135 1.34 29.905 1.54 ;
        RECT 29.615 1.34 30.385 1.54 ;
        RECT 30.095 1.34 30.865 1.54 ;
        RECT 30.575 1.34 31.345 1.54 ;
        RECT 31.055 1.34 31.825 1.54 ;
        RECT 31.535 1.34 32.305 1.54 ;
        RECT 32.015 1.34 32.785 1.54 ;
        RECT 32.495 1.34 33.265 1.54 ;
        RECT 32.975 1.34 33.745 1.54 ;
        RECT 33.455 1.34 34.225 1.54 ;
        RECT 33.935 1.34 34.705 1.54 ;
        RECT 34.415 1.34 35.185 1.54 ;
        RECT 34.895 1.34 35.665 1.54 ;
        RECT 35.375 1.34 36.145 1.54 ;
        RECT 35.855 0.5 36.625 0.7 ;
        RECT 35.855 1.34 36.625 1.54 ;
        RECT 36.335 0.5 37.105 0.7 ;
        RECT 36.335 1.34 37.105 1.54 ;
        RECT 36.815 0.5 37.585 0.7 ;
        RECT 36.815 1.34 37.585 1.54 ;
        RECT 37.295 0.5 38.065 0.7 ;
        RECT 37.295 1.34 38.065 1.54 ;
        RECT 37.775 0.5 38.545 0.7 ;
        RECT 37.775 1.34 38.545 1.54 ;
        RECT 38.255 0.5 39.025 0.7 ;
        RECT 38.255 1.34 39.025 1.54 ;
        RECT 38.735 0.5 39.505 0.7 ;
        RECT 38.735 1.34 39.505 1.54 ;
        RECT 39.215 0.5 39.985 0.7 ;
        RECT 39.215 1.34 39.985 1.54 ;
        RECT 39.695 1.34 40.465 1.54 ;
        RECT 39.695 2.18 40.465 2.38 ;
        RECT 40.175 1.34 40.945 1.54 ;
        RECT 40.175 2.18 40.945 2.38 ;
        RECT 40.655 0.5 41.425 0.7 ;
        RECT 40.655 2.18 41.425 2.38 ;
        RECT 41.135 0.5 41.905 0.7 ;
        RECT 41.135 2.18 41.905 2.38 ;
        RECT 41.615 0.5 42.385 0.7 ;
        RECT 41.615 2.18 42.385 2.38 ;
        RECT 41.615 2.6 42.385 2.8 ;
        RECT 42.095 0.5 42.865 0.7 ;
        RECT 42.095 2.18 42.865 2.38 ;
        RECT 42.095 2.6 42.865 2.8 ;
        RECT 42.575 0.5 43.345 0.7 ;
        RECT 42.575 2.18 43.345 2.38 ;
        RECT 42.575 2.6 43.345 2.8 ;
        RECT 43.055 0.5 43.825 0.7 ;
        RECT 43.055 1.76 43.825 1.96 ;
        RECT 43.055 2.18 43.825 2.38 ;
        RECT 43.055 2.6 43.825 2.8 ;
        RECT 43.535 0.5 44.305 0.7 ;
        RECT 43.535 2.18 44.305 2.38 ;
        RECT 43.535 2.6 44.305 2.8 ;
        RECT 44.015 0.5 44.785 0.7 ;
        RECT 44.015 1.34 44.785 1.54 ;
        RECT 44.015 2.18 44.785 2.38 ;
        RECT 44.015 2.6 44.785 2.8 ;
        RECT 44.495 0.5 45.265 0.7 ;
        RECT 44.495 2.18 45.265 2.38 ;
        RECT 44.495 2.6 45.265 2.8 ;
        RECT 44.975 0.5 45.745 0.7 ;
        RECT 44.975 1.76 45.745 1.96 ;
        RECT 44.975 2.18 45.745 2.38 ;
        RECT 44.975 2.6 45.745 2.8 ;
        RECT 45.455 0.5 46.225 0.7 ;
        RECT 45.455 1.76 46.225 1.96 ;
        RECT 45.455 2.18 46.225 2.38 ;
        RECT 45.455 2.6 46.225 2.8 ;
        RECT 45.935 0.5 46.705 0.7 ;
        RECT 45.935 1.76 46.705 1.96 ;
        RECT 45.935 2.18 46.705 2.38 ;
        RECT 45.935 2.6 46.705 2.8 ;
        RECT 46.415 0.5 47.185 0.7 ;
        RECT 46.415 1.76 47.185 1.96 ;
        RECT 46.415 2.18 47.185 2.38 ;
        RECT 46.415 2.6 47.185 2.8 ;
        RECT 46.895 0.5 47.665 0.7 ;
        RECT 46.895 1.76 47.665 1.96 ;
        RECT 46.895 2.18 47.665 2.38 ;
        RECT 46.895 2.6 47.665 2.8 ;
        RECT 47.375 0.5 48.145 0.7 ;
        RECT 47.375 1.76 48.145 1.96 ;
        RECT 47.375 2.18 48.145 2.38 ;
        RECT 47.375 2.6 48.145 2.8 ;
        RECT 47.855 0.5 48.625 0.7 ;
        RECT 47.855 1.76 48.625 1.96 ;
        RECT 47.855 2.18 48.625 2.38 ;
        RECT 47.855 2.6 48.625 2.8 ;
        RECT 48.335 1.76 49.105 1.96 ;
        RECT 48.335 2.18 49.105 2.38 ;
        RECT 48.335 2.6 49.105 2.8 ;
        RECT 48.815 1.76 49.585 1.96 ;
        RECT 48.815 2.18 49.585 2.38 ;
        RECT 48.815 2.6 49.585 2.8 ;
        RECT 49.295 1.76 50.065 1.96 ;
        RECT 49.295 2.18 50.065 2.38 ;
        RECT 49.295 2.6 50.065 2.8 ;
        RECT 49.775 1.76 50.545 1.96 ;
        RECT 49.775 2.18 50.545 2.38 ;
        RECT 49.775 2.6 50.545 2.8 ;
        RECT 49.775 3.02 50.545 3.22 ;
        RECT 50.255 1.76 51.025 1.96 ;
        RECT 50.255 2.18 51.025 2.38 ;
        RECT 50.255 2.6 51.025 2.8 ;
        RECT 50.255 3.02 51.025 3.22 ;
        RECT 50.735 1.76 51.505 1.96 ;
        RECT 50.735 2.18 51.505 2.38 ;
        RECT 50.735 2.6 51.505 2.8 ;
        RECT 50.735 3.02 51.505 3.22 ;
        RECT 51.215 1.76 51.985 1.96 ;
        RECT 51.215 2.18 51.985 2.38 ;
        RECT 51.215 2.6 51.985 2.8 ;
        RECT 51.215 3.02 51.985 3.22 ;
        RECT 51.695 1.76 52.465 1.96 ;
        RECT 51.695 2.18 52.465 2.38 ;
        RECT 51.695 2.6 52.465 2.8 ;
        RECT 51.695 3.02 52.465 3.22 ;
        RECT 52.175 1.76 52.945 1.96 ;
        RECT 52.175 2.18 52.945 2.38 ;
        RECT 52.175 2.6 52.945 2.8 ;
        RECT 52.175 3.02 52.945 3.22 ;
        RECT 52.655 1.76 53.425 1.96 ;
        RECT 52.655 2.18 53.425 2.38 ;
        RECT 52.655 2.6 53.425 2.8 ;
        RECT 52.655 3.02 53.425 3.22 ;
        RECT 53.135 1.76 53.905 1.96 ;
        RECT 53.135 2.18 53.905 2.38 ;
        RECT 53.135 2.6 53.905 2.8 ;
        RECT 53.615 1.76 54.385 1.96 ;
        RECT 53.615 2.18 54.385 2.38 ;
        RECT 53.615 2.6 54.385 2.8 ;
        RECT 54.095 1.76 54.865 1.96 ;
        RECT 54.095 2.18 54.865 2.38 ;
        RECT 54.095 2.6 54.865 2.8 ;
        RECT 54.575 1.76 55.345 1.96 ;
        RECT 54.575 2.18 55.345 2.38 ;
        RECT 54.575 2.6 55.345 2.8 ;
        RECT 55.055 1.34 55.825 1.54 ;
        RECT 55.055 1.76 55.825 1.96 ;
        RECT 55.055 2.18 55.825 2.38 ;
        RECT 55.055 2.6 55.825 2.8 ;
        RECT 55.535 1.34 56.305 1.54 ;
        RECT 55.535 2.18 56.305 2.38 ;
        RECT 55.535 2.6 56.305 2.8 ;
        RECT 56.015 1.34 56.785 1.54 ;
        RECT 56.015 2.18 56.785 2.38 ;
        RECT 56.015 2.6 56.785 2.8 ;
        RECT 56.495 2.18 57.265 2.38 ;
        RECT 56.975 2.18 57.745 2.38 ;
  END
END irb_glitch_1

END LIBRARY
