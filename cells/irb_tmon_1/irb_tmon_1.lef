VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irb_tmon_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN irb_tmon_1 0 0 ;
  SIZE 34.56 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.81 1.285 1.11 2.015 ;
        RECT 0.855 1.295 1.065 2.005 ;
    END
  END EN
  PIN FOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 33.975 0.455 34.185 1.165 ;
        RECT 33.975 0.5 34.185 1.2 ;
        RECT 33.975 0.875 34.185 1.585 ;
        RECT 33.975 1.295 34.185 2.005 ;
        RECT 33.975 1.715 34.185 2.425 ;
        RECT 33.975 2.1 34.185 3.18 ;
        RECT 33.975 2.135 34.185 2.845 ;
        RECT 33.975 2.555 34.185 3.265 ;
    END
  END FOUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 34.56 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 34.56 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.375 0.455 0.585 1.165 ;
        RECT 0.375 0.5 0.585 1.2 ;
        RECT 0.375 0.875 0.585 1.165 ;
        RECT 0.375 2.1 0.585 3.78 ;
        RECT 0.375 2.135 0.585 2.845 ;
        RECT 0.375 2.555 0.585 3.265 ;
        RECT 1.335 0.455 1.545 1.165 ;
        RECT 1.335 0.5 1.545 1.2 ;
        RECT 1.335 2.1 1.545 3.18 ;
        RECT 1.335 2.135 1.545 2.425 ;
        RECT 1.335 2.135 1.545 2.845 ;
        RECT 1.335 2.555 1.545 3.265 ;
        RECT 1.77 1.285 2.07 2.015 ;
        RECT 1.815 1.295 2.025 1.585 ;
        RECT 1.815 1.295 2.025 2.005 ;
        RECT 2.295 0 2.505 1.2 ;
        RECT 2.295 0.455 2.505 1.165 ;
        RECT 2.295 2.1 2.505 3.78 ;
        RECT 2.295 2.135 2.505 2.845 ;
        RECT 2.295 2.555 2.505 3.265 ;
        RECT 2.73 1.285 3.03 2.015 ;
        RECT 2.775 0.875 2.985 1.165 ;
        RECT 2.775 0.875 2.985 1.585 ;
        RECT 2.775 1.295 2.985 2.005 ;
        RECT 2.775 1.715 2.985 2.425 ;
        RECT 2.775 2.135 2.985 2.425 ;
        RECT 3.255 0.455 3.465 1.165 ;
        RECT 3.255 0.5 3.465 1.2 ;
        RECT 3.255 0.875 3.465 1.585 ;
        RECT 3.255 1.295 3.465 2.005 ;
        RECT 3.255 1.715 3.465 2.005 ;
        RECT 3.255 1.715 3.465 2.425 ;
        RECT 3.255 2.1 3.465 3.18 ;
        RECT 3.255 2.135 3.465 2.845 ;
        RECT 3.255 2.555 3.465 3.265 ;
        RECT 4.215 0 4.425 1.2 ;
        RECT 4.215 0.455 4.425 1.165 ;
        RECT 4.215 2.1 4.425 3.78 ;
        RECT 4.215 2.135 4.425 2.845 ;
        RECT 4.215 2.555 4.425 3.265 ;
        RECT 4.65 1.285 4.95 2.015 ;
        RECT 4.695 1.295 4.905 2.005 ;
        RECT 4.695 1.715 4.905 2.005 ;
        RECT 5.175 0.455 5.385 1.165 ;
        RECT 5.175 0.5 5.385 1.2 ;
        RECT 5.175 0.875 5.385 1.165 ;
        RECT 5.175 0.875 5.385 1.585 ;
        RECT 5.175 1.295 5.385 2.005 ;
        RECT 5.175 1.715 5.385 2.425 ;
        RECT 5.175 2.1 5.385 3.18 ;
        RECT 5.175 2.135 5.385 2.845 ;
        RECT 5.175 2.555 5.385 3.265 ;
        RECT 6.135 0 6.345 1.2 ;
        RECT 6.135 0.455 6.345 1.165 ;
        RECT 6.135 2.1 6.345 3.78 ;
        RECT 6.135 2.135 6.345 2.845 ;
        RECT 6.135 2.555 6.345 3.265 ;
        RECT 6.57 1.285 6.87 2.015 ;
        RECT 6.615 0.875 6.825 1.165 ;
        RECT 6.615 0.875 6.825 1.585 ;
        RECT 6.615 1.295 6.825 2.005 ;
        RECT 7.095 0.455 7.305 1.165 ;
        RECT 7.095 0.5 7.305 1.2 ;
        RECT 7.095 0.875 7.305 1.585 ;
        RECT 7.095 1.295 7.305 2.005 ;
        RECT 7.095 1.715 7.305 2.005 ;
        RECT 7.095 1.715 7.305 2.425 ;
        RECT 7.095 2.1 7.305 3.18 ;
        RECT 7.095 2.135 7.305 2.845 ;
        RECT 7.095 2.555 7.305 3.265 ;
        RECT 8.055 0 8.265 1.2 ;
        RECT 8.055 0.455 8.265 1.165 ;
        RECT 8.055 2.1 8.265 3.78 ;
        RECT 8.055 2.135 8.265 2.845 ;
        RECT 8.055 2.555 8.265 3.265 ;
        RECT 8.49 1.285 8.79 2.015 ;
        RECT 8.535 1.295 8.745 2.005 ;
        RECT 8.535 1.715 8.745 2.005 ;
        RECT 9.015 0.455 9.225 1.165 ;
        RECT 9.015 0.5 9.225 1.2 ;
        RECT 9.015 0.875 9.225 1.585 ;
        RECT 9.015 1.295 9.225 2.005 ;
        RECT 9.015 1.715 9.225 2.425 ;
        RECT 9.015 2.1 9.225 3.18 ;
        RECT 9.015 2.135 9.225 2.425 ;
        RECT 9.015 2.135 9.225 2.845 ;
        RECT 9.015 2.555 9.225 3.265 ;
        RECT 9.975 0 10.185 1.2 ;
        RECT 9.975 0.455 10.185 1.165 ;
        RECT 9.975 2.1 10.185 3.78 ;
        RECT 9.975 2.135 10.185 2.845 ;
        RECT 9.975 2.555 10.185 3.265 ;
        RECT 10.41 1.285 10.71 2.015 ;
        RECT 10.455 1.295 10.665 2.005 ;
        RECT 10.455 1.715 10.665 2.425 ;
        RECT 10.455 2.135 10.665 2.425 ;
        RECT 10.935 0.455 11.145 1.165 ;
        RECT 10.935 0.5 11.145 1.2 ;
        RECT 10.935 0.875 11.145 1.585 ;
        RECT 10.935 1.295 11.145 2.005 ;
        RECT 10.935 1.715 11.145 2.005 ;
        RECT 10.935 1.715 11.145 2.425 ;
        RECT 10.935 2.1 11.145 3.18 ;
        RECT 10.935 2.135 11.145 2.845 ;
        RECT 10.935 2.555 11.145 3.265 ;
        RECT 11.895 0 12.105 1.2 ;
        RECT 11.895 0.455 12.105 1.165 ;
        RECT 11.895 2.1 12.105 3.78 ;
        RECT 11.895 2.135 12.105 2.845 ;
        RECT 11.895 2.555 12.105 3.265 ;
        RECT 12.33 1.285 12.63 2.015 ;
        RECT 12.375 1.295 12.585 2.005 ;
        RECT 12.375 1.715 12.585 2.005 ;
        RECT 12.855 0.455 13.065 1.165 ;
        RECT 12.855 0.5 13.065 1.2 ;
        RECT 12.855 0.875 13.065 1.585 ;
        RECT 12.855 1.295 13.065 1.585 ;
        RECT 12.855 1.295 13.065 2.005 ;
        RECT 12.855 1.715 13.065 2.425 ;
        RECT 12.855 2.1 13.065 3.18 ;
        RECT 12.855 2.135 13.065 2.845 ;
        RECT 12.855 2.555 13.065 3.265 ;
        RECT 13.815 0 14.025 1.2 ;
        RECT 13.815 0.455 14.025 1.165 ;
        RECT 13.815 2.1 14.025 3.78 ;
        RECT 13.815 2.135 14.025 2.845 ;
        RECT 13.815 2.555 14.025 3.265 ;
        RECT 14.25 1.285 14.55 2.015 ;
        RECT 14.295 1.295 14.505 1.585 ;
        RECT 14.295 1.295 14.505 2.005 ;
        RECT 14.775 0.455 14.985 1.165 ;
        RECT 14.775 0.5 14.985 1.2 ;
        RECT 14.775 0.875 14.985 1.585 ;
        RECT 14.775 1.295 14.985 2.005 ;
        RECT 14.775 1.715 14.985 2.005 ;
        RECT 14.775 1.715 14.985 2.425 ;
        RECT 14.775 2.1 14.985 3.18 ;
        RECT 14.775 2.135 14.985 2.845 ;
        RECT 14.775 2.555 14.985 3.265 ;
        RECT 15.735 0 15.945 1.2 ;
        RECT 15.735 0.455 15.945 1.165 ;
        RECT 15.735 2.1 15.945 3.78 ;
        RECT 15.735 2.135 15.945 2.845 ;
        RECT 15.735 2.555 15.945 3.265 ;
        RECT 16.17 1.285 16.47 2.015 ;
        RECT 16.215 1.295 16.425 2.005 ;
        RECT 16.215 1.715 16.425 2.005 ;
        RECT 16.695 0.455 16.905 1.165 ;
        RECT 16.695 0.5 16.905 1.2 ;
        RECT 16.695 0.875 16.905 1.585 ;
        RECT 16.695 1.295 16.905 2.005 ;
        RECT 16.695 1.715 16.905 2.425 ;
        RECT 16.695 2.1 16.905 3.18 ;
        RECT 16.695 2.135 16.905 2.425 ;
        RECT 16.695 2.135 16.905 2.845 ;
        RECT 16.695 2.555 16.905 3.265 ;
        RECT 17.655 0.455 17.865 1.165 ;
        RECT 17.655 0.5 17.865 1.2 ;
        RECT 17.655 0.875 17.865 1.585 ;
        RECT 17.655 1.295 17.865 2.005 ;
        RECT 17.655 1.715 17.865 2.425 ;
        RECT 17.655 2.1 17.865 3.18 ;
        RECT 17.655 2.135 17.865 2.845 ;
        RECT 17.655 2.555 17.865 2.845 ;
        RECT 17.655 2.555 17.865 3.265 ;
        RECT 18.09 1.285 18.39 2.015 ;
        RECT 18.135 1.295 18.345 2.005 ;
        RECT 18.135 1.715 18.345 2.005 ;
        RECT 18.615 0.455 18.825 1.165 ;
        RECT 18.615 0.5 18.825 1.2 ;
        RECT 18.615 0.875 18.825 1.165 ;
        RECT 18.615 2.1 18.825 3.18 ;
        RECT 18.615 2.135 18.825 2.845 ;
        RECT 18.615 2.555 18.825 3.265 ;
        RECT 18.615 2.975 18.825 3.265 ;
        RECT 19.575 0 19.785 1.2 ;
        RECT 19.575 0.455 19.785 1.165 ;
        RECT 19.575 2.1 19.785 3.78 ;
        RECT 19.575 2.135 19.785 2.845 ;
        RECT 19.575 2.555 19.785 3.265 ;
        RECT 20.01 1.285 20.31 2.015 ;
        RECT 20.055 1.295 20.265 2.005 ;
        RECT 20.055 1.715 20.265 2.425 ;
        RECT 20.055 2.135 20.265 2.845 ;
        RECT 20.055 2.555 20.265 2.845 ;
        RECT 20.535 0.455 20.745 1.165 ;
        RECT 20.535 0.5 20.745 1.2 ;
        RECT 20.535 0.875 20.745 1.585 ;
        RECT 20.535 1.295 20.745 1.585 ;
        RECT 20.535 1.295 20.745 2.005 ;
        RECT 20.535 1.715 20.745 2.425 ;
        RECT 20.535 2.1 20.745 3.18 ;
        RECT 20.535 2.135 20.745 2.845 ;
        RECT 20.535 2.555 20.745 3.265 ;
        RECT 21.495 0 21.705 1.2 ;
        RECT 21.495 0.455 21.705 1.165 ;
        RECT 21.495 2.1 21.705 3.78 ;
        RECT 21.495 2.135 21.705 2.845 ;
        RECT 21.495 2.555 21.705 3.265 ;
        RECT 21.93 1.285 22.23 2.015 ;
        RECT 21.975 1.295 22.185 1.585 ;
        RECT 21.975 1.295 22.185 2.005 ;
        RECT 22.455 0.455 22.665 0.745 ;
        RECT 22.455 0.455 22.665 1.165 ;
        RECT 22.455 0.5 22.665 1.2 ;
        RECT 22.455 0.875 22.665 1.585 ;
        RECT 22.455 1.295 22.665 2.005 ;
        RECT 22.455 1.715 22.665 2.425 ;
        RECT 22.455 2.1 22.665 3.18 ;
        RECT 22.455 2.135 22.665 2.845 ;
        RECT 22.455 2.555 22.665 3.265 ;
        RECT 22.455 2.975 22.665 3.265 ;
        RECT 23.415 0.455 23.625 1.165 ;
        RECT 23.415 0.5 23.625 1.2 ;
        RECT 23.415 0.875 23.625 1.585 ;
        RECT 23.415 1.295 23.625 2.005 ;
        RECT 23.415 1.715 23.625 2.425 ;
        RECT 23.415 2.1 23.625 3.18 ;
        RECT 23.415 2.135 23.625 2.845 ;
        RECT 23.415 2.555 23.625 2.845 ;
        RECT 23.415 2.555 23.625 3.265 ;
        RECT 23.85 1.285 24.15 2.015 ;
        RECT 23.895 1.295 24.105 2.005 ;
        RECT 23.895 1.715 24.105 2.425 ;
        RECT 23.895 2.135 24.105 2.425 ;
        RECT 24.375 0.455 24.585 0.745 ;
        RECT 24.375 0.455 24.585 1.165 ;
        RECT 24.375 0.5 24.585 1.2 ;
        RECT 24.375 2.1 24.585 3.18 ;
        RECT 24.375 2.135 24.585 2.845 ;
        RECT 24.375 2.555 24.585 3.265 ;
        RECT 24.375 2.975 24.585 3.265 ;
        RECT 25.335 0.455 25.545 1.165 ;
        RECT 25.335 0.5 25.545 1.2 ;
        RECT 25.335 0.875 25.545 1.165 ;
        RECT 25.335 0.875 25.545 1.585 ;
        RECT 25.335 1.295 25.545 2.005 ;
        RECT 25.335 1.715 25.545 2.425 ;
        RECT 25.335 2.1 25.545 3.18 ;
        RECT 25.335 2.135 25.545 2.845 ;
        RECT 25.335 2.555 25.545 3.265 ;
        RECT 25.335 2.975 25.545 3.265 ;
        RECT 25.77 1.285 26.07 2.015 ;
        RECT 25.815 1.295 26.025 2.005 ;
        RECT 25.815 1.715 26.025 2.425 ;
        RECT 25.815 2.135 26.025 2.425 ;
        RECT 26.295 0.455 26.505 1.165 ;
        RECT 26.295 0.5 26.505 1.2 ;
        RECT 26.295 0.875 26.505 1.585 ;
        RECT 26.295 1.295 26.505 1.585 ;
        RECT 26.295 2.1 26.505 3.18 ;
        RECT 26.295 2.135 26.505 2.845 ;
        RECT 26.295 2.555 26.505 3.265 ;
        RECT 26.295 2.975 26.505 3.265 ;
        RECT 27.255 0 27.465 1.2 ;
        RECT 27.255 0.455 27.465 1.165 ;
        RECT 27.255 2.1 27.465 3.78 ;
        RECT 27.255 2.135 27.465 2.845 ;
        RECT 27.255 2.555 27.465 3.265 ;
        RECT 27.69 1.285 27.99 2.015 ;
        RECT 27.735 0.875 27.945 1.165 ;
        RECT 27.735 0.875 27.945 1.585 ;
        RECT 27.735 1.295 27.945 2.005 ;
        RECT 28.215 0.455 28.425 1.165 ;
        RECT 28.215 0.5 28.425 1.2 ;
        RECT 28.215 0.875 28.425 1.585 ;
        RECT 28.215 1.295 28.425 2.005 ;
        RECT 28.215 1.715 28.425 2.425 ;
        RECT 28.215 2.1 28.425 3.18 ;
        RECT 28.215 2.135 28.425 2.425 ;
        RECT 28.215 2.135 28.425 2.845 ;
        RECT 28.215 2.555 28.425 3.265 ;
        RECT 29.175 0 29.385 1.2 ;
        RECT 29.175 0.455 29.385 1.165 ;
        RECT 29.175 2.1 29.385 3.78 ;
        RECT 29.175 2.135 29.385 2.845 ;
        RECT 29.175 2.555 29.385 3.265 ;
        RECT 29.61 1.285 29.91 2.015 ;
        RECT 29.655 1.295 29.865 2.005 ;
        RECT 29.655 1.715 29.865 2.425 ;
        RECT 29.655 2.135 29.865 2.425 ;
        RECT 30.135 0.455 30.345 0.745 ;
        RECT 30.135 0.455 30.345 1.165 ;
        RECT 30.135 0.5 30.345 1.2 ;
        RECT 30.135 0.875 30.345 1.585 ;
        RECT 30.135 1.295 30.345 2.005 ;
        RECT 30.135 1.715 30.345 2.425 ;
        RECT 30.135 2.1 30.345 3.18 ;
        RECT 30.135 2.135 30.345 2.845 ;
        RECT 30.135 2.555 30.345 3.265 ;
        RECT 30.135 2.975 30.345 3.265 ;
        RECT 30.615 1.295 30.825 1.585 ;
        RECT 30.615 1.295 30.825 2.005 ;
        RECT 30.615 1.715 30.825 2.425 ;
        RECT 30.615 2.135 30.825 2.425 ;
        RECT 31.095 0.455 31.305 1.165 ;
        RECT 31.095 0.5 31.305 1.2 ;
        RECT 31.095 0.875 31.305 1.165 ;
        RECT 31.095 0.875 31.305 1.585 ;
        RECT 31.095 1.295 31.305 2.005 ;
        RECT 31.095 1.715 31.305 2.425 ;
        RECT 31.095 2.1 31.305 3.18 ;
        RECT 31.095 2.135 31.305 2.845 ;
        RECT 31.095 2.555 31.305 3.265 ;
        RECT 31.53 1.285 31.83 2.015 ;
        RECT 31.575 1.295 31.785 2.005 ;
        RECT 31.575 1.715 31.785 2.005 ;
        RECT 32.055 0.455 32.265 0.745 ;
        RECT 32.055 0.455 32.265 1.165 ;
        RECT 32.055 0.5 32.265 1.2 ;
        RECT 32.055 2.1 32.265 3.18 ;
        RECT 32.055 2.135 32.265 2.425 ;
        RECT 32.055 2.135 32.265 2.845 ;
        RECT 32.055 2.555 32.265 3.265 ;
        RECT 33.015 0 33.225 1.2 ;
        RECT 33.015 0.455 33.225 1.165 ;
        RECT 33.015 2.1 33.225 3.78 ;
        RECT 33.015 2.135 33.225 2.845 ;
        RECT 33.015 2.555 33.225 3.265 ;
        RECT 33.45 1.285 33.75 2.015 ;
        RECT 33.495 0.875 33.705 1.165 ;
        RECT 33.495 0.875 33.705 1.585 ;
        RECT 33.495 1.295 33.705 2.005 ;
      LAYER Via1 ;
        RECT 0.385 0.925 0.575 1.115 ;
        RECT 1.345 2.185 1.535 2.375 ;
        RECT 1.825 1.345 2.015 1.535 ;
        RECT 2.785 0.925 2.975 1.115 ;
        RECT 2.785 2.185 2.975 2.375 ;
        RECT 3.265 1.765 3.455 1.955 ;
        RECT 4.705 1.765 4.895 1.955 ;
        RECT 5.185 0.925 5.375 1.115 ;
        RECT 6.625 0.925 6.815 1.115 ;
        RECT 7.105 1.765 7.295 1.955 ;
        RECT 8.545 1.765 8.735 1.955 ;
        RECT 9.025 2.185 9.215 2.375 ;
        RECT 10.465 2.185 10.655 2.375 ;
        RECT 10.945 1.765 11.135 1.955 ;
        RECT 12.385 1.765 12.575 1.955 ;
        RECT 12.865 1.345 13.055 1.535 ;
        RECT 14.305 1.345 14.495 1.535 ;
        RECT 14.785 1.765 14.975 1.955 ;
        RECT 16.225 1.765 16.415 1.955 ;
        RECT 16.705 2.185 16.895 2.375 ;
        RECT 17.665 2.605 17.855 2.795 ;
        RECT 18.145 1.765 18.335 1.955 ;
        RECT 18.625 0.925 18.815 1.115 ;
        RECT 18.625 3.025 18.815 3.215 ;
        RECT 20.065 2.605 20.255 2.795 ;
        RECT 20.545 1.345 20.735 1.535 ;
        RECT 21.985 1.345 22.175 1.535 ;
        RECT 22.465 0.505 22.655 0.695 ;
        RECT 22.465 3.025 22.655 3.215 ;
        RECT 23.425 2.605 23.615 2.795 ;
        RECT 23.905 2.185 24.095 2.375 ;
        RECT 24.385 0.505 24.575 0.695 ;
        RECT 24.385 3.025 24.575 3.215 ;
        RECT 25.345 0.925 25.535 1.115 ;
        RECT 25.345 3.025 25.535 3.215 ;
        RECT 25.825 2.185 26.015 2.375 ;
        RECT 26.305 1.345 26.495 1.535 ;
        RECT 26.305 3.025 26.495 3.215 ;
        RECT 27.745 0.925 27.935 1.115 ;
        RECT 28.225 2.185 28.415 2.375 ;
        RECT 29.665 2.185 29.855 2.375 ;
        RECT 30.145 0.505 30.335 0.695 ;
        RECT 30.145 3.025 30.335 3.215 ;
        RECT 30.625 1.345 30.815 1.535 ;
        RECT 30.625 2.185 30.815 2.375 ;
        RECT 31.105 0.925 31.295 1.115 ;
        RECT 31.585 1.765 31.775 1.955 ;
        RECT 32.065 0.505 32.255 0.695 ;
        RECT 32.065 2.185 32.255 2.375 ;
        RECT 33.505 0.925 33.695 1.115 ;
      LAYER Metal2 ;
        RECT 0.335 0.92 1.105 1.12 ;
        RECT 0.815 0.92 1.585 1.12 ;
        RECT 1.295 0.92 2.065 1.12 ;
        RECT 1.295 2.18 2.065 2.38 ;
        RECT 1.775 0.92 2.545 1.12 ;
        RECT 1.775 1.34 2.545 1.54 ;
        RECT 1.775 2.18 2.545 2.38 ;
        RECT 2.255 0.92 3.025 1.12 ;
        RECT 2.255 1.34 3.025 1.54 ;
        RECT 2.255 2.18 3.025 2.38 ;
        RECT 2.735 1.34 3.505 1.54 ;
        RECT 3.215 1.34 3.985 1.54 ;
        RECT 3.215 1.76 3.985 1.96 ;
        RECT 3.695 1.34 4.465 1.54 ;
        RECT 3.695 1.76 4.465 1.96 ;
        RECT 4.175 1.34 4.945 1.54 ;
        RECT 4.175 1.76 4.945 1.96 ;
        RECT 4.655 1.34 5.425 1.54 ;
        RECT 5.135 0.92 5.905 1.12 ;
        RECT 5.135 1.34 5.905 1.54 ;
        RECT 5.615 0.92 6.385 1.12 ;
        RECT 5.615 1.34 6.385 1.54 ;
        RECT 6.095 0.92 6.865 1.12 ;
        RECT 6.095 1.34 6.865 1.54 ;
        RECT 6.575 1.34 7.345 1.54 ;
        RECT 7.055 1.34 7.825 1.54 ;
        RECT 7.055 1.76 7.825 1.96 ;
        RECT 7.535 1.34 8.305 1.54 ;
        RECT 7.535 1.76 8.305 1.96 ;
        RECT 8.015 1.34 8.785 1.54 ;
        RECT 8.015 1.76 8.785 1.96 ;
        RECT 8.495 1.34 9.265 1.54 ;
        RECT 8.975 1.34 9.745 1.54 ;
        RECT 8.975 2.18 9.745 2.38 ;
        RECT 9.455 1.34 10.225 1.54 ;
        RECT 9.455 2.18 10.225 2.38 ;
        RECT 9.935 1.34 10.705 1.54 ;
        RECT 9.935 2.18 10.705 2.38 ;
        RECT 10.415 1.34 11.185 1.54 ;
        RECT 10.895 1.34 11.665 1.54 ;
        RECT 10.895 1.76 11.665 1.96 ;
        RECT 11.375 1.34 12.145 1.54 ;
        RECT 11.375 1.76 12.145 1.96 ;
        RECT 11.855 1.34 12.625 1.54 ;
        RECT 11.855 1.76 12.625 1.96 ;
        RECT 12.335 1.34 13.105 1.54 ;
        RECT 12.815 1.34 13.585 1.54 ;
        RECT 13.295 1.34 14.065 1.54 ;
        RECT 13.775 1.34 14.545 1.54 ;
        RECT 14.735 1.76 15.505 1.96 ;
        RECT 15.215 1.76 15.985 1.96 ;
        RECT 15.695 1.76 16.465 1.96 ;
        RECT 16.175 1.76 16.945 1.96 ;
        RECT 16.655 1.76 17.425 1.96 ;
        RECT 16.655 2.18 17.425 2.38 ;
        RECT 17.135 1.76 17.905 1.96 ;
        RECT 17.135 2.18 17.905 2.38 ;
        RECT 17.615 1.76 18.385 1.96 ;
        RECT 17.615 2.18 18.385 2.38 ;
        RECT 17.615 2.6 18.385 2.8 ;
        RECT 18.095 1.76 18.865 1.96 ;
        RECT 18.095 2.18 18.865 2.38 ;
        RECT 18.095 2.6 18.865 2.8 ;
        RECT 18.575 0.92 19.345 1.12 ;
        RECT 18.575 1.76 19.345 1.96 ;
        RECT 18.575 2.18 19.345 2.38 ;
        RECT 18.575 2.6 19.345 2.8 ;
        RECT 18.575 3.02 19.345 3.22 ;
        RECT 19.055 0.92 19.825 1.12 ;
        RECT 19.055 1.76 19.825 1.96 ;
        RECT 19.055 2.18 19.825 2.38 ;
        RECT 19.055 2.6 19.825 2.8 ;
        RECT 19.055 3.02 19.825 3.22 ;
        RECT 19.535 0.92 20.305 1.12 ;
        RECT 19.535 1.76 20.305 1.96 ;
        RECT 19.535 2.18 20.305 2.38 ;
        RECT 19.535 2.6 20.305 2.8 ;
        RECT 19.535 3.02 20.305 3.22 ;
        RECT 20.015 0.92 20.785 1.12 ;
        RECT 20.015 1.76 20.785 1.96 ;
        RECT 20.015 2.18 20.785 2.38 ;
        RECT 20.015 2.6 20.785 2.8 ;
        RECT 20.015 3.02 20.785 3.22 ;
        RECT 20.495 0.92 21.265 1.12 ;
        RECT 20.495 1.34 21.265 1.54 ;
        RECT 20.495 1.76 21.265 1.96 ;
        RECT 20.495 2.18 21.265 2.38 ;
        RECT 20.495 2.6 21.265 2.8 ;
        RECT 20.495 3.02 21.265 3.22 ;
        RECT 20.975 0.92 21.745 1.12 ;
        RECT 20.975 1.34 21.745 1.54 ;
        RECT 20.975 1.76 21.745 1.96 ;
        RECT 20.975 2.18 21.745 2.38 ;
        RECT 20.975 2.6 21.745 2.8 ;
        RECT 20.975 3.02 21.745 3.22 ;
        RECT 21.455 0.92 22.225 1.12 ;
        RECT 21.455 1.34 22.225 1.54 ;
        RECT 21.455 1.76 22.225 1.96 ;
        RECT 21.455 2.18 22.225 2.38 ;
        RECT 21.455 2.6 22.225 2.8 ;
        RECT 21.455 3.02 22.225 3.22 ;
        RECT 21.935 0.92 22.705 1.12 ;
        RECT 21.935 1.34 22.705 1.54 ;
        RECT 21.935 1.76 22.705 1.96 ;
        RECT 21.935 2.18 22.705 2.38 ;
        RECT 21.935 2.6 22.705 2.8 ;
        RECT 21.935 3.02 22.705 3.22 ;
        RECT 22.415 0.5 23.185 0.7 ;
        RECT 22.415 0.92 23.185 1.12 ;
        RECT 22.415 1.34 23.185 1.54 ;
        RECT 22.415 1.76 23.185 1.96 ;
        RECT 22.415 2.18 23.185 2.38 ;
        RECT 22.415 2.6 23.185 2.8 ;
        RECT 22.895 0.5 23.665 0.7 ;
        RECT 22.895 0.92 23.665 1.12 ;
        RECT 22.895 1.34 23.665 1.54 ;
        RECT 22.895 1.76 23.665 1.96 ;
        RECT 22.895 2.18 23.665 2.38 ;
        RECT 22.895 2.6 23.665 2.8 ;
        RECT 23.375 0.5 24.145 0.7 ;
        RECT 23.375 0.92 24.145 1.12 ;
        RECT 23.375 1.34 24.145 1.54 ;
        RECT 23.375 1.76 24.145 1.96 ;
        RECT 23.375 2.18 24.145 2.38 ;
        RECT 23.855 0.5 24.625 0.7 ;
        RECT 23.855 0.92 24.625 1.12 ;
        RECT 23.855 1.34 24.625 1.54 ;
        RECT 23.855 1.76 24.625 1.96 ;
        RECT 23.855 2.18 24.625 2.38 ;
        RECT 24.335 0.92 25.105 1.12 ;
        RECT 24.335 1.34 25.105 1.54 ;
        RECT 24.335 1.76 25.105 1.96 ;
        RECT 24.335 2.18 25.105 2.38 ;
        RECT 24.335 3.02 25.105 3.22 ;
        RECT 24.815 0.92 25.585 1.12 ;
        RECT 24.815 1.34 25.585 1.54 ;
        RECT 24.815 1.76 25.585 1.96 ;
        RECT 24.815 2.18 25.585 2.38 ;
        RECT 24.815 3.02 25.585 3.22 ;
        RECT 25.295 0.92 26.065 1.12 ;
        RECT 25.295 1.34 26.065 1.54 ;
        RECT 25.295 1.76 26.065 1.96 ;
        RECT 25.295 2.18 26.065 2.38 ;
        RECT 25.775 0.92 26.545 1.12 ;
        RECT 25.775 1.34 26.545 1.54 ;
        RECT 25.775 1.76 26.545 1.96 ;
        RECT 26.255 0.92 27.025 1.12 ;
        RECT 26.255 1.34 27.025 1.54 ;
        RECT 26.255 1.76 27.025 1.96 ;
        RECT 26.255 3.02 27.025 3.22 ;
        RECT 26.735 0.92 27.505 1.12 ;
        RECT 26.735 1.34 27.505 1.54 ;
        RECT 26.735 1.76 27.505 1.96 ;
        RECT 26.735 3.02 27.505 3.22 ;
        RECT 27.215 0.92 27.985 1.12 ;
        RECT 27.215 1.34 27.985 1.54 ;
        RECT 27.215 1.76 27.985 1.96 ;
        RECT 27.215 3.02 27.985 3.22 ;
        RECT 27.695 0.92 28.465 1.12 ;
        RECT 27.695 1.34 28.465 1.54 ;
        RECT 27.695 1.76 28.465 1.96 ;
        RECT 27.695 3.02 28.465 3.22 ;
        RECT 28.175 0.92 28.945 1.12 ;
        RECT 28.175 1.34 28.945 1.54 ;
        RECT 28.175 1.76 28.945 1.96 ;
        RECT 28.175 2.18 28.945 2.38 ;
        RECT 28.175 3.02 28.945 3.22 ;
        RECT 28.655 0.92 29.425 1.12 ;
        RECT 28.655 1.34 29.425 1.54 ;
        RECT 28.655 1.76 29.425 1.96 ;
        RECT 28.655 2.18 29.425 2.38 ;
        RECT 28.655 3.02 29.425 3.22 ;
        RECT 29.135 0.92 29.905 1.12 ;
        RECT 29.135 1.34 29.905 1.54 ;
        RECT 29.135 1.76 29.905 1.96 ;
        RECT 29.135 2.18 29.905 2.38 ;
        RECT 29.135 3.02 29.905 3.22 ;
        RECT 29.615 0.92 30.385 1.12 ;
        RECT 29.615 1.34 30.385 1.54 ;
        RECT 29.615 1.76 30.385 1.96 ;
        RECT 29.615 3.02 30.385 3.22 ;
        RECT 30.095 0.5 30.865 0.7 ;
        RECT 30.095 0.92 30.865 1.12 ;
        RECT 30.095 1.34 30.865 1.54 ;
        RECT 30.095 1.76 30.865 1.96 ;
        RECT 30.575 0.5 31.345 0.7 ;
        RECT 30.575 0.92 31.345 1.12 ;
        RECT 30.575 1.76 31.345 1.96 ;
        RECT 30.575 2.18 31.345 2.38 ;
        RECT 31.055 0.5 31.825 0.7 ;
        RECT 31.055 0.92 31.825 1.12 ;
        RECT 31.055 1.76 31.825 1.96 ;
        RECT 31.055 2.18 31.825 2.38 ;
        RECT 31.535 0.5 32.305 0.7 ;
        RECT 31.535 0.92 32.305 1.12 ;
        RECT 31.535 2.18 32.305 2.38 ;
        RECT 32.015 0.92 32.785 1.12 ;
        RECT 32.495 0.92 33.265 1.12 ;
        RECT 32.975 0.92 33.745 1.12 ;
  END
END irb_tmon_1

END LIBRARY
