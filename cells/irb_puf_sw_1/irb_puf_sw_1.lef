VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irb_puf_sw_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN irb_puf_sw_1 0 0 ;
  SIZE 11.52 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 0.455 2.985 0.745 ;
        RECT 2.775 0.455 2.985 1.165 ;
        RECT 2.775 0.875 2.985 1.585 ;
        RECT 2.775 1.295 2.985 2.005 ;
        RECT 2.775 1.715 2.985 2.425 ;
        RECT 2.775 2.135 2.985 2.845 ;
        RECT 2.775 2.555 2.985 2.845 ;
        RECT 2.775 2.555 2.985 3.265 ;
        RECT 3.255 0.455 3.465 0.745 ;
        RECT 3.255 0.455 3.465 1.165 ;
        RECT 3.255 0.5 3.465 1.2 ;
        RECT 5.175 2.1 5.385 3.18 ;
        RECT 5.175 2.135 5.385 2.845 ;
        RECT 5.175 2.555 5.385 2.845 ;
        RECT 5.175 2.555 5.385 3.265 ;
        RECT 6.135 0.455 6.345 0.745 ;
        RECT 6.135 0.455 6.345 1.165 ;
        RECT 6.135 0.5 6.345 1.2 ;
        RECT 8.055 2.1 8.265 3.18 ;
        RECT 8.055 2.135 8.265 2.845 ;
        RECT 8.055 2.555 8.265 2.845 ;
        RECT 8.055 2.555 8.265 3.265 ;
      LAYER Metal2 ;
        RECT 2.735 0.5 3.505 0.7 ;
        RECT 2.735 2.6 3.505 2.8 ;
        RECT 3.215 0.5 3.985 0.7 ;
        RECT 3.215 2.6 3.985 2.8 ;
        RECT 3.695 0.5 4.465 0.7 ;
        RECT 3.695 2.6 4.465 2.8 ;
        RECT 4.175 0.5 4.945 0.7 ;
        RECT 4.175 2.6 4.945 2.8 ;
        RECT 4.655 0.5 5.425 0.7 ;
        RECT 4.655 2.6 5.425 2.8 ;
        RECT 5.135 0.5 5.905 0.7 ;
        RECT 5.135 2.6 5.905 2.8 ;
        RECT 5.615 0.5 6.385 0.7 ;
        RECT 5.615 2.6 6.385 2.8 ;
        RECT 6.095 0.5 6.865 0.7 ;
        RECT 6.095 2.6 6.865 2.8 ;
        RECT 6.575 0.5 7.345 0.7 ;
        RECT 6.575 2.6 7.345 2.8 ;
        RECT 7.055 0.5 7.825 0.7 ;
        RECT 7.055 2.6 7.825 2.8 ;
        RECT 7.535 2.6 8.305 2.8 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 2.1 3.465 3.18 ;
        RECT 3.255 2.135 3.465 2.845 ;
        RECT 3.255 2.555 3.465 3.265 ;
        RECT 3.255 2.975 3.465 3.265 ;
        RECT 5.175 0.455 5.385 1.165 ;
        RECT 5.175 0.5 5.385 1.2 ;
        RECT 5.175 0.875 5.385 1.165 ;
        RECT 6.135 2.1 6.345 3.18 ;
        RECT 6.135 2.135 6.345 2.845 ;
        RECT 6.135 2.555 6.345 3.265 ;
        RECT 6.135 2.975 6.345 3.265 ;
        RECT 8.055 0.455 8.265 1.165 ;
        RECT 8.055 0.5 8.265 1.2 ;
        RECT 8.055 0.875 8.265 1.165 ;
        RECT 8.535 0.455 8.745 1.165 ;
        RECT 8.535 0.875 8.745 1.165 ;
        RECT 8.535 0.875 8.745 1.585 ;
        RECT 8.535 1.295 8.745 2.005 ;
        RECT 8.535 1.715 8.745 2.425 ;
        RECT 8.535 2.135 8.745 2.845 ;
        RECT 8.535 2.555 8.745 3.265 ;
        RECT 8.535 2.975 8.745 3.265 ;
      LAYER Metal2 ;
        RECT 3.215 3.02 3.985 3.22 ;
        RECT 3.695 0.92 4.465 1.12 ;
        RECT 3.695 3.02 4.465 3.22 ;
        RECT 4.175 0.92 4.945 1.12 ;
        RECT 4.175 3.02 4.945 3.22 ;
        RECT 4.655 0.92 5.425 1.12 ;
        RECT 4.655 3.02 5.425 3.22 ;
        RECT 5.135 0.92 5.905 1.12 ;
        RECT 5.135 3.02 5.905 3.22 ;
        RECT 5.615 0.92 6.385 1.12 ;
        RECT 5.615 3.02 6.385 3.22 ;
        RECT 6.095 0.92 6.865 1.12 ;
        RECT 6.095 3.02 6.865 3.22 ;
        RECT 6.575 0.92 7.345 1.12 ;
        RECT 6.575 3.02 7.345 3.22 ;
        RECT 7.055 0.92 7.825 1.12 ;
        RECT 7.055 3.02 7.825 3.22 ;
        RECT 7.535 0.92 8.305 1.12 ;
        RECT 7.535 3.02 8.305 3.22 ;
        RECT 8.015 0.92 8.785 1.12 ;
        RECT 8.015 3.02 8.785 3.22 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.81 1.285 1.11 2.015 ;
        RECT 0.855 0.455 1.065 1.165 ;
        RECT 0.855 0.875 1.065 1.585 ;
        RECT 0.855 1.295 1.065 1.585 ;
        RECT 0.855 1.295 1.065 2.005 ;
        RECT 4.65 1.285 4.95 2.015 ;
        RECT 4.695 1.295 4.905 1.585 ;
        RECT 4.695 1.295 4.905 2.005 ;
        RECT 6.57 1.285 6.87 2.015 ;
        RECT 6.615 1.295 6.825 1.585 ;
        RECT 6.615 1.295 6.825 2.005 ;
        RECT 10.41 1.285 10.71 2.015 ;
        RECT 10.455 0.455 10.665 1.165 ;
        RECT 10.455 0.875 10.665 1.585 ;
        RECT 10.455 1.295 10.665 1.585 ;
        RECT 10.455 1.295 10.665 2.005 ;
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
    END
  END S
  PIN Y0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 0.455 2.505 1.165 ;
        RECT 2.295 0.5 2.505 1.2 ;
        RECT 2.295 0.875 2.505 1.585 ;
        RECT 2.295 1.295 2.505 2.005 ;
        RECT 2.295 1.715 2.505 2.425 ;
        RECT 2.295 2.1 2.505 3.18 ;
        RECT 2.295 2.135 2.505 2.845 ;
        RECT 2.295 2.555 2.505 3.265 ;
    END
  END Y0
  PIN Y1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.015 0.455 9.225 1.165 ;
        RECT 9.015 0.5 9.225 1.2 ;
        RECT 9.015 0.875 9.225 1.585 ;
        RECT 9.015 1.295 9.225 2.005 ;
        RECT 9.015 1.715 9.225 2.425 ;
        RECT 9.015 2.1 9.225 3.18 ;
        RECT 9.015 2.135 9.225 2.845 ;
        RECT 9.015 2.555 9.225 3.265 ;
    END
  END Y1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 11.52 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.52 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.375 0.455 0.585 1.165 ;
        RECT 0.375 0.5 0.585 1.2 ;
        RECT 0.375 0.875 0.585 1.585 ;
        RECT 0.375 1.295 0.585 2.005 ;
        RECT 0.375 1.715 0.585 2.425 ;
        RECT 0.375 2.1 0.585 3.18 ;
        RECT 0.375 2.135 0.585 2.425 ;
        RECT 0.375 2.135 0.585 2.845 ;
        RECT 0.375 2.555 0.585 3.265 ;
        RECT 1.335 0 1.545 1.2 ;
        RECT 1.335 0.455 1.545 1.165 ;
        RECT 1.335 2.1 1.545 3.78 ;
        RECT 1.335 2.135 1.545 2.845 ;
        RECT 1.335 2.555 1.545 3.265 ;
        RECT 1.77 1.285 2.07 2.015 ;
        RECT 1.815 1.295 2.025 2.005 ;
        RECT 1.815 1.715 2.025 2.005 ;
        RECT 3.69 1.285 3.99 2.015 ;
        RECT 3.735 1.295 3.945 2.005 ;
        RECT 3.735 1.715 3.945 2.425 ;
        RECT 3.735 2.135 3.945 2.425 ;
        RECT 4.215 0.455 4.425 1.165 ;
        RECT 4.215 0.5 4.425 1.2 ;
        RECT 4.215 0.875 4.425 1.585 ;
        RECT 4.215 1.295 4.425 2.005 ;
        RECT 4.215 1.715 4.425 2.005 ;
        RECT 4.215 1.715 4.425 2.425 ;
        RECT 4.215 2.1 4.425 3.18 ;
        RECT 4.215 2.135 4.425 2.845 ;
        RECT 4.215 2.555 4.425 3.265 ;
        RECT 7.095 0.455 7.305 1.165 ;
        RECT 7.095 0.5 7.305 1.2 ;
        RECT 7.095 0.875 7.305 1.585 ;
        RECT 7.095 1.295 7.305 2.005 ;
        RECT 7.095 1.715 7.305 2.005 ;
        RECT 7.095 1.715 7.305 2.425 ;
        RECT 7.095 2.1 7.305 3.18 ;
        RECT 7.095 2.135 7.305 2.845 ;
        RECT 7.095 2.555 7.305 3.265 ;
        RECT 7.53 1.285 7.83 2.015 ;
        RECT 7.575 1.295 7.785 2.005 ;
        RECT 7.575 1.715 7.785 2.425 ;
        RECT 7.575 2.135 7.785 2.425 ;
        RECT 9.45 1.285 9.75 2.015 ;
        RECT 9.495 1.295 9.705 2.005 ;
        RECT 9.495 1.715 9.705 2.005 ;
        RECT 9.975 0 10.185 1.2 ;
        RECT 9.975 0.455 10.185 1.165 ;
        RECT 9.975 2.1 10.185 3.78 ;
        RECT 9.975 2.135 10.185 2.845 ;
        RECT 9.975 2.555 10.185 3.265 ;
        RECT 10.935 0.455 11.145 1.165 ;
        RECT 10.935 0.5 11.145 1.2 ;
        RECT 10.935 0.875 11.145 1.585 ;
        RECT 10.935 1.295 11.145 2.005 ;
        RECT 10.935 1.715 11.145 2.425 ;
        RECT 10.935 2.1 11.145 3.18 ;
        RECT 10.935 2.135 11.145 2.425 ;
        RECT 10.935 2.135 11.145 2.845 ;
        RECT 10.935 2.555 11.145 3.265 ;
      LAYER Via1 ;
        RECT 0.385 2.185 0.575 2.375 ;
        RECT 0.865 1.345 1.055 1.535 ;
        RECT 1.825 1.765 2.015 1.955 ;
        RECT 2.785 0.505 2.975 0.695 ;
        RECT 2.785 2.605 2.975 2.795 ;
        RECT 3.265 0.505 3.455 0.695 ;
        RECT 3.265 3.025 3.455 3.215 ;
        RECT 3.745 2.185 3.935 2.375 ;
        RECT 4.225 1.765 4.415 1.955 ;
        RECT 4.705 1.345 4.895 1.535 ;
        RECT 5.185 0.925 5.375 1.115 ;
        RECT 5.185 2.605 5.375 2.795 ;
        RECT 6.145 0.505 6.335 0.695 ;
        RECT 6.145 3.025 6.335 3.215 ;
        RECT 6.625 1.345 6.815 1.535 ;
        RECT 7.105 1.765 7.295 1.955 ;
        RECT 7.585 2.185 7.775 2.375 ;
        RECT 8.065 0.925 8.255 1.115 ;
        RECT 8.065 2.605 8.255 2.795 ;
        RECT 8.545 0.925 8.735 1.115 ;
        RECT 8.545 3.025 8.735 3.215 ;
        RECT 9.505 1.765 9.695 1.955 ;
        RECT 10.465 1.345 10.655 1.535 ;
        RECT 10.945 2.185 11.135 2.375 ;
      LAYER Metal2 ;
        RECT 0.335 2.18 1.105 2.38 ;
        RECT 0.815 2.18 1.585 2.38 ;
        RECT 1.295 2.18 2.065 2.38 ;
        RECT 1.775 1.76 2.545 1.96 ;
        RECT 1.775 2.18 2.545 2.38 ;
        RECT 2.255 1.76 3.025 1.96 ;
        RECT 2.255 2.18 3.025 2.38 ;
        RECT 2.735 1.76 3.505 1.96 ;
        RECT 2.735 2.18 3.505 2.38 ;
        RECT 3.215 1.76 3.985 1.96 ;
        RECT 3.215 2.18 3.985 2.38 ;
        RECT 3.695 1.76 4.465 1.96 ;
        RECT 3.695 2.18 4.465 2.38 ;
        RECT 4.175 2.18 4.945 2.38 ;
        RECT 4.655 2.18 5.425 2.38 ;
        RECT 5.135 2.18 5.905 2.38 ;
        RECT 5.615 2.18 6.385 2.38 ;
        RECT 6.095 2.18 6.865 2.38 ;
        RECT 6.575 2.18 7.345 2.38 ;
        RECT 7.055 1.76 7.825 1.96 ;
        RECT 7.055 2.18 7.825 2.38 ;
        RECT 7.535 1.76 8.305 1.96 ;
        RECT 7.535 2.18 8.305 2.38 ;
        RECT 8.015 1.76 8.785 1.96 ;
        RECT 8.015 2.18 8.785 2.38 ;
        RECT 8.495 1.76 9.265 1.96 ;
        RECT 8.495 2.18 9.265 2.38 ;
        RECT 8.975 1.76 9.745 1.96 ;
        RECT 8.975 2.18 9.745 2.38 ;
        RECT 9.455 2.18 10.225 2.38 ;
        RECT 9.935 2.18 10.705 2.38 ;
        RECT 10.415 2.18 11.185 2.38 ;
  END
END irb_puf_sw_1

END LIBRARY
