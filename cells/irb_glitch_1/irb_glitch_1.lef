VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irb_glitch_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN irb_glitch_1 0 0 ;
  SIZE 62.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN FLAG
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 53.175 2.1 53.385 3.18 ;
        RECT 53.175 2.135 53.385 2.425 ;
        RECT 53.175 2.135 53.385 2.845 ;
        RECT 53.175 2.555 53.385 3.265 ;
        RECT 53.655 1.295 53.865 1.585 ;
        RECT 53.655 1.295 53.865 2.005 ;
        RECT 53.655 1.715 53.865 2.425 ;
        RECT 53.655 2.135 53.865 2.425 ;
        RECT 57.015 0.455 57.225 1.165 ;
        RECT 57.015 0.5 57.225 1.2 ;
        RECT 57.015 0.875 57.225 1.585 ;
        RECT 57.015 1.295 57.225 1.585 ;
    END
  END FLAG
  PIN RST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.73 1.285 3.03 2.015 ;
        RECT 2.775 1.295 2.985 1.585 ;
        RECT 2.775 1.295 2.985 2.005 ;
        RECT 6.57 1.285 6.87 2.015 ;
        RECT 6.615 1.295 6.825 1.585 ;
        RECT 6.615 1.295 6.825 2.005 ;
        RECT 47.85 1.285 48.15 1.595 ;
        RECT 47.895 1.295 48.105 1.585 ;
        RECT 47.895 1.295 48.105 2.005 ;
        RECT 47.895 1.715 48.105 2.005 ;
        RECT 55.53 1.285 55.83 1.595 ;
        RECT 55.575 1.295 55.785 2.005 ;
        RECT 55.575 1.715 55.785 2.005 ;
    END
  END RST
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 62.4 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 62.4 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.375 2.1 0.585 3.18 ;
        RECT 0.375 2.135 0.585 2.845 ;
        RECT 0.375 2.555 0.585 3.265 ;
        RECT 0.375 2.975 0.585 3.265 ;
        RECT 0.81 1.705 1.11 2.015 ;
        RECT 0.855 0.455 1.065 0.745 ;
        RECT 0.855 0.455 1.065 1.165 ;
        RECT 0.855 0.875 1.065 1.585 ;
        RECT 0.855 1.295 1.065 2.005 ;
        RECT 1.335 0.875 1.545 1.165 ;
        RECT 1.335 0.875 1.545 1.585 ;
        RECT 1.335 1.295 1.545 2.005 ;
        RECT 1.335 1.715 1.545 2.425 ;
        RECT 1.335 2.1 1.545 3.18 ;
        RECT 1.335 2.135 1.545 2.845 ;
        RECT 1.335 2.555 1.545 3.265 ;
        RECT 1.77 1.705 2.07 2.015 ;
        RECT 1.815 0.875 2.025 1.165 ;
        RECT 1.815 0.875 2.025 1.585 ;
        RECT 1.815 1.295 2.025 2.005 ;
        RECT 2.295 0 2.505 1.2 ;
        RECT 2.295 0.455 2.505 1.165 ;
        RECT 2.295 2.1 2.505 3.18 ;
        RECT 2.295 2.135 2.505 2.845 ;
        RECT 2.295 2.555 2.505 3.265 ;
        RECT 3.255 0.455 3.465 1.165 ;
        RECT 3.255 0.5 3.465 1.2 ;
        RECT 3.255 0.875 3.465 1.165 ;
        RECT 3.255 2.1 3.465 3.78 ;
        RECT 3.255 2.135 3.465 2.845 ;
        RECT 3.255 2.555 3.465 3.265 ;
        RECT 3.69 1.705 3.99 2.015 ;
        RECT 3.735 0.875 3.945 1.165 ;
        RECT 3.735 0.875 3.945 1.585 ;
        RECT 3.735 1.295 3.945 2.005 ;
        RECT 4.215 2.1 4.425 3.18 ;
        RECT 4.215 2.135 4.425 2.845 ;
        RECT 4.215 2.555 4.425 3.265 ;
        RECT 4.215 2.975 4.425 3.265 ;
        RECT 4.65 1.705 4.95 2.015 ;
        RECT 4.695 1.715 4.905 2.425 ;
        RECT 4.695 2.135 4.905 2.845 ;
        RECT 4.695 2.555 4.905 3.265 ;
        RECT 4.695 2.975 4.905 3.78 ;
        RECT 5.175 0 5.385 1.2 ;
        RECT 5.175 0.455 5.385 1.165 ;
        RECT 5.175 2.1 5.385 3.18 ;
        RECT 5.175 2.135 5.385 2.425 ;
        RECT 5.175 2.135 5.385 2.845 ;
        RECT 5.175 2.555 5.385 3.265 ;
        RECT 5.61 1.285 5.91 2.015 ;
        RECT 5.655 1.295 5.865 2.005 ;
        RECT 5.655 1.715 5.865 2.005 ;
        RECT 6.135 0 6.345 1.2 ;
        RECT 6.135 0.455 6.345 1.165 ;
        RECT 6.135 2.1 6.345 3.78 ;
        RECT 6.135 2.135 6.345 2.845 ;
        RECT 6.135 2.555 6.345 3.265 ;
        RECT 7.095 0.455 7.305 1.165 ;
        RECT 7.095 0.5 7.305 1.2 ;
        RECT 7.095 0.875 7.305 1.585 ;
        RECT 7.095 1.295 7.305 2.005 ;
        RECT 7.095 1.715 7.305 2.425 ;
        RECT 7.095 2.1 7.305 3.18 ;
        RECT 7.095 2.135 7.305 2.845 ;
        RECT 7.095 2.555 7.305 2.845 ;
        RECT 7.095 2.555 7.305 3.265 ;
        RECT 8.055 0.455 8.265 1.165 ;
        RECT 8.055 0.5 8.265 1.2 ;
        RECT 8.055 0.875 8.265 1.165 ;
        RECT 8.055 2.1 8.265 3.78 ;
        RECT 8.055 2.135 8.265 2.845 ;
        RECT 8.055 2.555 8.265 3.265 ;
        RECT 8.49 1.285 8.79 2.015 ;
        RECT 8.535 1.295 8.745 2.005 ;
        RECT 8.535 1.715 8.745 2.425 ;
        RECT 8.535 2.135 8.745 2.845 ;
        RECT 8.535 2.555 8.745 2.845 ;
        RECT 9.015 0.455 9.225 0.745 ;
        RECT 9.015 0.455 9.225 1.165 ;
        RECT 9.015 0.5 9.225 1.2 ;
        RECT 9.015 0.875 9.225 1.585 ;
        RECT 9.015 1.295 9.225 2.005 ;
        RECT 9.015 1.715 9.225 2.425 ;
        RECT 9.015 2.1 9.225 3.18 ;
        RECT 9.015 2.135 9.225 2.845 ;
        RECT 9.015 2.555 9.225 3.265 ;
        RECT 9.45 1.285 9.75 1.595 ;
        RECT 9.495 1.295 9.705 2.005 ;
        RECT 9.495 1.715 9.705 2.005 ;
        RECT 9.975 0.455 10.185 0.745 ;
        RECT 9.975 0.455 10.185 1.165 ;
        RECT 9.975 0.5 10.185 1.2 ;
        RECT 10.41 1.285 10.71 1.595 ;
        RECT 10.455 1.295 10.665 2.005 ;
        RECT 10.455 1.715 10.665 2.005 ;
        RECT 10.935 0.455 11.145 0.745 ;
        RECT 10.935 0.455 11.145 1.165 ;
        RECT 10.935 0.5 11.145 1.2 ;
        RECT 11.37 1.285 11.67 1.595 ;
        RECT 11.415 1.295 11.625 2.005 ;
        RECT 11.415 1.715 11.625 2.005 ;
        RECT 11.895 0.455 12.105 0.745 ;
        RECT 11.895 0.455 12.105 1.165 ;
        RECT 11.895 0.5 12.105 1.2 ;
        RECT 11.895 2.1 12.105 3.18 ;
        RECT 11.895 2.135 12.105 2.845 ;
        RECT 11.895 2.555 12.105 3.265 ;
        RECT 11.895 2.975 12.105 3.265 ;
        RECT 12.33 1.705 12.63 2.015 ;
        RECT 12.375 1.715 12.585 2.425 ;
        RECT 12.375 2.135 12.585 2.845 ;
        RECT 12.375 2.555 12.585 3.265 ;
        RECT 12.375 2.975 12.585 3.78 ;
        RECT 12.855 0 13.065 1.2 ;
        RECT 12.855 0.455 13.065 1.165 ;
        RECT 12.855 2.1 13.065 3.18 ;
        RECT 12.855 2.135 13.065 2.425 ;
        RECT 12.855 2.135 13.065 2.845 ;
        RECT 12.855 2.555 13.065 3.265 ;
        RECT 13.29 1.285 13.59 1.595 ;
        RECT 13.335 1.295 13.545 2.005 ;
        RECT 13.335 1.715 13.545 2.425 ;
        RECT 13.335 2.135 13.545 2.845 ;
        RECT 13.335 2.555 13.545 2.845 ;
        RECT 13.815 0.455 14.025 1.165 ;
        RECT 13.815 0.5 14.025 1.2 ;
        RECT 13.815 2.1 14.025 3.78 ;
        RECT 13.815 2.135 14.025 2.845 ;
        RECT 13.815 2.555 14.025 3.265 ;
        RECT 14.25 1.285 14.55 2.015 ;
        RECT 14.295 1.295 14.505 2.005 ;
        RECT 14.295 1.715 14.505 2.425 ;
        RECT 14.295 2.135 14.505 2.845 ;
        RECT 14.295 2.555 14.505 2.845 ;
        RECT 14.775 0.455 14.985 1.165 ;
        RECT 14.775 0.5 14.985 1.2 ;
        RECT 14.775 0.875 14.985 1.165 ;
        RECT 14.775 1.715 14.985 2.005 ;
        RECT 14.775 1.715 14.985 2.425 ;
        RECT 14.775 2.1 14.985 3.18 ;
        RECT 14.775 2.135 14.985 2.845 ;
        RECT 14.775 2.555 14.985 3.265 ;
        RECT 15.735 0 15.945 1.2 ;
        RECT 15.735 0.455 15.945 1.165 ;
        RECT 16.17 1.285 16.47 1.595 ;
        RECT 16.215 1.295 16.425 2.005 ;
        RECT 16.215 1.715 16.425 2.425 ;
        RECT 16.215 2.135 16.425 2.845 ;
        RECT 16.215 2.555 16.425 3.265 ;
        RECT 16.215 2.975 16.425 3.265 ;
        RECT 16.695 0 16.905 1.2 ;
        RECT 16.695 0.455 16.905 1.165 ;
        RECT 17.13 1.285 17.43 1.595 ;
        RECT 17.175 1.295 17.385 2.005 ;
        RECT 17.175 1.715 17.385 2.425 ;
        RECT 17.175 2.135 17.385 2.845 ;
        RECT 17.175 2.555 17.385 3.265 ;
        RECT 17.175 2.975 17.385 3.265 ;
        RECT 17.655 0 17.865 1.2 ;
        RECT 17.655 0.455 17.865 1.165 ;
        RECT 18.09 1.285 18.39 1.595 ;
        RECT 18.135 1.295 18.345 2.005 ;
        RECT 18.135 1.715 18.345 2.425 ;
        RECT 18.135 2.135 18.345 2.845 ;
        RECT 18.135 2.555 18.345 3.265 ;
        RECT 18.135 2.975 18.345 3.265 ;
        RECT 18.615 0 18.825 1.2 ;
        RECT 18.615 0.455 18.825 1.165 ;
        RECT 19.05 1.285 19.35 1.595 ;
        RECT 19.095 1.295 19.305 2.005 ;
        RECT 19.095 1.715 19.305 2.425 ;
        RECT 19.095 2.135 19.305 2.845 ;
        RECT 19.095 2.555 19.305 3.265 ;
        RECT 19.095 2.975 19.305 3.265 ;
        RECT 19.575 0 19.785 1.2 ;
        RECT 19.575 0.455 19.785 1.165 ;
        RECT 20.01 1.285 20.31 1.595 ;
        RECT 20.055 1.295 20.265 2.005 ;
        RECT 20.055 1.715 20.265 2.425 ;
        RECT 20.055 2.135 20.265 2.845 ;
        RECT 20.055 2.555 20.265 3.265 ;
        RECT 20.055 2.975 20.265 3.265 ;
        RECT 20.535 0 20.745 1.2 ;
        RECT 20.535 0.455 20.745 1.165 ;
        RECT 20.97 1.285 21.27 1.595 ;
        RECT 21.015 1.295 21.225 2.005 ;
        RECT 21.015 1.715 21.225 2.425 ;
        RECT 21.015 2.135 21.225 2.845 ;
        RECT 21.015 2.555 21.225 3.265 ;
        RECT 21.015 2.975 21.225 3.265 ;
        RECT 21.495 0 21.705 1.2 ;
        RECT 21.495 0.455 21.705 1.165 ;
        RECT 21.93 1.285 22.23 1.595 ;
        RECT 21.975 1.295 22.185 2.005 ;
        RECT 21.975 1.715 22.185 2.425 ;
        RECT 21.975 2.135 22.185 2.845 ;
        RECT 21.975 2.555 22.185 3.265 ;
        RECT 21.975 2.975 22.185 3.265 ;
        RECT 22.455 0 22.665 1.2 ;
        RECT 22.455 0.455 22.665 1.165 ;
        RECT 22.89 1.285 23.19 1.595 ;
        RECT 22.935 1.295 23.145 2.005 ;
        RECT 22.935 1.715 23.145 2.425 ;
        RECT 22.935 2.135 23.145 2.845 ;
        RECT 22.935 2.555 23.145 3.265 ;
        RECT 22.935 2.975 23.145 3.265 ;
        RECT 23.415 0 23.625 1.2 ;
        RECT 23.415 0.455 23.625 1.165 ;
        RECT 23.85 1.285 24.15 1.595 ;
        RECT 23.895 1.295 24.105 2.005 ;
        RECT 23.895 1.715 24.105 2.425 ;
        RECT 23.895 2.135 24.105 2.845 ;
        RECT 23.895 2.555 24.105 3.265 ;
        RECT 23.895 2.975 24.105 3.265 ;
        RECT 24.375 0 24.585 1.2 ;
        RECT 24.375 0.455 24.585 1.165 ;
        RECT 24.81 1.285 25.11 1.595 ;
        RECT 24.855 1.295 25.065 2.005 ;
        RECT 24.855 1.715 25.065 2.425 ;
        RECT 24.855 2.135 25.065 2.845 ;
        RECT 24.855 2.555 25.065 3.265 ;
        RECT 24.855 2.975 25.065 3.265 ;
        RECT 25.335 0 25.545 1.2 ;
        RECT 25.335 0.455 25.545 1.165 ;
        RECT 25.77 1.285 26.07 1.595 ;
        RECT 25.815 1.295 26.025 2.005 ;
        RECT 25.815 1.715 26.025 2.425 ;
        RECT 25.815 2.135 26.025 2.845 ;
        RECT 25.815 2.555 26.025 3.265 ;
        RECT 25.815 2.975 26.025 3.265 ;
        RECT 26.295 0 26.505 1.2 ;
        RECT 26.295 0.455 26.505 1.165 ;
        RECT 26.73 1.285 27.03 1.595 ;
        RECT 26.775 1.295 26.985 2.005 ;
        RECT 26.775 1.715 26.985 2.425 ;
        RECT 26.775 2.135 26.985 2.845 ;
        RECT 26.775 2.555 26.985 3.265 ;
        RECT 26.775 2.975 26.985 3.265 ;
        RECT 27.255 0 27.465 1.2 ;
        RECT 27.255 0.455 27.465 1.165 ;
        RECT 27.69 1.285 27.99 1.595 ;
        RECT 27.735 1.295 27.945 2.005 ;
        RECT 27.735 1.715 27.945 2.425 ;
        RECT 27.735 2.135 27.945 2.845 ;
        RECT 27.735 2.555 27.945 3.265 ;
        RECT 27.735 2.975 27.945 3.265 ;
        RECT 28.215 0 28.425 1.2 ;
        RECT 28.215 0.455 28.425 1.165 ;
        RECT 28.65 1.285 28.95 1.595 ;
        RECT 28.695 1.295 28.905 2.005 ;
        RECT 28.695 1.715 28.905 2.425 ;
        RECT 28.695 2.135 28.905 2.845 ;
        RECT 28.695 2.555 28.905 3.265 ;
        RECT 28.695 2.975 28.905 3.265 ;
        RECT 29.175 0 29.385 1.2 ;
        RECT 29.175 0.455 29.385 1.165 ;
        RECT 29.61 1.285 29.91 1.595 ;
        RECT 29.655 1.295 29.865 2.005 ;
        RECT 29.655 1.715 29.865 2.425 ;
        RECT 29.655 2.135 29.865 2.845 ;
        RECT 29.655 2.555 29.865 3.265 ;
        RECT 29.655 2.975 29.865 3.265 ;
        RECT 30.135 0 30.345 1.2 ;
        RECT 30.135 0.455 30.345 1.165 ;
        RECT 30.57 1.285 30.87 1.595 ;
        RECT 30.615 1.295 30.825 2.005 ;
        RECT 30.615 1.715 30.825 2.425 ;
        RECT 30.615 2.135 30.825 2.845 ;
        RECT 30.615 2.555 30.825 3.265 ;
        RECT 30.615 2.975 30.825 3.265 ;
        RECT 31.095 0 31.305 1.2 ;
        RECT 31.095 0.455 31.305 1.165 ;
        RECT 31.095 2.1 31.305 3.78 ;
        RECT 31.095 2.135 31.305 2.845 ;
        RECT 31.095 2.555 31.305 3.265 ;
        RECT 31.53 1.285 31.83 2.015 ;
        RECT 31.575 0.455 31.785 0.745 ;
        RECT 31.575 0.455 31.785 1.165 ;
        RECT 31.575 0.875 31.785 1.585 ;
        RECT 31.575 1.295 31.785 2.005 ;
        RECT 32.055 0.455 32.265 1.165 ;
        RECT 32.055 0.5 32.265 1.2 ;
        RECT 32.055 0.875 32.265 1.165 ;
        RECT 32.055 0.875 32.265 1.585 ;
        RECT 32.055 1.295 32.265 2.005 ;
        RECT 32.055 1.715 32.265 2.425 ;
        RECT 32.055 2.1 32.265 3.18 ;
        RECT 32.055 2.135 32.265 2.845 ;
        RECT 32.055 2.555 32.265 3.265 ;
        RECT 32.49 1.285 32.79 1.595 ;
        RECT 32.535 1.295 32.745 2.005 ;
        RECT 32.535 1.715 32.745 2.425 ;
        RECT 32.535 2.135 32.745 2.845 ;
        RECT 32.535 2.555 32.745 3.265 ;
        RECT 32.535 2.975 32.745 3.265 ;
        RECT 33.015 0.455 33.225 1.165 ;
        RECT 33.015 0.5 33.225 1.2 ;
        RECT 33.015 0.875 33.225 1.165 ;
        RECT 33.45 1.285 33.75 1.595 ;
        RECT 33.495 1.295 33.705 2.005 ;
        RECT 33.495 1.715 33.705 2.425 ;
        RECT 33.495 2.135 33.705 2.845 ;
        RECT 33.495 2.555 33.705 3.265 ;
        RECT 33.495 2.975 33.705 3.265 ;
        RECT 33.975 0.455 34.185 1.165 ;
        RECT 33.975 0.5 34.185 1.2 ;
        RECT 33.975 0.875 34.185 1.165 ;
        RECT 34.41 1.285 34.71 1.595 ;
        RECT 34.455 1.295 34.665 2.005 ;
        RECT 34.455 1.715 34.665 2.425 ;
        RECT 34.455 2.135 34.665 2.845 ;
        RECT 34.455 2.555 34.665 3.265 ;
        RECT 34.455 2.975 34.665 3.265 ;
        RECT 34.935 0.455 35.145 1.165 ;
        RECT 34.935 0.5 35.145 1.2 ;
        RECT 34.935 0.875 35.145 1.165 ;
        RECT 35.37 1.285 35.67 1.595 ;
        RECT 35.415 1.295 35.625 2.005 ;
        RECT 35.415 1.715 35.625 2.425 ;
        RECT 35.415 2.135 35.625 2.845 ;
        RECT 35.415 2.555 35.625 3.265 ;
        RECT 35.415 2.975 35.625 3.265 ;
        RECT 35.895 0.455 36.105 1.165 ;
        RECT 35.895 0.5 36.105 1.2 ;
        RECT 35.895 0.875 36.105 1.165 ;
        RECT 36.33 1.285 36.63 1.595 ;
        RECT 36.375 1.295 36.585 2.005 ;
        RECT 36.375 1.715 36.585 2.425 ;
        RECT 36.375 2.135 36.585 2.845 ;
        RECT 36.375 2.555 36.585 3.265 ;
        RECT 36.375 2.975 36.585 3.265 ;
        RECT 36.855 0.455 37.065 1.165 ;
        RECT 36.855 0.5 37.065 1.2 ;
        RECT 36.855 0.875 37.065 1.165 ;
        RECT 37.29 1.285 37.59 1.595 ;
        RECT 37.335 1.295 37.545 2.005 ;
        RECT 37.335 1.715 37.545 2.425 ;
        RECT 37.335 2.135 37.545 2.845 ;
        RECT 37.335 2.555 37.545 3.265 ;
        RECT 37.335 2.975 37.545 3.265 ;
        RECT 37.815 0.455 38.025 1.165 ;
        RECT 37.815 0.5 38.025 1.2 ;
        RECT 37.815 0.875 38.025 1.165 ;
        RECT 38.25 1.285 38.55 1.595 ;
        RECT 38.295 1.295 38.505 2.005 ;
        RECT 38.295 1.715 38.505 2.425 ;
        RECT 38.295 2.135 38.505 2.845 ;
        RECT 38.295 2.555 38.505 3.265 ;
        RECT 38.295 2.975 38.505 3.265 ;
        RECT 38.775 0.455 38.985 1.165 ;
        RECT 38.775 0.5 38.985 1.2 ;
        RECT 38.775 0.875 38.985 1.165 ;
        RECT 39.21 1.285 39.51 1.595 ;
        RECT 39.255 1.295 39.465 2.005 ;
        RECT 39.255 1.715 39.465 2.425 ;
        RECT 39.255 2.135 39.465 2.845 ;
        RECT 39.255 2.555 39.465 3.265 ;
        RECT 39.255 2.975 39.465 3.265 ;
        RECT 39.735 0.455 39.945 1.165 ;
        RECT 39.735 0.5 39.945 1.2 ;
        RECT 39.735 0.875 39.945 1.165 ;
        RECT 39.735 2.1 39.945 3.18 ;
        RECT 39.735 2.135 39.945 2.845 ;
        RECT 39.735 2.555 39.945 2.845 ;
        RECT 39.735 2.555 39.945 3.265 ;
        RECT 40.17 1.705 40.47 2.015 ;
        RECT 40.215 1.715 40.425 2.425 ;
        RECT 40.215 2.135 40.425 2.845 ;
        RECT 40.215 2.555 40.425 3.265 ;
        RECT 40.215 2.975 40.425 3.265 ;
        RECT 40.695 0 40.905 1.2 ;
        RECT 40.695 0.455 40.905 1.165 ;
        RECT 40.695 2.1 40.905 3.18 ;
        RECT 40.695 2.135 40.905 2.845 ;
        RECT 40.695 2.555 40.905 3.265 ;
        RECT 41.13 1.285 41.43 2.015 ;
        RECT 41.175 1.295 41.385 2.005 ;
        RECT 41.175 1.715 41.385 2.425 ;
        RECT 41.175 2.135 41.385 2.845 ;
        RECT 41.175 2.555 41.385 3.265 ;
        RECT 41.175 2.975 41.385 3.265 ;
        RECT 41.655 0.455 41.865 1.165 ;
        RECT 41.655 0.5 41.865 1.2 ;
        RECT 41.655 0.875 41.865 1.165 ;
        RECT 41.655 0.875 41.865 1.585 ;
        RECT 41.655 1.295 41.865 2.005 ;
        RECT 41.655 1.715 41.865 2.425 ;
        RECT 41.655 2.1 41.865 3.18 ;
        RECT 41.655 2.135 41.865 2.845 ;
        RECT 41.655 2.555 41.865 3.265 ;
        RECT 42.09 1.285 42.39 1.595 ;
        RECT 42.135 0.455 42.345 0.745 ;
        RECT 42.135 0.455 42.345 1.165 ;
        RECT 42.135 0.875 42.345 1.585 ;
        RECT 42.135 1.295 42.345 2.005 ;
        RECT 42.135 1.715 42.345 2.425 ;
        RECT 42.135 2.135 42.345 2.425 ;
        RECT 42.615 0 42.825 1.2 ;
        RECT 42.615 0.455 42.825 1.165 ;
        RECT 43.05 1.285 43.35 1.595 ;
        RECT 43.095 1.295 43.305 2.005 ;
        RECT 43.095 1.715 43.305 2.005 ;
        RECT 43.575 0 43.785 1.2 ;
        RECT 43.575 0.455 43.785 1.165 ;
        RECT 44.01 1.285 44.31 1.595 ;
        RECT 44.055 1.295 44.265 2.005 ;
        RECT 44.055 1.715 44.265 2.005 ;
        RECT 44.535 0 44.745 1.2 ;
        RECT 44.535 0.455 44.745 1.165 ;
        RECT 44.97 1.285 45.27 1.595 ;
        RECT 45.015 1.295 45.225 2.005 ;
        RECT 45.015 1.715 45.225 2.005 ;
        RECT 45.495 0 45.705 1.2 ;
        RECT 45.495 0.455 45.705 1.165 ;
        RECT 45.93 1.285 46.23 1.595 ;
        RECT 45.975 1.295 46.185 2.005 ;
        RECT 45.975 1.715 46.185 2.005 ;
        RECT 46.455 0 46.665 1.2 ;
        RECT 46.455 0.455 46.665 1.165 ;
        RECT 46.89 1.285 47.19 1.595 ;
        RECT 46.935 1.295 47.145 2.005 ;
        RECT 46.935 1.715 47.145 2.005 ;
        RECT 47.415 0 47.625 1.2 ;
        RECT 47.415 0.455 47.625 1.165 ;
        RECT 48.375 0.455 48.585 0.745 ;
        RECT 48.375 0.455 48.585 1.165 ;
        RECT 48.375 0.5 48.585 1.2 ;
        RECT 48.81 1.285 49.11 1.595 ;
        RECT 48.855 0.455 49.065 0.745 ;
        RECT 48.855 0.455 49.065 1.165 ;
        RECT 48.855 0.875 49.065 1.585 ;
        RECT 49.335 0.455 49.545 1.165 ;
        RECT 49.335 0.5 49.545 1.2 ;
        RECT 49.77 1.285 50.07 1.595 ;
        RECT 49.815 0.455 50.025 0.745 ;
        RECT 49.815 0.455 50.025 1.165 ;
        RECT 49.815 0.875 50.025 1.585 ;
        RECT 50.295 0 50.505 1.2 ;
        RECT 50.295 0.455 50.505 1.165 ;
        RECT 50.73 1.285 51.03 1.595 ;
        RECT 50.775 0.455 50.985 0.745 ;
        RECT 50.775 0.455 50.985 1.165 ;
        RECT 50.775 0.875 50.985 1.585 ;
        RECT 51.255 0.455 51.465 1.165 ;
        RECT 51.255 0.5 51.465 1.2 ;
        RECT 51.255 0.875 51.465 1.165 ;
        RECT 51.69 1.285 51.99 1.595 ;
        RECT 51.735 0.455 51.945 0.745 ;
        RECT 51.735 0.455 51.945 1.165 ;
        RECT 51.735 0.875 51.945 1.585 ;
        RECT 52.215 0 52.425 1.2 ;
        RECT 52.215 0.455 52.425 1.165 ;
        RECT 52.215 2.1 52.425 3.78 ;
        RECT 52.215 2.135 52.425 2.845 ;
        RECT 52.215 2.555 52.425 3.265 ;
        RECT 52.65 1.285 52.95 2.015 ;
        RECT 52.695 0.875 52.905 1.165 ;
        RECT 52.695 0.875 52.905 1.585 ;
        RECT 52.695 1.295 52.905 2.005 ;
        RECT 53.175 0.455 53.385 0.745 ;
        RECT 53.175 0.455 53.385 1.165 ;
        RECT 53.175 0.5 53.385 1.2 ;
        RECT 54.135 0.455 54.345 0.745 ;
        RECT 54.135 0.455 54.345 1.165 ;
        RECT 54.135 0.5 54.345 1.2 ;
        RECT 54.135 2.1 54.345 3.78 ;
        RECT 54.135 2.135 54.345 2.845 ;
        RECT 54.135 2.555 54.345 3.265 ;
        RECT 54.57 1.285 54.87 2.015 ;
        RECT 54.615 0.875 54.825 1.165 ;
        RECT 54.615 0.875 54.825 1.585 ;
        RECT 54.615 1.295 54.825 2.005 ;
        RECT 55.095 0.455 55.305 1.165 ;
        RECT 55.095 0.5 55.305 1.2 ;
        RECT 55.095 0.875 55.305 1.585 ;
        RECT 55.095 1.295 55.305 2.005 ;
        RECT 55.095 1.715 55.305 2.425 ;
        RECT 55.095 2.1 55.305 3.18 ;
        RECT 55.095 2.135 55.305 2.425 ;
        RECT 55.095 2.135 55.305 2.845 ;
        RECT 55.095 2.555 55.305 3.265 ;
        RECT 55.095 2.975 55.305 3.265 ;
        RECT 56.055 0 56.265 1.2 ;
        RECT 56.055 0.455 56.265 1.165 ;
        RECT 56.49 1.285 56.79 1.595 ;
        RECT 56.535 0.875 56.745 1.165 ;
        RECT 56.535 0.875 56.745 1.585 ;
        RECT 57.015 2.1 57.225 3.18 ;
        RECT 57.015 2.135 57.225 2.845 ;
        RECT 57.015 2.555 57.225 3.265 ;
        RECT 57.015 2.975 57.225 3.265 ;
        RECT 57.45 1.705 57.75 2.015 ;
        RECT 57.495 1.715 57.705 2.425 ;
        RECT 57.495 2.135 57.705 2.425 ;
        RECT 57.975 2.1 58.185 3.18 ;
        RECT 57.975 2.135 58.185 2.845 ;
        RECT 57.975 2.555 58.185 2.845 ;
        RECT 57.975 2.555 58.185 3.265 ;
        RECT 58.935 2.1 59.145 3.18 ;
        RECT 58.935 2.135 59.145 2.845 ;
        RECT 58.935 2.555 59.145 2.845 ;
        RECT 58.935 2.555 59.145 3.265 ;
        RECT 59.37 1.705 59.67 2.015 ;
        RECT 59.415 1.715 59.625 2.425 ;
        RECT 59.415 2.135 59.625 2.425 ;
        RECT 59.895 2.1 60.105 3.18 ;
        RECT 59.895 2.135 60.105 2.845 ;
        RECT 59.895 2.555 60.105 3.265 ;
        RECT 59.895 2.975 60.105 3.265 ;
        RECT 60.855 2.1 61.065 3.78 ;
        RECT 60.855 2.135 61.065 2.845 ;
        RECT 60.855 2.555 61.065 3.265 ;
        RECT 61.29 1.705 61.59 2.015 ;
        RECT 61.335 1.715 61.545 2.425 ;
        RECT 61.335 2.135 61.545 2.425 ;
        RECT 61.815 2.1 62.025 3.18 ;
        RECT 61.815 2.135 62.025 2.845 ;
        RECT 61.815 2.555 62.025 2.845 ;
        RECT 61.815 2.555 62.025 3.265 ;
      LAYER Metal2 ;
        RECT 0.335 3.02 1.105 3.22 ;
        RECT 0.815 0.5 1.585 0.7 ;
        RECT 0.815 3.02 1.585 3.22 ;
        RECT 1.295 0.5 2.065 0.7 ;
        RECT 1.295 0.92 2.065 1.12 ;
        RECT 1.295 3.02 2.065 3.22 ;
        RECT 1.775 0.5 2.545 0.7 ;
        RECT 1.775 0.92 2.545 1.12 ;
        RECT 1.775 3.02 2.545 3.22 ;
        RECT 2.255 0.5 3.025 0.7 ;
        RECT 2.255 0.92 3.025 1.12 ;
        RECT 2.255 3.02 3.025 3.22 ;
        RECT 2.735 0.5 3.505 0.7 ;
        RECT 2.735 0.92 3.505 1.12 ;
        RECT 2.735 1.34 3.505 1.54 ;
        RECT 2.735 3.02 3.505 3.22 ;
        RECT 3.215 0.5 3.985 0.7 ;
        RECT 3.215 0.92 3.985 1.12 ;
        RECT 3.215 1.34 3.985 1.54 ;
        RECT 3.215 3.02 3.985 3.22 ;
        RECT 3.695 0.5 4.465 0.7 ;
        RECT 3.695 1.34 4.465 1.54 ;
        RECT 3.695 3.02 4.465 3.22 ;
        RECT 4.175 0.5 4.945 0.7 ;
        RECT 4.175 1.34 4.945 1.54 ;
        RECT 4.175 3.02 4.945 3.22 ;
        RECT 4.655 0.5 5.425 0.7 ;
        RECT 4.655 1.34 5.425 1.54 ;
        RECT 4.655 3.02 5.425 3.22 ;
        RECT 5.135 0.5 5.905 0.7 ;
        RECT 5.135 1.34 5.905 1.54 ;
        RECT 5.135 2.18 5.905 2.38 ;
        RECT 5.135 3.02 5.905 3.22 ;
        RECT 5.615 0.5 6.385 0.7 ;
        RECT 5.615 1.34 6.385 1.54 ;
        RECT 5.615 1.76 6.385 1.96 ;
        RECT 5.615 2.18 6.385 2.38 ;
        RECT 5.615 3.02 6.385 3.22 ;
        RECT 6.095 0.5 6.865 0.7 ;
        RECT 6.095 1.34 6.865 1.54 ;
        RECT 6.095 1.76 6.865 1.96 ;
        RECT 6.095 2.18 6.865 2.38 ;
        RECT 6.095 3.02 6.865 3.22 ;
        RECT 6.575 0.5 7.345 0.7 ;
        RECT 6.575 1.34 7.345 1.54 ;
        RECT 6.575 1.76 7.345 1.96 ;
        RECT 6.575 2.18 7.345 2.38 ;
        RECT 6.575 3.02 7.345 3.22 ;
        RECT 7.055 0.5 7.825 0.7 ;
        RECT 7.055 1.34 7.825 1.54 ;
        RECT 7.055 1.76 7.825 1.96 ;
        RECT 7.055 2.18 7.825 2.38 ;
        RECT 7.055 2.6 7.825 2.8 ;
        RECT 7.055 3.02 7.825 3.22 ;
        RECT 7.535 0.5 8.305 0.7 ;
        RECT 7.535 1.34 8.305 1.54 ;
        RECT 7.535 1.76 8.305 1.96 ;
        RECT 7.535 2.18 8.305 2.38 ;
        RECT 7.535 2.6 8.305 2.8 ;
        RECT 7.535 3.02 8.305 3.22 ;
        RECT 8.015 0.5 8.785 0.7 ;
        RECT 8.015 0.92 8.785 1.12 ;
        RECT 8.015 1.34 8.785 1.54 ;
        RECT 8.015 1.76 8.785 1.96 ;
        RECT 8.015 2.18 8.785 2.38 ;
        RECT 8.015 2.6 8.785 2.8 ;
        RECT 8.015 3.02 8.785 3.22 ;
        RECT 8.495 0.5 9.265 0.7 ;
        RECT 8.495 0.92 9.265 1.12 ;
        RECT 8.495 1.34 9.265 1.54 ;
        RECT 8.495 1.76 9.265 1.96 ;
        RECT 8.495 2.18 9.265 2.38 ;
        RECT 8.495 2.6 9.265 2.8 ;
        RECT 8.495 3.02 9.265 3.22 ;
        RECT 8.975 0.5 9.745 0.7 ;
        RECT 8.975 0.92 9.745 1.12 ;
        RECT 8.975 1.34 9.745 1.54 ;
        RECT 8.975 1.76 9.745 1.96 ;
        RECT 8.975 2.18 9.745 2.38 ;
        RECT 8.975 2.6 9.745 2.8 ;
        RECT 8.975 3.02 9.745 3.22 ;
        RECT 9.455 0.5 10.225 0.7 ;
        RECT 9.455 0.92 10.225 1.12 ;
        RECT 9.455 1.34 10.225 1.54 ;
        RECT 9.455 1.76 10.225 1.96 ;
        RECT 9.455 2.18 10.225 2.38 ;
        RECT 9.455 2.6 10.225 2.8 ;
        RECT 9.455 3.02 10.225 3.22 ;
        RECT 9.935 0.5 10.705 0.7 ;
        RECT 9.935 0.92 10.705 1.12 ;
        RECT 9.935 1.34 10.705 1.54 ;
        RECT 9.935 1.76 10.705 1.96 ;
        RECT 9.935 2.18 10.705 2.38 ;
        RECT 9.935 2.6 10.705 2.8 ;
        RECT 9.935 3.02 10.705 3.22 ;
        RECT 10.415 0.5 11.185 0.7 ;
        RECT 10.415 0.92 11.185 1.12 ;
        RECT 10.415 1.34 11.185 1.54 ;
        RECT 10.415 1.76 11.185 1.96 ;
        RECT 10.415 2.18 11.185 2.38 ;
        RECT 10.415 2.6 11.185 2.8 ;
        RECT 10.415 3.02 11.185 3.22 ;
        RECT 10.895 0.5 11.665 0.7 ;
        RECT 10.895 0.92 11.665 1.12 ;
        RECT 10.895 1.34 11.665 1.54 ;
        RECT 10.895 1.76 11.665 1.96 ;
        RECT 10.895 2.18 11.665 2.38 ;
        RECT 10.895 2.6 11.665 2.8 ;
        RECT 10.895 3.02 11.665 3.22 ;
        RECT 11.375 0.5 12.145 0.7 ;
        RECT 11.375 0.92 12.145 1.12 ;
        RECT 11.375 1.34 12.145 1.54 ;
        RECT 11.375 1.76 12.145 1.96 ;
        RECT 11.375 2.18 12.145 2.38 ;
        RECT 11.375 2.6 12.145 2.8 ;
        RECT 11.375 3.02 12.145 3.22 ;
        RECT 11.855 0.5 12.625 0.7 ;
        RECT 11.855 0.92 12.625 1.12 ;
        RECT 11.855 1.34 12.625 1.54 ;
        RECT 11.855 1.76 12.625 1.96 ;
        RECT 11.855 2.18 12.625 2.38 ;
        RECT 11.855 2.6 12.625 2.8 ;
        RECT 11.855 3.02 12.625 3.22 ;
        RECT 12.335 0.5 13.105 0.7 ;
        RECT 12.335 0.92 13.105 1.12 ;
        RECT 12.335 1.34 13.105 1.54 ;
        RECT 12.335 1.76 13.105 1.96 ;
        RECT 12.335 2.18 13.105 2.38 ;
        RECT 12.335 2.6 13.105 2.8 ;
        RECT 12.335 3.02 13.105 3.22 ;
        RECT 12.815 0.5 13.585 0.7 ;
        RECT 12.815 0.92 13.585 1.12 ;
        RECT 12.815 1.34 13.585 1.54 ;
        RECT 12.815 1.76 13.585 1.96 ;
        RECT 12.815 2.18 13.585 2.38 ;
        RECT 12.815 2.6 13.585 2.8 ;
        RECT 12.815 3.02 13.585 3.22 ;
        RECT 13.295 0.5 14.065 0.7 ;
        RECT 13.295 0.92 14.065 1.12 ;
        RECT 13.295 1.34 14.065 1.54 ;
        RECT 13.295 1.76 14.065 1.96 ;
        RECT 13.295 2.18 14.065 2.38 ;
        RECT 13.295 2.6 14.065 2.8 ;
        RECT 13.295 3.02 14.065 3.22 ;
        RECT 13.775 0.5 14.545 0.7 ;
        RECT 13.775 0.92 14.545 1.12 ;
        RECT 13.775 1.34 14.545 1.54 ;
        RECT 13.775 1.76 14.545 1.96 ;
        RECT 13.775 2.18 14.545 2.38 ;
        RECT 13.775 2.6 14.545 2.8 ;
        RECT 13.775 3.02 14.545 3.22 ;
        RECT 14.255 0.5 15.025 0.7 ;
        RECT 14.255 0.92 15.025 1.12 ;
        RECT 14.255 1.34 15.025 1.54 ;
        RECT 14.255 1.76 15.025 1.96 ;
        RECT 14.255 2.18 15.025 2.38 ;
        RECT 14.255 3.02 15.025 3.22 ;
        RECT 14.735 0.5 15.505 0.7 ;
        RECT 14.735 1.34 15.505 1.54 ;
        RECT 14.735 1.76 15.505 1.96 ;
        RECT 14.735 2.18 15.505 2.38 ;
        RECT 14.735 3.02 15.505 3.22 ;
        RECT 15.215 0.5 15.985 0.7 ;
        RECT 15.215 1.34 15.985 1.54 ;
        RECT 15.215 1.76 15.985 1.96 ;
        RECT 15.215 2.18 15.985 2.38 ;
        RECT 15.215 3.02 15.985 3.22 ;
        RECT 15.695 0.5 16.465 0.7 ;
        RECT 15.695 1.34 16.465 1.54 ;
        RECT 15.695 1.76 16.465 1.96 ;
        RECT 15.695 2.18 16.465 2.38 ;
        RECT 15.695 3.02 16.465 3.22 ;
        RECT 16.175 0.5 16.945 0.7 ;
        RECT 16.175 1.34 16.945 1.54 ;
        RECT 16.175 1.76 16.945 1.96 ;
        RECT 16.175 2.18 16.945 2.38 ;
        RECT 16.175 3.02 16.945 3.22 ;
        RECT 16.655 0.5 17.425 0.7 ;
        RECT 16.655 1.34 17.425 1.54 ;
        RECT 16.655 1.76 17.425 1.96 ;
        RECT 16.655 2.18 17.425 2.38 ;
        RECT 16.655 3.02 17.425 3.22 ;
        RECT 17.135 0.5 17.905 0.7 ;
        RECT 17.135 1.34 17.905 1.54 ;
        RECT 17.135 1.76 17.905 1.96 ;
        RECT 17.135 2.18 17.905 2.38 ;
        RECT 17.135 3.02 17.905 3.22 ;
        RECT 17.615 0.5 18.385 0.7 ;
        RECT 17.615 1.34 18.385 1.54 ;
        RECT 17.615 1.76 18.385 1.96 ;
        RECT 17.615 2.18 18.385 2.38 ;
        RECT 17.615 3.02 18.385 3.22 ;
        RECT 18.095 0.5 18.865 0.7 ;
        RECT 18.095 1.34 18.865 1.54 ;
        RECT 18.095 1.76 18.865 1.96 ;
        RECT 18.095 2.18 18.865 2.38 ;
        RECT 18.095 3.02 18.865 3.22 ;
        RECT 18.575 0.5 19.345 0.7 ;
        RECT 18.575 1.34 19.345 1.54 ;
        RECT 18.575 1.76 19.345 1.96 ;
        RECT 18.575 2.18 19.345 2.38 ;
        RECT 18.575 3.02 19.345 3.22 ;
        RECT 19.055 0.5 19.825 0.7 ;
        RECT 19.055 1.34 19.825 1.54 ;
        RECT 19.055 1.76 19.825 1.96 ;
        RECT 19.055 2.18 19.825 2.38 ;
        RECT 19.055 3.02 19.825 3.22 ;
        RECT 19.535 0.5 20.305 0.7 ;
        RECT 19.535 1.34 20.305 1.54 ;
        RECT 19.535 1.76 20.305 1.96 ;
        RECT 19.535 2.18 20.305 2.38 ;
        RECT 19.535 3.02 20.305 3.22 ;
        RECT 20.015 0.5 20.785 0.7 ;
        RECT 20.015 1.34 20.785 1.54 ;
        RECT 20.015 1.76 20.785 1.96 ;
        RECT 20.015 2.18 20.785 2.38 ;
        RECT 20.015 3.02 20.785 3.22 ;
        RECT 20.495 0.5 21.265 0.7 ;
        RECT 20.495 1.34 21.265 1.54 ;
        RECT 20.495 1.76 21.265 1.96 ;
        RECT 20.495 2.18 21.265 2.38 ;
        RECT 20.495 3.02 21.265 3.22 ;
        RECT 20.975 0.5 21.745 0.7 ;
        RECT 20.975 1.34 21.745 1.54 ;
        RECT 20.975 1.76 21.745 1.96 ;
        RECT 20.975 2.18 21.745 2.38 ;
        RECT 20.975 3.02 21.745 3.22 ;
        RECT 21.455 0.5 22.225 0.7 ;
        RECT 21.455 1.34 22.225 1.54 ;
        RECT 21.455 1.76 22.225 1.96 ;
        RECT 21.455 2.18 22.225 2.38 ;
        RECT 21.455 3.02 22.225 3.22 ;
        RECT 21.935 0.5 22.705 0.7 ;
        RECT 21.935 1.34 22.705 1.54 ;
        RECT 21.935 1.76 22.705 1.96 ;
        RECT 21.935 2.18 22.705 2.38 ;
        RECT 21.935 3.02 22.705 3.22 ;
        RECT 22.415 0.5 23.185 0.7 ;
        RECT 22.415 1.34 23.185 1.54 ;
        RECT 22.415 1.76 23.185 1.96 ;
        RECT 22.415 2.18 23.185 2.38 ;
        RECT 22.415 3.02 23.185 3.22 ;
        RECT 22.895 0.5 23.665 0.7 ;
        RECT 22.895 1.34 23.665 1.54 ;
        RECT 22.895 1.76 23.665 1.96 ;
        RECT 22.895 2.18 23.665 2.38 ;
        RECT 22.895 3.02 23.665 3.22 ;
        RECT 23.375 0.5 24.145 0.7 ;
        RECT 23.375 1.34 24.145 1.54 ;
        RECT 23.375 1.76 24.145 1.96 ;
        RECT 23.375 2.18 24.145 2.38 ;
        RECT 23.375 3.02 24.145 3.22 ;
        RECT 23.855 0.5 24.625 0.7 ;
        RECT 23.855 1.34 24.625 1.54 ;
        RECT 23.855 1.76 24.625 1.96 ;
        RECT 23.855 2.18 24.625 2.38 ;
        RECT 23.855 3.02 24.625 3.22 ;
        RECT 24.335 0.5 25.105 0.7 ;
        RECT 24.335 1.34 25.105 1.54 ;
        RECT 24.335 1.76 25.105 1.96 ;
        RECT 24.335 2.18 25.105 2.38 ;
        RECT 24.335 3.02 25.105 3.22 ;
        RECT 24.815 0.5 25.585 0.7 ;
        RECT 24.815 1.34 25.585 1.54 ;
        RECT 24.815 1.76 25.585 1.96 ;
        RECT 24.815 2.18 25.585 2.38 ;
        RECT 24.815 3.02 25.585 3.22 ;
        RECT 25.295 0.5 26.065 0.7 ;
        RECT 25.295 1.34 26.065 1.54 ;
        RECT 25.295 1.76 26.065 1.96 ;
        RECT 25.295 2.18 26.065 2.38 ;
        RECT 25.295 3.02 26.065 3.22 ;
        RECT 25.775 0.5 26.545 0.7 ;
        RECT 25.775 1.34 26.545 1.54 ;
        RECT 25.775 1.76 26.545 1.96 ;
        RECT 25.775 2.18 26.545 2.38 ;
        RECT 25.775 3.02 26.545 3.22 ;
        RECT 26.255 0.5 27.025 0.7 ;
        RECT 26.255 1.34 27.025 1.54 ;
        RECT 26.255 1.76 27.025 1.96 ;
        RECT 26.255 2.18 27.025 2.38 ;
        RECT 26.255 3.02 27.025 3.22 ;
        RECT 26.735 0.5 27.505 0.7 ;
        RECT 26.735 1.34 27.505 1.54 ;
        RECT 26.735 1.76 27.505 1.96 ;
        RECT 26.735 2.18 27.505 2.38 ;
        RECT 26.735 3.02 27.505 3.22 ;
        RECT 27.215 0.5 27.985 0.7 ;
        RECT 27.215 1.34 27.985 1.54 ;
        RECT 27.215 1.76 27.985 1.96 ;
        RECT 27.215 2.18 27.985 2.38 ;
        RECT 27.215 3.02 27.985 3.22 ;
        RECT 27.695 0.5 28.465 0.7 ;
        RECT 27.695 1.34 28.465 1.54 ;
        RECT 27.695 1.76 28.465 1.96 ;
        RECT 27.695 2.18 28.465 2.38 ;
        RECT 27.695 3.02 28.465 3.22 ;
        RECT 28.175 0.5 28.945 0.7 ;
        RECT 28.175 1.34 28.945 1.54 ;
        RECT 28.175 1.76 28.945 1.96 ;
        RECT 28.175 2.18 28.945 2.38 ;
        RECT 28.175 3.02 28.945 3.22 ;
        RECT 28.655 0.5 29.425 0.7 ;
        RECT 28.655 1.34 29.425 1.54 ;
        RECT 28.655 1.76 29.425 1.96 ;
        RECT 28.655 2.18 29.425 2.38 ;
        RECT 28.655 3.02 29.425 3.22 ;
        RECT 29.135 0.5 29.905 0.7 ;
        RECT 29.135 1.34 29.905 1.54 ;
        RECT 29.135 1.76 29.905 1.96 ;
        RECT 29.135 2.18 29.905 2.38 ;
        RECT 29.135 3.02 29.905 3.22 ;
        RECT 29.615 0.5 30.385 0.7 ;
        RECT 29.615 1.34 30.385 1.54 ;
        RECT 29.615 1.76 30.385 1.96 ;
        RECT 29.615 2.18 30.385 2.38 ;
        RECT 29.615 3.02 30.385 3.22 ;
        RECT 30.095 0.5 30.865 0.7 ;
        RECT 30.095 1.34 30.865 1.54 ;
        RECT 30.095 1.76 30.865 1.96 ;
        RECT 30.095 2.18 30.865 2.38 ;
        RECT 30.095 3.02 30.865 3.22 ;
        RECT 30.575 0.5 31.345 0.7 ;
        RECT 30.575 1.34 31.345 1.54 ;
        RECT 30.575 1.76 31.345 1.96 ;
        RECT 30.575 2.18 31.345 2.38 ;
        RECT 30.575 3.02 31.345 3.22 ;
        RECT 31.055 0.5 31.825 0.7 ;
        RECT 31.055 1.34 31.825 1.54 ;
        RECT 31.055 1.76 31.825 1.96 ;
        RECT 31.055 2.18 31.825 2.38 ;
        RECT 31.055 3.02 31.825 3.22 ;
        RECT 31.535 1.34 32.305 1.54 ;
        RECT 31.535 1.76 32.305 1.96 ;
        RECT 31.535 2.18 32.305 2.38 ;
        RECT 31.535 3.02 32.305 3.22 ;
        RECT 32.015 0.92 32.785 1.12 ;
        RECT 32.015 1.34 32.785 1.54 ;
        RECT 32.015 1.76 32.785 1.96 ;
        RECT 32.015 2.18 32.785 2.38 ;
        RECT 32.015 3.02 32.785 3.22 ;
        RECT 32.495 0.92 33.265 1.12 ;
        RECT 32.495 1.34 33.265 1.54 ;
        RECT 32.495 1.76 33.265 1.96 ;
        RECT 32.495 2.18 33.265 2.38 ;
        RECT 32.495 3.02 33.265 3.22 ;
        RECT 32.975 0.92 33.745 1.12 ;
        RECT 32.975 1.34 33.745 1.54 ;
        RECT 32.975 1.76 33.745 1.96 ;
        RECT 32.975 2.18 33.745 2.38 ;
        RECT 32.975 3.02 33.745 3.22 ;
        RECT 33.455 0.92 34.225 1.12 ;
        RECT 33.455 1.34 34.225 1.54 ;
        RECT 33.455 1.76 34.225 1.96 ;
        RECT 33.455 2.18 34.225 2.38 ;
        RECT 33.455 3.02 34.225 3.22 ;
        RECT 33.935 0.92 34.705 1.12 ;
        RECT 33.935 1.34 34.705 1.54 ;
        RECT 33.935 1.76 34.705 1.96 ;
        RECT 33.935 2.18 34.705 2.38 ;
        RECT 33.935 3.02 34.705 3.22 ;
        RECT 34.415 0.92 35.185 1.12 ;
        RECT 34.415 1.34 35.185 1.54 ;
        RECT 34.415 1.76 35.185 1.96 ;
        RECT 34.415 2.18 35.185 2.38 ;
        RECT 34.415 3.02 35.185 3.22 ;
        RECT 34.895 0.92 35.665 1.12 ;
        RECT 34.895 1.34 35.665 1.54 ;
        RECT 34.895 1.76 35.665 1.96 ;
        RECT 34.895 2.18 35.665 2.38 ;
        RECT 34.895 3.02 35.665 3.22 ;
        RECT 35.375 0.92 36.145 1.12 ;
        RECT 35.375 1.34 36.145 1.54 ;
        RECT 35.375 1.76 36.145 1.96 ;
        RECT 35.375 2.18 36.145 2.38 ;
        RECT 35.375 3.02 36.145 3.22 ;
        RECT 35.855 0.92 36.625 1.12 ;
        RECT 35.855 1.34 36.625 1.54 ;
        RECT 35.855 1.76 36.625 1.96 ;
        RECT 35.855 2.18 36.625 2.38 ;
        RECT 35.855 3.02 36.625 3.22 ;
        RECT 36.335 0.92 37.105 1.12 ;
        RECT 36.335 1.34 37.105 1.54 ;
        RECT 36.335 1.76 37.105 1.96 ;
        RECT 36.335 2.18 37.105 2.38 ;
        RECT 36.335 3.02 37.105 3.22 ;
        RECT 36.815 0.92 37.585 1.12 ;
        RECT 36.815 1.34 37.585 1.54 ;
        RECT 36.815 1.76 37.585 1.96 ;
        RECT 36.815 2.18 37.585 2.38 ;
        RECT 36.815 3.02 37.585 3.22 ;
        RECT 37.295 0.92 38.065 1.12 ;
        RECT 37.295 1.34 38.065 1.54 ;
        RECT 37.295 1.76 38.065 1.96 ;
        RECT 37.295 2.18 38.065 2.38 ;
        RECT 37.295 3.02 38.065 3.22 ;
        RECT 37.775 0.92 38.545 1.12 ;
        RECT 37.775 1.34 38.545 1.54 ;
        RECT 37.775 1.76 38.545 1.96 ;
        RECT 37.775 2.18 38.545 2.38 ;
        RECT 37.775 3.02 38.545 3.22 ;
        RECT 38.255 0.92 39.025 1.12 ;
        RECT 38.255 1.34 39.025 1.54 ;
        RECT 38.255 1.76 39.025 1.96 ;
        RECT 38.255 2.18 39.025 2.38 ;
        RECT 38.255 3.02 39.025 3.22 ;
        RECT 38.735 0.92 39.505 1.12 ;
        RECT 38.735 1.34 39.505 1.54 ;
        RECT 38.735 1.76 39.505 1.96 ;
        RECT 38.735 2.18 39.505 2.38 ;
        RECT 38.735 3.02 39.505 3.22 ;
        RECT 39.215 0.92 39.985 1.12 ;
        RECT 39.215 1.34 39.985 1.54 ;
        RECT 39.215 1.76 39.985 1.96 ;
        RECT 39.215 2.18 39.985 2.38 ;
        RECT 39.695 1.34 40.465 1.54 ;
        RECT 39.695 1.76 40.465 1.96 ;
        RECT 39.695 2.18 40.465 2.38 ;
        RECT 39.695 2.6 40.465 2.8 ;
        RECT 40.175 1.34 40.945 1.54 ;
        RECT 40.175 1.76 40.945 1.96 ;
        RECT 40.175 2.18 40.945 2.38 ;
        RECT 40.175 2.6 40.945 2.8 ;
        RECT 40.175 3.02 40.945 3.22 ;
        RECT 40.655 1.34 41.425 1.54 ;
        RECT 40.655 1.76 41.425 1.96 ;
        RECT 40.655 2.18 41.425 2.38 ;
        RECT 40.655 2.6 41.425 2.8 ;
        RECT 40.655 3.02 41.425 3.22 ;
        RECT 41.135 1.34 41.905 1.54 ;
        RECT 41.135 1.76 41.905 1.96 ;
        RECT 41.135 2.18 41.905 2.38 ;
        RECT 41.135 2.6 41.905 2.8 ;
        RECT 41.135 3.02 41.905 3.22 ;
        RECT 41.615 0.92 42.385 1.12 ;
        RECT 41.615 1.34 42.385 1.54 ;
        RECT 41.615 1.76 42.385 1.96 ;
        RECT 41.615 2.18 42.385 2.38 ;
        RECT 41.615 2.6 42.385 2.8 ;
        RECT 41.615 3.02 42.385 3.22 ;
        RECT 42.095 0.5 42.865 0.7 ;
        RECT 42.095 0.92 42.865 1.12 ;
        RECT 42.095 1.34 42.865 1.54 ;
        RECT 42.095 1.76 42.865 1.96 ;
        RECT 42.095 2.6 42.865 2.8 ;
        RECT 42.095 3.02 42.865 3.22 ;
        RECT 42.575 0.5 43.345 0.7 ;
        RECT 42.575 0.92 43.345 1.12 ;
        RECT 42.575 1.34 43.345 1.54 ;
        RECT 42.575 1.76 43.345 1.96 ;
        RECT 42.575 2.6 43.345 2.8 ;
        RECT 42.575 3.02 43.345 3.22 ;
        RECT 43.055 0.5 43.825 0.7 ;
        RECT 43.055 0.92 43.825 1.12 ;
        RECT 43.055 1.34 43.825 1.54 ;
        RECT 43.055 1.76 43.825 1.96 ;
        RECT 43.055 2.6 43.825 2.8 ;
        RECT 43.055 3.02 43.825 3.22 ;
        RECT 43.535 0.5 44.305 0.7 ;
        RECT 43.535 0.92 44.305 1.12 ;
        RECT 43.535 1.34 44.305 1.54 ;
        RECT 43.535 1.76 44.305 1.96 ;
        RECT 43.535 2.6 44.305 2.8 ;
        RECT 43.535 3.02 44.305 3.22 ;
        RECT 44.015 0.5 44.785 0.7 ;
        RECT 44.015 0.92 44.785 1.12 ;
        RECT 44.015 1.34 44.785 1.54 ;
        RECT 44.015 1.76 44.785 1.96 ;
        RECT 44.015 2.6 44.785 2.8 ;
        RECT 44.015 3.02 44.785 3.22 ;
        RECT 44.495 0.5 45.265 0.7 ;
        RECT 44.495 0.92 45.265 1.12 ;
        RECT 44.495 1.34 45.265 1.54 ;
        RECT 44.495 1.76 45.265 1.96 ;
        RECT 44.495 2.6 45.265 2.8 ;
        RECT 44.495 3.02 45.265 3.22 ;
        RECT 44.975 0.5 45.745 0.7 ;
        RECT 44.975 0.92 45.745 1.12 ;
        RECT 44.975 1.34 45.745 1.54 ;
        RECT 44.975 1.76 45.745 1.96 ;
        RECT 44.975 2.6 45.745 2.8 ;
        RECT 44.975 3.02 45.745 3.22 ;
        RECT 45.455 0.5 46.225 0.7 ;
        RECT 45.455 0.92 46.225 1.12 ;
        RECT 45.455 1.34 46.225 1.54 ;
        RECT 45.455 1.76 46.225 1.96 ;
        RECT 45.455 2.6 46.225 2.8 ;
        RECT 45.455 3.02 46.225 3.22 ;
        RECT 45.935 0.5 46.705 0.7 ;
        RECT 45.935 0.92 46.705 1.12 ;
        RECT 45.935 1.34 46.705 1.54 ;
        RECT 45.935 1.76 46.705 1.96 ;
        RECT 45.935 2.6 46.705 2.8 ;
        RECT 45.935 3.02 46.705 3.22 ;
        RECT 46.415 0.5 47.185 0.7 ;
        RECT 46.415 0.92 47.185 1.12 ;
        RECT 46.415 1.34 47.185 1.54 ;
        RECT 46.415 1.76 47.185 1.96 ;
        RECT 46.415 2.6 47.185 2.8 ;
        RECT 46.415 3.02 47.185 3.22 ;
        RECT 46.895 0.5 47.665 0.7 ;
        RECT 46.895 0.92 47.665 1.12 ;
        RECT 46.895 1.34 47.665 1.54 ;
        RECT 46.895 2.6 47.665 2.8 ;
        RECT 46.895 3.02 47.665 3.22 ;
        RECT 47.375 0.5 48.145 0.7 ;
        RECT 47.375 0.92 48.145 1.12 ;
        RECT 47.375 1.34 48.145 1.54 ;
        RECT 47.375 2.6 48.145 2.8 ;
        RECT 47.375 3.02 48.145 3.22 ;
        RECT 47.855 0.5 48.625 0.7 ;
        RECT 47.855 0.92 48.625 1.12 ;
        RECT 47.855 1.76 48.625 1.96 ;
        RECT 47.855 2.6 48.625 2.8 ;
        RECT 47.855 3.02 48.625 3.22 ;
        RECT 48.335 0.5 49.105 0.7 ;
        RECT 48.335 0.92 49.105 1.12 ;
        RECT 48.335 1.76 49.105 1.96 ;
        RECT 48.335 2.6 49.105 2.8 ;
        RECT 48.335 3.02 49.105 3.22 ;
        RECT 48.815 0.5 49.585 0.7 ;
        RECT 48.815 0.92 49.585 1.12 ;
        RECT 48.815 1.76 49.585 1.96 ;
        RECT 48.815 2.6 49.585 2.8 ;
        RECT 48.815 3.02 49.585 3.22 ;
        RECT 49.295 0.5 50.065 0.7 ;
        RECT 49.295 0.92 50.065 1.12 ;
        RECT 49.295 1.76 50.065 1.96 ;
        RECT 49.295 2.6 50.065 2.8 ;
        RECT 49.295 3.02 50.065 3.22 ;
        RECT 49.775 0.5 50.545 0.7 ;
        RECT 49.775 0.92 50.545 1.12 ;
        RECT 49.775 1.76 50.545 1.96 ;
        RECT 49.775 2.6 50.545 2.8 ;
        RECT 49.775 3.02 50.545 3.22 ;
        RECT 50.255 0.5 51.025 0.7 ;
        RECT 50.255 0.92 51.025 1.12 ;
        RECT 50.255 1.76 51.025 1.96 ;
        RECT 50.255 2.6 51.025 2.8 ;
        RECT 50.255 3.02 51.025 3.22 ;
        RECT 50.735 0.5 51.505 0.7 ;
        RECT 50.735 0.92 51.505 1.12 ;
        RECT 50.735 1.76 51.505 1.96 ;
        RECT 50.735 2.6 51.505 2.8 ;
        RECT 50.735 3.02 51.505 3.22 ;
        RECT 51.215 0.5 51.985 0.7 ;
        RECT 51.215 0.92 51.985 1.12 ;
        RECT 51.215 1.76 51.985 1.96 ;
        RECT 51.215 2.6 51.985 2.8 ;
        RECT 51.215 3.02 51.985 3.22 ;
        RECT 51.695 0.92 52.465 1.12 ;
        RECT 51.695 1.76 52.465 1.96 ;
        RECT 51.695 2.6 52.465 2.8 ;
        RECT 51.695 3.02 52.465 3.22 ;
        RECT 52.175 0.92 52.945 1.12 ;
        RECT 52.175 1.76 52.945 1.96 ;
        RECT 52.175 2.6 52.945 2.8 ;
        RECT 52.175 3.02 52.945 3.22 ;
        RECT 52.655 0.92 53.425 1.12 ;
        RECT 52.655 1.76 53.425 1.96 ;
        RECT 52.655 2.6 53.425 2.8 ;
        RECT 52.655 3.02 53.425 3.22 ;
        RECT 53.135 0.5 53.905 0.7 ;
        RECT 53.135 0.92 53.905 1.12 ;
        RECT 53.135 1.76 53.905 1.96 ;
        RECT 53.135 2.18 53.905 2.38 ;
        RECT 53.135 2.6 53.905 2.8 ;
        RECT 53.135 3.02 53.905 3.22 ;
        RECT 53.615 0.5 54.385 0.7 ;
        RECT 53.615 0.92 54.385 1.12 ;
        RECT 53.615 1.34 54.385 1.54 ;
        RECT 53.615 1.76 54.385 1.96 ;
        RECT 53.615 2.6 54.385 2.8 ;
        RECT 53.615 3.02 54.385 3.22 ;
        RECT 54.095 0.92 54.865 1.12 ;
        RECT 54.095 1.34 54.865 1.54 ;
        RECT 54.095 1.76 54.865 1.96 ;
        RECT 54.095 2.6 54.865 2.8 ;
        RECT 54.095 3.02 54.865 3.22 ;
        RECT 54.575 0.92 55.345 1.12 ;
        RECT 54.575 1.34 55.345 1.54 ;
        RECT 54.575 1.76 55.345 1.96 ;
        RECT 54.575 2.6 55.345 2.8 ;
        RECT 54.575 3.02 55.345 3.22 ;
        RECT 55.055 0.92 55.825 1.12 ;
        RECT 55.055 1.34 55.825 1.54 ;
        RECT 55.055 1.76 55.825 1.96 ;
        RECT 55.055 2.18 55.825 2.38 ;
        RECT 55.055 2.6 55.825 2.8 ;
        RECT 55.535 0.92 56.305 1.12 ;
        RECT 55.535 1.34 56.305 1.54 ;
        RECT 55.535 2.18 56.305 2.38 ;
        RECT 55.535 2.6 56.305 2.8 ;
        RECT 56.015 0.92 56.785 1.12 ;
        RECT 56.015 1.34 56.785 1.54 ;
        RECT 56.015 2.18 56.785 2.38 ;
        RECT 56.015 2.6 56.785 2.8 ;
        RECT 56.495 1.34 57.265 1.54 ;
        RECT 56.495 2.18 57.265 2.38 ;
        RECT 56.495 2.6 57.265 2.8 ;
        RECT 56.975 2.18 57.745 2.38 ;
        RECT 56.975 2.6 57.745 2.8 ;
        RECT 56.975 3.02 57.745 3.22 ;
        RECT 57.455 2.18 58.225 2.38 ;
        RECT 57.455 2.6 58.225 2.8 ;
        RECT 57.455 3.02 58.225 3.22 ;
        RECT 57.935 2.18 58.705 2.38 ;
        RECT 57.935 3.02 58.705 3.22 ;
        RECT 58.415 2.18 59.185 2.38 ;
        RECT 58.415 3.02 59.185 3.22 ;
        RECT 58.895 2.18 59.665 2.38 ;
        RECT 58.895 2.6 59.665 2.8 ;
        RECT 58.895 3.02 59.665 3.22 ;
        RECT 59.375 2.18 60.145 2.38 ;
        RECT 59.375 2.6 60.145 2.8 ;
        RECT 59.375 3.02 60.145 3.22 ;
        RECT 59.855 2.18 60.625 2.38 ;
        RECT 59.855 2.6 60.625 2.8 ;
        RECT 60.335 2.18 61.105 2.38 ;
        RECT 60.335 2.6 61.105 2.8 ;
        RECT 60.815 2.18 61.585 2.38 ;
        RECT 60.815 2.6 61.585 2.8 ;
        RECT 61.295 2.6 62.065 2.8 ;
  END
END irb_glitch_1

END LIBRARY
