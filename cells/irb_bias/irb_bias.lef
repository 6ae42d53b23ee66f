VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irb_bias
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN irb_bias 0 0 ;
  SIZE 13.44 BY 34.02 ;
  SYMMETRY X Y ;
  PIN VBIAS
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.88 13.44 3.84 ;
    END
  END VBIAS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 32.095 13.44 33.055 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.96 13.44 1.92 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.68 8.055 2.2 8.655 ;
        RECT 3.935 24.945 4.55 25.245 ;
        RECT 4.09 18.755 4.55 19.055 ;
        RECT 4.09 18.755 4.705 19.055 ;
        RECT 4.09 24.945 4.55 25.245 ;
        RECT 5.375 6.87 7.695 7.11 ;
        RECT 5.745 6.87 7.695 7.11 ;
        RECT 5.795 9.14 7.645 9.38 ;
        RECT 5.855 19.345 6.47 19.645 ;
        RECT 6.01 19.345 6.47 19.645 ;
        RECT 6.01 24.355 6.47 24.655 ;
        RECT 6.01 24.355 6.625 24.655 ;
        RECT 6.37 7.345 7.07 8.9 ;
        RECT 7.775 13.34 8.39 13.64 ;
        RECT 7.93 13.34 8.39 13.64 ;
        RECT 7.93 30.365 8.39 30.665 ;
        RECT 7.93 30.365 8.545 30.665 ;
        RECT 11.24 8.055 12.76 8.655 ;
      LAYER Metal2 ;
        RECT 1.1 2.35 1.3 4.37 ;
        RECT 1.1 8.405 1.3 9.125 ;
        RECT 3.98 24.995 4.18 25.715 ;
        RECT 4.46 18.285 4.66 19.005 ;
        RECT 5.375 12.29 8.065 12.49 ;
        RECT 5.42 6.4 5.62 7.12 ;
        RECT 5.795 7.345 7.645 8.9 ;
        RECT 5.9 18.875 6.1 19.595 ;
        RECT 5.975 7.345 7.585 8.9 ;
        RECT 6.38 24.405 6.58 25.125 ;
        RECT 6.86 9.13 7.06 9.85 ;
        RECT 7.34 2.35 7.54 4.37 ;
        RECT 7.82 12.87 8.02 13.59 ;
        RECT 8.3 2.35 8.5 4.37 ;
        RECT 8.3 30.415 8.5 31.135 ;
        RECT 11.66 2.35 11.86 4.37 ;
        RECT 11.66 8.405 11.86 9.125 ;
      LAYER Metal3 ;
        RECT 1.1 1.295 1.3 2.64 ;
        RECT 1.1 4.08 1.3 9.125 ;
        RECT 3.98 3.215 4.18 25.715 ;
        RECT 4.46 18.285 4.66 32.72 ;
        RECT 5.42 6.4 5.62 12.535 ;
        RECT 5.9 3.215 6.1 19.165 ;
        RECT 6.38 12.245 6.58 25.125 ;
        RECT 6.86 3.215 7.06 9.85 ;
        RECT 7.34 1.295 7.54 2.64 ;
        RECT 7.34 4.08 7.54 8.27 ;
        RECT 7.82 12.245 8.02 13.16 ;
        RECT 8.3 1.295 8.5 2.64 ;
        RECT 8.3 4.08 8.5 31.135 ;
        RECT 11.66 1.295 11.86 2.64 ;
        RECT 11.66 4.08 11.86 9.125 ;
  END
END irb_bias

END LIBRARY
