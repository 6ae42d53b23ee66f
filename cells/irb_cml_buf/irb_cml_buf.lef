VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irb_cml_buf
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN irb_cml_buf 0 0 ;
  SIZE 28.8 BY 26.46 ;
  SYMMETRY X Y ;
  PIN IN_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.655 6.14 28.695 6.34 ;
    END
  END IN_N
  PIN IN_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 6.14 6.145 6.34 ;
    END
  END IN_P
  PIN OUT_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 14.3 9.505 14.5 ;
    END
  END OUT_N
  PIN OUT_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.335 14.3 28.695 14.5 ;
    END
  END OUT_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.44 28.8 2.4 ;
    END
  END VBIAS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 24 28.8 24.96 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.84 28.8 4.8 ;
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
        RECT 9.215 20.19 10.32 20.49 ;
        RECT 9.215 20.49 9.505 20.94 ;
        RECT 9.36 18.53 10.32 18.83 ;
        RECT 9.36 20.19 10.32 20.49 ;
        RECT 9.695 18.08 9.985 18.53 ;
        RECT 11.615 21.45 12.72 21.75 ;
        RECT 11.615 21.75 11.905 22.2 ;
        RECT 11.76 17.27 12.72 17.57 ;
        RECT 11.76 21.45 12.72 21.75 ;
        RECT 12.095 16.82 12.385 17.27 ;
        RECT 13.425 8.79 15.375 9.03 ;
        RECT 13.425 8.79 15.745 9.03 ;
        RECT 13.475 11.06 15.325 11.3 ;
        RECT 14.015 11.3 14.305 11.75 ;
        RECT 14.05 9.265 14.75 10.82 ;
        RECT 14.14 18.305 16.1 18.605 ;
        RECT 14.14 20.415 16.1 20.715 ;
        RECT 14.495 20.715 14.785 21.165 ;
        RECT 14.975 17.855 15.265 18.305 ;
        RECT 15.455 8.34 15.745 8.79 ;
        RECT 17.52 18.53 18.48 18.83 ;
        RECT 17.52 20.19 18.48 20.49 ;
        RECT 17.52 20.19 18.625 20.49 ;
        RECT 17.855 18.08 18.145 18.53 ;
        RECT 18.335 20.49 18.625 20.94 ;
        RECT 21.105 8.79 23.055 9.03 ;
        RECT 21.155 11.06 23.005 11.3 ;
        RECT 21.73 9.265 22.43 10.82 ;
        RECT 22.175 11.3 22.465 11.75 ;
        RECT 22.655 8.34 22.945 8.79 ;
        RECT 26.6 9.975 28.12 10.575 ;
        RECT 26.975 10.575 27.265 11.025 ;
      LAYER Metal2 ;
        RECT 1.1 10.325 1.3 11.045 ;
        RECT 5.795 9.265 7.645 10.82 ;
        RECT 5.9 8.32 6.1 9.04 ;
        RECT 5.975 9.265 7.465 10.82 ;
        RECT 6.38 11.05 6.58 11.77 ;
        RECT 6.815 14.78 21.985 15.39 ;
        RECT 9.26 20.24 9.46 20.96 ;
        RECT 9.74 18.06 9.94 18.78 ;
        RECT 11.615 14.3 14.305 14.5 ;
        RECT 11.66 21.5 11.86 22.22 ;
        RECT 12.14 16.8 12.34 17.52 ;
        RECT 13.475 9.265 15.325 10.82 ;
        RECT 13.535 9.265 15.145 10.82 ;
        RECT 13.535 15.74 15.265 16.35 ;
        RECT 14.06 11.05 14.26 11.77 ;
        RECT 14.54 20.465 14.74 21.185 ;
        RECT 15.02 17.835 15.22 18.555 ;
        RECT 15.5 2.9 15.7 5.74 ;
        RECT 15.5 8.32 15.7 9.04 ;
        RECT 17.9 18.06 18.1 18.78 ;
        RECT 18.38 20.24 18.58 20.96 ;
        RECT 21.155 9.265 23.005 10.82 ;
        RECT 21.335 9.265 22.825 10.82 ;
        RECT 22.22 11.05 22.42 11.77 ;
        RECT 22.7 8.32 22.9 9.04 ;
        RECT 27.02 10.325 27.22 11.045 ;
      LAYER Metal3 ;
        RECT 1.1 4.175 1.3 11.025 ;
        RECT 5.9 6.095 6.1 9.04 ;
        RECT 6.38 11.05 6.58 14.545 ;
        RECT 6.86 9.285 7.06 15.435 ;
        RECT 9.26 14.255 9.46 20.94 ;
        RECT 9.74 18.08 9.94 24.625 ;
        RECT 11.66 14.255 11.86 22.2 ;
        RECT 12.14 14.735 12.34 17.52 ;
        RECT 13.58 9.285 13.78 16.395 ;
        RECT 14.06 11.05 14.26 14.545 ;
        RECT 14.54 4.175 14.74 21.165 ;
        RECT 15.02 15.695 15.22 18.555 ;
        RECT 15.5 1.775 15.7 3.6 ;
        RECT 15.5 5.04 15.7 9.04 ;
        RECT 17.9 18.08 18.1 24.625 ;
        RECT 18.38 14.255 18.58 20.94 ;
        RECT 21.74 9.285 21.94 15.435 ;
        RECT 22.22 11.05 22.42 14.545 ;
        RECT 22.7 6.095 22.9 9.04 ;
        RECT 27.02 4.175 27.22 11.025 ;
  END
END irb_cml_buf

END LIBRARY
