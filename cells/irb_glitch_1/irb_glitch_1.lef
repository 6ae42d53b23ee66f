VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irb_glitch_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN irb_glitch_1 0 0 ;
  SIZE 16.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN FLAG
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.735 0.455 15.945 1.165 ;
        RECT 15.735 0.5 15.945 1.2 ;
        RECT 15.735 0.875 15.945 1.585 ;
        RECT 15.735 1.295 15.945 2.005 ;
        RECT 15.735 1.715 15.945 2.425 ;
        RECT 15.735 2.1 15.945 3.18 ;
        RECT 15.735 2.135 15.945 2.845 ;
        RECT 15.735 2.555 15.945 3.265 ;
    END
  END FLAG
  PIN RST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.81 1.285 1.11 2.015 ;
        RECT 0.855 1.295 1.065 1.585 ;
        RECT 0.855 1.295 1.065 2.005 ;
        RECT 6.57 1.285 6.87 1.595 ;
        RECT 6.615 1.295 6.825 1.585 ;
        RECT 12.33 1.285 12.63 1.595 ;
        RECT 12.375 1.295 12.585 1.585 ;
    END
  END RST
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 16.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 16.32 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.375 0 0.585 1.2 ;
        RECT 0.375 0.455 0.585 1.165 ;
        RECT 0.375 2.1 0.585 3.18 ;
        RECT 0.375 2.135 0.585 2.425 ;
        RECT 0.375 2.135 0.585 2.845 ;
        RECT 0.375 2.555 0.585 3.265 ;
        RECT 1.335 0.455 1.545 1.165 ;
        RECT 1.335 0.5 1.545 1.2 ;
        RECT 1.335 0.875 1.545 1.165 ;
        RECT 1.335 1.715 1.545 2.005 ;
        RECT 1.335 1.715 1.545 2.425 ;
        RECT 1.335 2.1 1.545 3.18 ;
        RECT 1.335 2.135 1.545 2.845 ;
        RECT 1.335 2.555 1.545 3.265 ;
        RECT 1.77 1.705 2.07 2.015 ;
        RECT 1.815 0.875 2.025 1.165 ;
        RECT 1.815 0.875 2.025 1.585 ;
        RECT 1.815 1.295 2.025 2.005 ;
        RECT 1.815 1.715 2.025 2.425 ;
        RECT 1.815 2.135 2.025 2.425 ;
        RECT 2.295 0 2.505 1.2 ;
        RECT 2.295 0.455 2.505 1.165 ;
        RECT 2.295 2.1 2.505 3.78 ;
        RECT 2.295 2.135 2.505 2.845 ;
        RECT 2.295 2.555 2.505 3.265 ;
        RECT 2.73 1.285 3.03 2.015 ;
        RECT 2.775 1.295 2.985 2.005 ;
        RECT 2.775 1.715 2.985 2.005 ;
        RECT 3.255 0 3.465 1.2 ;
        RECT 3.255 0.455 3.465 1.165 ;
        RECT 3.255 2.1 3.465 3.18 ;
        RECT 3.255 2.135 3.465 2.425 ;
        RECT 3.255 2.135 3.465 2.845 ;
        RECT 3.255 2.555 3.465 3.265 ;
        RECT 3.69 1.285 3.99 1.595 ;
        RECT 3.735 1.295 3.945 2.005 ;
        RECT 3.735 1.715 3.945 2.005 ;
        RECT 4.215 0 4.425 1.2 ;
        RECT 4.215 0.455 4.425 1.165 ;
        RECT 4.65 1.285 4.95 1.595 ;
        RECT 4.695 1.295 4.905 2.005 ;
        RECT 4.695 1.715 4.905 2.005 ;
        RECT 5.175 0 5.385 1.2 ;
        RECT 5.175 0.455 5.385 1.165 ;
        RECT 5.61 1.285 5.91 1.595 ;
        RECT 5.655 1.295 5.865 2.005 ;
        RECT 5.655 1.715 5.865 2.005 ;
        RECT 6.135 0 6.345 1.2 ;
        RECT 6.135 0.455 6.345 1.165 ;
        RECT 7.095 0.455 7.305 1.165 ;
        RECT 7.095 0.5 7.305 1.2 ;
        RECT 7.095 0.875 7.305 1.165 ;
        RECT 7.095 1.715 7.305 2.005 ;
        RECT 7.095 1.715 7.305 2.425 ;
        RECT 7.095 2.1 7.305 3.18 ;
        RECT 7.095 2.135 7.305 2.845 ;
        RECT 7.095 2.555 7.305 3.265 ;
        RECT 7.53 1.705 7.83 2.015 ;
        RECT 7.575 1.715 7.785 2.425 ;
        RECT 7.575 2.135 7.785 2.845 ;
        RECT 7.575 2.555 7.785 3.265 ;
        RECT 7.575 2.975 7.785 3.78 ;
        RECT 8.055 0 8.265 1.2 ;
        RECT 8.055 0.455 8.265 1.165 ;
        RECT 8.055 2.1 8.265 3.18 ;
        RECT 8.055 2.135 8.265 2.425 ;
        RECT 8.055 2.135 8.265 2.845 ;
        RECT 8.055 2.555 8.265 3.265 ;
        RECT 8.49 1.285 8.79 1.595 ;
        RECT 8.535 0.875 8.745 1.165 ;
        RECT 8.535 0.875 8.745 1.585 ;
        RECT 8.535 1.295 8.745 2.005 ;
        RECT 8.535 1.715 8.745 2.425 ;
        RECT 8.535 2.135 8.745 2.425 ;
        RECT 9.015 0.455 9.225 0.745 ;
        RECT 9.015 0.455 9.225 1.165 ;
        RECT 9.015 0.5 9.225 1.2 ;
        RECT 9.015 2.1 9.225 3.18 ;
        RECT 9.015 2.135 9.225 2.845 ;
        RECT 9.015 2.555 9.225 2.845 ;
        RECT 9.015 2.555 9.225 3.265 ;
        RECT 9.45 1.285 9.75 2.015 ;
        RECT 9.495 1.295 9.705 2.005 ;
        RECT 9.495 1.715 9.705 2.005 ;
        RECT 9.975 0 10.185 1.2 ;
        RECT 9.975 0.455 10.185 1.165 ;
        RECT 9.975 2.1 10.185 3.18 ;
        RECT 9.975 2.135 10.185 2.425 ;
        RECT 9.975 2.135 10.185 2.845 ;
        RECT 9.975 2.555 10.185 3.265 ;
        RECT 10.41 1.285 10.71 1.595 ;
        RECT 10.455 0.875 10.665 1.165 ;
        RECT 10.455 0.875 10.665 1.585 ;
        RECT 10.935 0.455 11.145 0.745 ;
        RECT 10.935 0.455 11.145 1.165 ;
        RECT 10.935 0.5 11.145 1.2 ;
        RECT 10.935 2.1 11.145 3.78 ;
        RECT 10.935 2.135 11.145 2.845 ;
        RECT 10.935 2.555 11.145 3.265 ;
        RECT 11.37 1.705 11.67 2.015 ;
        RECT 11.415 0.875 11.625 1.165 ;
        RECT 11.415 0.875 11.625 1.585 ;
        RECT 11.415 1.295 11.625 2.005 ;
        RECT 11.415 1.715 11.625 2.005 ;
        RECT 11.895 0 12.105 1.2 ;
        RECT 11.895 0.455 12.105 1.165 ;
        RECT 11.895 2.1 12.105 3.18 ;
        RECT 11.895 2.135 12.105 2.845 ;
        RECT 11.895 2.555 12.105 2.845 ;
        RECT 11.895 2.555 12.105 3.265 ;
        RECT 12.855 0.455 13.065 1.165 ;
        RECT 12.855 0.5 13.065 1.2 ;
        RECT 12.855 0.875 13.065 1.165 ;
        RECT 12.855 2.1 13.065 3.78 ;
        RECT 12.855 2.135 13.065 2.845 ;
        RECT 12.855 2.555 13.065 3.265 ;
        RECT 13.29 1.285 13.59 2.015 ;
        RECT 13.335 0.455 13.545 0.745 ;
        RECT 13.335 0.455 13.545 1.165 ;
        RECT 13.335 0.875 13.545 1.585 ;
        RECT 13.335 1.295 13.545 2.005 ;
        RECT 13.335 1.715 13.545 2.425 ;
        RECT 13.335 2.135 13.545 2.425 ;
        RECT 13.815 0 14.025 1.2 ;
        RECT 13.815 0.455 14.025 1.165 ;
        RECT 13.815 1.715 14.025 2.005 ;
        RECT 13.815 1.715 14.025 2.425 ;
        RECT 13.815 2.1 14.025 3.18 ;
        RECT 13.815 2.135 14.025 2.845 ;
        RECT 13.815 2.555 14.025 3.265 ;
        RECT 14.775 0 14.985 1.2 ;
        RECT 14.775 0.455 14.985 1.165 ;
        RECT 14.775 2.1 14.985 3.78 ;
        RECT 14.775 2.135 14.985 2.845 ;
        RECT 14.775 2.555 14.985 3.265 ;
        RECT 15.21 1.285 15.51 2.015 ;
        RECT 15.255 0.455 15.465 0.745 ;
        RECT 15.255 0.455 15.465 1.165 ;
        RECT 15.255 0.875 15.465 1.585 ;
        RECT 15.255 1.295 15.465 2.005 ;
      LAYER Metal2 ;
        RECT 0.335 2.18 1.105 2.38 ;
        RECT 0.815 1.34 1.585 1.54 ;
        RECT 0.815 2.18 1.585 2.38 ;
        RECT 1.295 0.92 2.065 1.12 ;
        RECT 1.295 1.34 2.065 1.54 ;
        RECT 1.295 1.76 2.065 1.96 ;
        RECT 1.295 2.18 2.065 2.38 ;
        RECT 1.775 1.34 2.545 1.54 ;
        RECT 1.775 1.76 2.545 1.96 ;
        RECT 2.255 1.34 3.025 1.54 ;
        RECT 2.255 1.76 3.025 1.96 ;
        RECT 2.735 1.34 3.505 1.54 ;
        RECT 2.735 1.76 3.505 1.96 ;
        RECT 3.215 1.34 3.985 1.54 ;
        RECT 3.215 1.76 3.985 1.96 ;
        RECT 3.215 2.18 3.985 2.38 ;
        RECT 3.695 1.34 4.465 1.54 ;
        RECT 3.695 1.76 4.465 1.96 ;
        RECT 3.695 2.18 4.465 2.38 ;
        RECT 4.175 1.34 4.945 1.54 ;
        RECT 4.175 1.76 4.945 1.96 ;
        RECT 4.175 2.18 4.945 2.38 ;
        RECT 4.655 1.34 5.425 1.54 ;
        RECT 4.655 1.76 5.425 1.96 ;
        RECT 4.655 2.18 5.425 2.38 ;
        RECT 5.135 1.34 5.905 1.54 ;
        RECT 5.135 1.76 5.905 1.96 ;
        RECT 5.135 2.18 5.905 2.38 ;
        RECT 5.615 1.34 6.385 1.54 ;
        RECT 5.615 1.76 6.385 1.96 ;
        RECT 5.615 2.18 6.385 2.38 ;
        RECT 6.095 1.34 6.865 1.54 ;
        RECT 6.095 1.76 6.865 1.96 ;
        RECT 6.095 2.18 6.865 2.38 ;
        RECT 6.575 1.34 7.345 1.54 ;
        RECT 6.575 1.76 7.345 1.96 ;
        RECT 6.575 2.18 7.345 2.38 ;
        RECT 7.055 0.92 7.825 1.12 ;
        RECT 7.055 1.34 7.825 1.54 ;
        RECT 7.055 2.18 7.825 2.38 ;
        RECT 7.535 0.92 8.305 1.12 ;
        RECT 7.535 1.34 8.305 1.54 ;
        RECT 7.535 2.18 8.305 2.38 ;
        RECT 8.015 0.92 8.785 1.12 ;
        RECT 8.015 1.34 8.785 1.54 ;
        RECT 8.015 2.18 8.785 2.38 ;
        RECT 8.495 0.92 9.265 1.12 ;
        RECT 8.495 1.34 9.265 1.54 ;
        RECT 8.975 0.5 9.745 0.7 ;
        RECT 8.975 0.92 9.745 1.12 ;
        RECT 8.975 1.34 9.745 1.54 ;
        RECT 8.975 2.6 9.745 2.8 ;
        RECT 9.455 0.5 10.225 0.7 ;
        RECT 9.455 0.92 10.225 1.12 ;
        RECT 9.455 1.34 10.225 1.54 ;
        RECT 9.455 1.76 10.225 1.96 ;
        RECT 9.455 2.6 10.225 2.8 ;
        RECT 9.935 0.5 10.705 0.7 ;
        RECT 9.935 0.92 10.705 1.12 ;
        RECT 9.935 1.34 10.705 1.54 ;
        RECT 9.935 1.76 10.705 1.96 ;
        RECT 9.935 2.18 10.705 2.38 ;
        RECT 9.935 2.6 10.705 2.8 ;
        RECT 10.415 0.5 11.185 0.7 ;
        RECT 10.415 1.34 11.185 1.54 ;
        RECT 10.415 1.76 11.185 1.96 ;
        RECT 10.415 2.18 11.185 2.38 ;
        RECT 10.415 2.6 11.185 2.8 ;
        RECT 10.895 0.5 11.665 0.7 ;
        RECT 10.895 1.34 11.665 1.54 ;
        RECT 10.895 1.76 11.665 1.96 ;
        RECT 10.895 2.18 11.665 2.38 ;
        RECT 10.895 2.6 11.665 2.8 ;
        RECT 11.375 0.5 12.145 0.7 ;
        RECT 11.375 0.92 12.145 1.12 ;
        RECT 11.375 1.34 12.145 1.54 ;
        RECT 11.375 1.76 12.145 1.96 ;
        RECT 11.375 2.18 12.145 2.38 ;
        RECT 11.375 2.6 12.145 2.8 ;
        RECT 11.855 0.5 12.625 0.7 ;
        RECT 11.855 0.92 12.625 1.12 ;
        RECT 11.855 1.34 12.625 1.54 ;
        RECT 11.855 1.76 12.625 1.96 ;
        RECT 11.855 2.18 12.625 2.38 ;
        RECT 12.335 0.5 13.105 0.7 ;
        RECT 12.335 0.92 13.105 1.12 ;
        RECT 12.335 1.76 13.105 1.96 ;
        RECT 12.335 2.18 13.105 2.38 ;
        RECT 12.815 0.5 13.585 0.7 ;
        RECT 12.815 1.76 13.585 1.96 ;
        RECT 12.815 2.18 13.585 2.38 ;
        RECT 13.295 0.5 14.065 0.7 ;
        RECT 13.295 1.76 14.065 1.96 ;
        RECT 13.775 0.5 14.545 0.7 ;
        RECT 14.255 0.5 15.025 0.7 ;
        RECT 14.735 0.5 15.505 0.7 ;
  END
END irb_glitch_1

END LIBRARY
