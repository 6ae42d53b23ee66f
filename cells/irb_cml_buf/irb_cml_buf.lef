VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irb_cml_buf
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN irb_cml_buf 0 0 ;
  SIZE 28.8 BY 22.68 ;
  SYMMETRY X Y ;
  PIN IN_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.655 4.7 28.8 4.9 ;
    END
  END IN_N
  PIN IN_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 4.7 6.145 4.9 ;
    END
  END IN_P
  PIN OUT_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 12.77 9.505 12.97 ;
    END
  END OUT_N
  PIN OUT_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.335 12.77 28.8 12.97 ;
    END
  END OUT_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.88 28.8 3.84 ;
    END
  END VBIAS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 20.69 28.8 21.65 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.96 28.8 1.92 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.68 8.535 2.2 9.135 ;
        RECT 5.745 7.35 7.695 7.59 ;
        RECT 5.795 9.62 7.645 9.86 ;
        RECT 6.37 7.825 7.07 9.38 ;
        RECT 9.215 17.7 10.32 18 ;
        RECT 9.36 16.04 10.32 16.34 ;
        RECT 9.36 17.7 10.32 18 ;
        RECT 11.615 18.96 12.72 19.26 ;
        RECT 11.76 14.78 12.72 15.08 ;
        RECT 11.76 18.96 12.72 19.26 ;
        RECT 13.425 7.35 15.375 7.59 ;
        RECT 13.425 7.35 15.745 7.59 ;
        RECT 13.475 9.62 15.325 9.86 ;
        RECT 14.05 7.825 14.75 9.38 ;
        RECT 14.14 15.815 16.1 16.115 ;
        RECT 14.14 17.925 16.1 18.225 ;
        RECT 17.52 16.04 18.48 16.34 ;
        RECT 17.52 17.7 18.48 18 ;
        RECT 17.52 17.7 18.625 18 ;
        RECT 21.105 7.35 23.055 7.59 ;
        RECT 21.155 9.62 23.005 9.86 ;
        RECT 21.73 7.825 22.43 9.38 ;
        RECT 26.6 8.535 28.12 9.135 ;
      LAYER Metal2 ;
        RECT 1.1 2.35 1.3 4.37 ;
        RECT 1.1 8.885 1.3 9.605 ;
        RECT 5.795 7.825 7.645 9.38 ;
        RECT 5.9 6.88 6.1 7.6 ;
        RECT 5.975 7.825 7.465 9.38 ;
        RECT 6.38 9.61 6.58 10.33 ;
        RECT 6.815 13.25 21.985 13.45 ;
        RECT 9.26 17.75 9.46 18.47 ;
        RECT 9.74 15.57 9.94 16.29 ;
        RECT 11.615 12.77 14.305 12.97 ;
        RECT 11.66 19.01 11.86 19.73 ;
        RECT 12.14 14.31 12.34 15.03 ;
        RECT 13.475 7.825 15.325 9.38 ;
        RECT 13.535 7.825 15.145 9.38 ;
        RECT 13.535 13.73 15.265 13.93 ;
        RECT 14.06 9.61 14.26 10.33 ;
        RECT 14.54 2.35 14.74 4.37 ;
        RECT 14.54 17.975 14.74 18.695 ;
        RECT 15.02 15.345 15.22 16.065 ;
        RECT 15.5 6.88 15.7 7.6 ;
        RECT 17.9 15.57 18.1 16.29 ;
        RECT 18.38 17.75 18.58 18.47 ;
        RECT 21.155 7.825 23.005 9.38 ;
        RECT 21.335 7.825 22.825 9.38 ;
        RECT 22.22 9.61 22.42 10.33 ;
        RECT 22.7 6.88 22.9 7.6 ;
        RECT 27.02 2.35 27.22 4.37 ;
        RECT 27.02 8.885 27.22 9.605 ;
      LAYER Metal3 ;
        RECT 1.1 1.295 1.3 2.64 ;
        RECT 1.1 4.08 1.3 9.605 ;
        RECT 5.9 4.655 6.1 7.17 ;
        RECT 6.38 10.04 6.58 13.015 ;
        RECT 6.86 8.46 7.06 13.495 ;
        RECT 9.26 12.725 9.46 18.47 ;
        RECT 9.74 15.57 9.94 21.315 ;
        RECT 11.66 12.725 11.86 19.73 ;
        RECT 12.14 13.205 12.34 14.6 ;
        RECT 13.58 8.46 13.78 13.975 ;
        RECT 14.06 10.04 14.26 13.015 ;
        RECT 14.54 1.295 14.74 2.64 ;
        RECT 14.54 4.08 14.74 18.695 ;
        RECT 15.02 13.685 15.22 15.635 ;
        RECT 15.5 3.215 15.7 7.17 ;
        RECT 17.9 15.57 18.1 21.315 ;
        RECT 18.38 12.725 18.58 18.47 ;
        RECT 21.74 8.46 21.94 13.495 ;
        RECT 22.22 10.04 22.42 13.015 ;
        RECT 22.7 4.655 22.9 7.17 ;
        RECT 27.02 1.295 27.22 2.64 ;
        RECT 27.02 4.08 27.22 9.605 ;
  END
END irb_cml_buf

END LIBRARY
