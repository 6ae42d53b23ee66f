VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irb_samp_dff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN irb_samp_dff_1 0 0 ;
  SIZE 20.16 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.81 1.285 1.11 2.015 ;
        RECT 0.855 1.295 1.065 2.005 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.215 0.455 4.425 1.165 ;
        RECT 4.215 0.5 4.425 1.2 ;
        RECT 4.215 0.875 4.425 1.585 ;
        RECT 4.215 1.295 4.425 1.585 ;
        RECT 4.695 1.295 4.905 1.585 ;
        RECT 4.695 1.295 4.905 2.005 ;
        RECT 4.695 1.715 4.905 2.425 ;
        RECT 4.695 2.135 4.905 2.845 ;
        RECT 4.695 2.555 4.905 2.845 ;
        RECT 9.975 2.1 10.185 3.18 ;
        RECT 9.975 2.135 10.185 2.845 ;
        RECT 9.975 2.555 10.185 2.845 ;
        RECT 9.975 2.555 10.185 3.265 ;
      LAYER Metal2 ;
        RECT 4.175 1.34 4.945 1.54 ;
        RECT 4.655 2.6 5.425 2.8 ;
        RECT 5.135 2.6 5.905 2.8 ;
        RECT 5.615 2.6 6.385 2.8 ;
        RECT 6.095 2.6 6.865 2.8 ;
        RECT 6.575 2.6 7.345 2.8 ;
        RECT 7.055 2.6 7.825 2.8 ;
        RECT 7.535 2.6 8.305 2.8 ;
        RECT 8.015 2.6 8.785 2.8 ;
        RECT 8.495 2.6 9.265 2.8 ;
        RECT 8.975 2.6 9.745 2.8 ;
        RECT 9.455 2.6 10.225 2.8 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.575 0.455 19.785 1.165 ;
        RECT 19.575 0.5 19.785 1.2 ;
        RECT 19.575 0.875 19.785 1.585 ;
        RECT 19.575 1.295 19.785 2.005 ;
        RECT 19.575 1.715 19.785 2.425 ;
        RECT 19.575 2.1 19.785 3.18 ;
        RECT 19.575 2.135 19.785 2.845 ;
        RECT 19.575 2.555 19.785 3.265 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 20.16 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 20.16 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.375 0.455 0.585 1.165 ;
        RECT 0.375 0.5 0.585 1.2 ;
        RECT 0.375 0.875 0.585 1.585 ;
        RECT 0.375 1.295 0.585 2.005 ;
        RECT 0.375 1.715 0.585 2.005 ;
        RECT 0.375 1.715 0.585 2.425 ;
        RECT 0.375 2.1 0.585 3.18 ;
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
        RECT 2.295 0.455 2.505 1.165 ;
        RECT 2.295 0.5 2.505 1.2 ;
        RECT 2.295 0.875 2.505 1.585 ;
        RECT 2.295 1.295 2.505 2.005 ;
        RECT 2.295 1.715 2.505 2.425 ;
        RECT 2.295 2.1 2.505 3.18 ;
        RECT 2.295 2.135 2.505 2.425 ;
        RECT 2.295 2.135 2.505 2.845 ;
        RECT 2.295 2.555 2.505 3.265 ;
        RECT 3.255 0.455 3.465 1.165 ;
        RECT 3.255 0.5 3.465 1.2 ;
        RECT 3.255 0.875 3.465 1.165 ;
        RECT 3.255 0.875 3.465 1.585 ;
        RECT 3.255 1.295 3.465 2.005 ;
        RECT 3.255 1.715 3.465 2.425 ;
        RECT 3.255 2.1 3.465 3.18 ;
        RECT 3.255 2.135 3.465 2.845 ;
        RECT 3.255 2.555 3.465 3.265 ;
        RECT 3.69 1.285 3.99 2.015 ;
        RECT 3.735 1.295 3.945 2.005 ;
        RECT 3.735 1.715 3.945 2.005 ;
        RECT 4.215 2.1 4.425 3.18 ;
        RECT 4.215 2.135 4.425 2.845 ;
        RECT 4.215 2.555 4.425 3.265 ;
        RECT 4.215 2.975 4.425 3.265 ;
        RECT 5.175 0 5.385 1.2 ;
        RECT 5.175 0.455 5.385 1.165 ;
        RECT 5.175 2.1 5.385 3.78 ;
        RECT 5.175 2.135 5.385 2.845 ;
        RECT 5.175 2.555 5.385 3.265 ;
        RECT 5.61 1.285 5.91 2.015 ;
        RECT 5.655 0.875 5.865 1.165 ;
        RECT 5.655 0.875 5.865 1.585 ;
        RECT 5.655 1.295 5.865 2.005 ;
        RECT 6.135 0.455 6.345 1.165 ;
        RECT 6.135 0.5 6.345 1.2 ;
        RECT 6.135 0.875 6.345 1.585 ;
        RECT 6.135 1.295 6.345 1.585 ;
        RECT 6.135 1.295 6.345 2.005 ;
        RECT 6.135 1.715 6.345 2.425 ;
        RECT 6.135 2.1 6.345 3.18 ;
        RECT 6.135 2.135 6.345 2.845 ;
        RECT 6.135 2.555 6.345 3.265 ;
        RECT 7.095 0 7.305 1.2 ;
        RECT 7.095 0.455 7.305 1.165 ;
        RECT 7.095 2.1 7.305 3.78 ;
        RECT 7.095 2.135 7.305 2.845 ;
        RECT 7.095 2.555 7.305 3.265 ;
        RECT 7.53 1.285 7.83 2.015 ;
        RECT 7.575 1.295 7.785 1.585 ;
        RECT 7.575 1.295 7.785 2.005 ;
        RECT 8.055 0.455 8.265 0.745 ;
        RECT 8.055 0.455 8.265 1.165 ;
        RECT 8.055 0.5 8.265 1.2 ;
        RECT 8.055 0.875 8.265 1.585 ;
        RECT 8.055 1.295 8.265 2.005 ;
        RECT 8.055 1.715 8.265 2.425 ;
        RECT 8.055 2.1 8.265 3.18 ;
        RECT 8.055 2.135 8.265 2.845 ;
        RECT 8.055 2.555 8.265 3.265 ;
        RECT 8.055 2.975 8.265 3.265 ;
        RECT 9.015 0.455 9.225 1.165 ;
        RECT 9.015 0.5 9.225 1.2 ;
        RECT 9.015 0.875 9.225 1.165 ;
        RECT 9.015 0.875 9.225 1.585 ;
        RECT 9.015 1.295 9.225 2.005 ;
        RECT 9.015 1.715 9.225 2.425 ;
        RECT 9.015 2.1 9.225 3.18 ;
        RECT 9.015 2.135 9.225 2.845 ;
        RECT 9.015 2.555 9.225 3.265 ;
        RECT 9.45 1.285 9.75 2.015 ;
        RECT 9.495 1.295 9.705 2.005 ;
        RECT 9.495 1.715 9.705 2.425 ;
        RECT 9.495 2.135 9.705 2.425 ;
        RECT 9.975 0.455 10.185 0.745 ;
        RECT 9.975 0.455 10.185 1.165 ;
        RECT 9.975 0.5 10.185 1.2 ;
        RECT 10.935 0.455 11.145 1.165 ;
        RECT 10.935 0.5 11.145 1.2 ;
        RECT 10.935 0.875 11.145 1.165 ;
        RECT 10.935 0.875 11.145 1.585 ;
        RECT 10.935 1.295 11.145 2.005 ;
        RECT 10.935 1.715 11.145 2.425 ;
        RECT 10.935 2.1 11.145 3.18 ;
        RECT 10.935 2.135 11.145 2.845 ;
        RECT 10.935 2.555 11.145 3.265 ;
        RECT 11.37 1.285 11.67 2.015 ;
        RECT 11.415 1.295 11.625 2.005 ;
        RECT 11.415 1.715 11.625 2.425 ;
        RECT 11.415 2.135 11.625 2.425 ;
        RECT 11.895 0.455 12.105 1.165 ;
        RECT 11.895 0.5 12.105 1.2 ;
        RECT 11.895 0.875 12.105 1.585 ;
        RECT 11.895 1.295 12.105 1.585 ;
        RECT 11.895 2.1 12.105 3.18 ;
        RECT 11.895 2.135 12.105 2.845 ;
        RECT 11.895 2.555 12.105 3.265 ;
        RECT 11.895 2.975 12.105 3.265 ;
        RECT 12.855 0 13.065 1.2 ;
        RECT 12.855 0.455 13.065 1.165 ;
        RECT 12.855 2.1 13.065 3.78 ;
        RECT 12.855 2.135 13.065 2.845 ;
        RECT 12.855 2.555 13.065 3.265 ;
        RECT 13.29 1.285 13.59 2.015 ;
        RECT 13.335 0.875 13.545 1.165 ;
        RECT 13.335 0.875 13.545 1.585 ;
        RECT 13.335 1.295 13.545 2.005 ;
        RECT 13.815 0.455 14.025 1.165 ;
        RECT 13.815 0.5 14.025 1.2 ;
        RECT 13.815 0.875 14.025 1.585 ;
        RECT 13.815 1.295 14.025 2.005 ;
        RECT 13.815 1.715 14.025 2.425 ;
        RECT 13.815 2.1 14.025 3.18 ;
        RECT 13.815 2.135 14.025 2.425 ;
        RECT 13.815 2.135 14.025 2.845 ;
        RECT 13.815 2.555 14.025 3.265 ;
        RECT 14.775 0 14.985 1.2 ;
        RECT 14.775 0.455 14.985 1.165 ;
        RECT 14.775 2.1 14.985 3.78 ;
        RECT 14.775 2.135 14.985 2.845 ;
        RECT 14.775 2.555 14.985 3.265 ;
        RECT 15.21 1.285 15.51 2.015 ;
        RECT 15.255 1.295 15.465 2.005 ;
        RECT 15.255 1.715 15.465 2.425 ;
        RECT 15.255 2.135 15.465 2.425 ;
        RECT 15.735 0.455 15.945 0.745 ;
        RECT 15.735 0.455 15.945 1.165 ;
        RECT 15.735 0.5 15.945 1.2 ;
        RECT 15.735 0.875 15.945 1.585 ;
        RECT 15.735 1.295 15.945 2.005 ;
        RECT 15.735 1.715 15.945 2.425 ;
        RECT 15.735 2.1 15.945 3.18 ;
        RECT 15.735 2.135 15.945 2.845 ;
        RECT 15.735 2.555 15.945 3.265 ;
        RECT 15.735 2.975 15.945 3.265 ;
        RECT 16.215 1.295 16.425 1.585 ;
        RECT 16.215 1.295 16.425 2.005 ;
        RECT 16.215 1.715 16.425 2.425 ;
        RECT 16.215 2.135 16.425 2.425 ;
        RECT 16.695 0.455 16.905 1.165 ;
        RECT 16.695 0.5 16.905 1.2 ;
        RECT 16.695 0.875 16.905 1.165 ;
        RECT 16.695 0.875 16.905 1.585 ;
        RECT 16.695 1.295 16.905 2.005 ;
        RECT 16.695 1.715 16.905 2.425 ;
        RECT 16.695 2.1 16.905 3.18 ;
        RECT 16.695 2.135 16.905 2.845 ;
        RECT 16.695 2.555 16.905 3.265 ;
        RECT 17.13 1.285 17.43 2.015 ;
        RECT 17.175 1.295 17.385 2.005 ;
        RECT 17.175 1.715 17.385 2.005 ;
        RECT 17.655 0.455 17.865 0.745 ;
        RECT 17.655 0.455 17.865 1.165 ;
        RECT 17.655 0.5 17.865 1.2 ;
        RECT 17.655 2.1 17.865 3.18 ;
        RECT 17.655 2.135 17.865 2.425 ;
        RECT 17.655 2.135 17.865 2.845 ;
        RECT 17.655 2.555 17.865 3.265 ;
        RECT 18.615 0 18.825 1.2 ;
        RECT 18.615 0.455 18.825 1.165 ;
        RECT 18.615 2.1 18.825 3.78 ;
        RECT 18.615 2.135 18.825 2.845 ;
        RECT 18.615 2.555 18.825 3.265 ;
        RECT 19.05 1.285 19.35 2.015 ;
        RECT 19.095 0.875 19.305 1.165 ;
        RECT 19.095 0.875 19.305 1.585 ;
        RECT 19.095 1.295 19.305 2.005 ;
      LAYER Via1 ;
        RECT 0.385 1.765 0.575 1.955 ;
        RECT 1.825 1.765 2.015 1.955 ;
        RECT 2.305 2.185 2.495 2.375 ;
        RECT 3.265 0.925 3.455 1.115 ;
        RECT 3.745 1.765 3.935 1.955 ;
        RECT 4.225 1.345 4.415 1.535 ;
        RECT 4.225 3.025 4.415 3.215 ;
        RECT 4.705 1.345 4.895 1.535 ;
        RECT 4.705 2.605 4.895 2.795 ;
        RECT 5.665 0.925 5.855 1.115 ;
        RECT 6.145 1.345 6.335 1.535 ;
        RECT 7.585 1.345 7.775 1.535 ;
        RECT 8.065 0.505 8.255 0.695 ;
        RECT 8.065 3.025 8.255 3.215 ;
        RECT 9.025 0.925 9.215 1.115 ;
        RECT 9.505 2.185 9.695 2.375 ;
        RECT 9.985 0.505 10.175 0.695 ;
        RECT 9.985 2.605 10.175 2.795 ;
        RECT 10.945 0.925 11.135 1.115 ;
        RECT 11.425 2.185 11.615 2.375 ;
        RECT 11.905 1.345 12.095 1.535 ;
        RECT 11.905 3.025 12.095 3.215 ;
        RECT 13.345 0.925 13.535 1.115 ;
        RECT 13.825 2.185 14.015 2.375 ;
        RECT 15.265 2.185 15.455 2.375 ;
        RECT 15.745 0.505 15.935 0.695 ;
        RECT 15.745 3.025 15.935 3.215 ;
        RECT 16.225 1.345 16.415 1.535 ;
        RECT 16.225 2.185 16.415 2.375 ;
        RECT 16.705 0.925 16.895 1.115 ;
        RECT 17.185 1.765 17.375 1.955 ;
        RECT 17.665 0.505 17.855 0.695 ;
        RECT 17.665 2.185 17.855 2.375 ;
        RECT 19.105 0.925 19.295 1.115 ;
      LAYER Metal2 ;
        RECT 0.335 1.76 1.105 1.96 ;
        RECT 0.815 1.76 1.585 1.96 ;
        RECT 1.295 1.76 2.065 1.96 ;
        RECT 1.775 1.76 2.545 1.96 ;
        RECT 2.255 1.76 3.025 1.96 ;
        RECT 2.255 2.18 3.025 2.38 ;
        RECT 2.735 1.76 3.505 1.96 ;
        RECT 2.735 2.18 3.505 2.38 ;
        RECT 3.215 0.92 3.985 1.12 ;
        RECT 3.215 1.76 3.985 1.96 ;
        RECT 3.215 2.18 3.985 2.38 ;
        RECT 3.695 0.92 4.465 1.12 ;
        RECT 3.695 1.76 4.465 1.96 ;
        RECT 3.695 2.18 4.465 2.38 ;
        RECT 4.175 0.92 4.945 1.12 ;
        RECT 4.175 1.76 4.945 1.96 ;
        RECT 4.175 2.18 4.945 2.38 ;
        RECT 4.175 3.02 4.945 3.22 ;
        RECT 4.655 0.92 5.425 1.12 ;
        RECT 4.655 1.76 5.425 1.96 ;
        RECT 4.655 2.18 5.425 2.38 ;
        RECT 4.655 3.02 5.425 3.22 ;
        RECT 5.135 0.92 5.905 1.12 ;
        RECT 5.135 1.76 5.905 1.96 ;
        RECT 5.135 2.18 5.905 2.38 ;
        RECT 5.135 3.02 5.905 3.22 ;
        RECT 5.615 0.92 6.385 1.12 ;
        RECT 5.615 1.76 6.385 1.96 ;
        RECT 5.615 2.18 6.385 2.38 ;
        RECT 5.615 3.02 6.385 3.22 ;
        RECT 6.095 0.92 6.865 1.12 ;
        RECT 6.095 1.34 6.865 1.54 ;
        RECT 6.095 1.76 6.865 1.96 ;
        RECT 6.095 2.18 6.865 2.38 ;
        RECT 6.095 3.02 6.865 3.22 ;
        RECT 6.575 0.92 7.345 1.12 ;
        RECT 6.575 1.34 7.345 1.54 ;
        RECT 6.575 1.76 7.345 1.96 ;
        RECT 6.575 2.18 7.345 2.38 ;
        RECT 6.575 3.02 7.345 3.22 ;
        RECT 7.055 0.92 7.825 1.12 ;
        RECT 7.055 1.34 7.825 1.54 ;
        RECT 7.055 1.76 7.825 1.96 ;
        RECT 7.055 2.18 7.825 2.38 ;
        RECT 7.055 3.02 7.825 3.22 ;
        RECT 7.535 0.92 8.305 1.12 ;
        RECT 7.535 1.34 8.305 1.54 ;
        RECT 7.535 1.76 8.305 1.96 ;
        RECT 7.535 2.18 8.305 2.38 ;
        RECT 7.535 3.02 8.305 3.22 ;
        RECT 8.015 0.5 8.785 0.7 ;
        RECT 8.015 0.92 8.785 1.12 ;
        RECT 8.015 1.34 8.785 1.54 ;
        RECT 8.015 1.76 8.785 1.96 ;
        RECT 8.015 2.18 8.785 2.38 ;
        RECT 8.495 0.5 9.265 0.7 ;
        RECT 8.495 0.92 9.265 1.12 ;
        RECT 8.495 1.34 9.265 1.54 ;
        RECT 8.495 1.76 9.265 1.96 ;
        RECT 8.495 2.18 9.265 2.38 ;
        RECT 8.975 0.5 9.745 0.7 ;
        RECT 8.975 1.34 9.745 1.54 ;
        RECT 8.975 1.76 9.745 1.96 ;
        RECT 8.975 2.18 9.745 2.38 ;
        RECT 9.455 0.5 10.225 0.7 ;
        RECT 9.455 1.34 10.225 1.54 ;
        RECT 9.455 1.76 10.225 1.96 ;
        RECT 9.455 2.18 10.225 2.38 ;
        RECT 9.935 1.34 10.705 1.54 ;
        RECT 9.935 1.76 10.705 1.96 ;
        RECT 9.935 2.18 10.705 2.38 ;
        RECT 10.415 1.34 11.185 1.54 ;
        RECT 10.415 1.76 11.185 1.96 ;
        RECT 10.415 2.18 11.185 2.38 ;
        RECT 10.895 0.92 11.665 1.12 ;
        RECT 10.895 1.34 11.665 1.54 ;
        RECT 10.895 1.76 11.665 1.96 ;
        RECT 10.895 2.18 11.665 2.38 ;
        RECT 11.375 0.92 12.145 1.12 ;
        RECT 11.375 1.34 12.145 1.54 ;
        RECT 11.375 1.76 12.145 1.96 ;
        RECT 11.855 0.92 12.625 1.12 ;
        RECT 11.855 1.34 12.625 1.54 ;
        RECT 11.855 1.76 12.625 1.96 ;
        RECT 11.855 3.02 12.625 3.22 ;
        RECT 12.335 0.92 13.105 1.12 ;
        RECT 12.335 1.34 13.105 1.54 ;
        RECT 12.335 1.76 13.105 1.96 ;
        RECT 12.335 3.02 13.105 3.22 ;
        RECT 12.815 0.92 13.585 1.12 ;
        RECT 12.815 1.34 13.585 1.54 ;
        RECT 12.815 1.76 13.585 1.96 ;
        RECT 12.815 3.02 13.585 3.22 ;
        RECT 13.295 0.92 14.065 1.12 ;
        RECT 13.295 1.34 14.065 1.54 ;
        RECT 13.295 1.76 14.065 1.96 ;
        RECT 13.295 3.02 14.065 3.22 ;
        RECT 13.775 0.92 14.545 1.12 ;
        RECT 13.775 1.34 14.545 1.54 ;
        RECT 13.775 1.76 14.545 1.96 ;
        RECT 13.775 2.18 14.545 2.38 ;
        RECT 13.775 3.02 14.545 3.22 ;
        RECT 14.255 0.92 15.025 1.12 ;
        RECT 14.255 1.34 15.025 1.54 ;
        RECT 14.255 1.76 15.025 1.96 ;
        RECT 14.255 2.18 15.025 2.38 ;
        RECT 14.255 3.02 15.025 3.22 ;
        RECT 14.735 0.92 15.505 1.12 ;
        RECT 14.735 1.34 15.505 1.54 ;
        RECT 14.735 1.76 15.505 1.96 ;
        RECT 14.735 2.18 15.505 2.38 ;
        RECT 14.735 3.02 15.505 3.22 ;
        RECT 15.215 0.92 15.985 1.12 ;
        RECT 15.215 1.34 15.985 1.54 ;
        RECT 15.215 1.76 15.985 1.96 ;
        RECT 15.215 3.02 15.985 3.22 ;
        RECT 15.695 0.5 16.465 0.7 ;
        RECT 15.695 0.92 16.465 1.12 ;
        RECT 15.695 1.34 16.465 1.54 ;
        RECT 15.695 1.76 16.465 1.96 ;
        RECT 16.175 0.5 16.945 0.7 ;
        RECT 16.175 0.92 16.945 1.12 ;
        RECT 16.175 1.76 16.945 1.96 ;
        RECT 16.175 2.18 16.945 2.38 ;
        RECT 16.655 0.5 17.425 0.7 ;
        RECT 16.655 0.92 17.425 1.12 ;
        RECT 16.655 1.76 17.425 1.96 ;
        RECT 16.655 2.18 17.425 2.38 ;
        RECT 17.135 0.5 17.905 0.7 ;
        RECT 17.135 0.92 17.905 1.12 ;
        RECT 17.135 2.18 17.905 2.38 ;
        RECT 17.615 0.92 18.385 1.12 ;
        RECT 18.095 0.92 18.865 1.12 ;
        RECT 18.575 0.92 19.345 1.12 ;
  END
END irb_samp_dff_1

END LIBRARY
