VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irb_bias
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN irb_bias 0 0 ;
  SIZE 13.44 BY 37.8 ;
  SYMMETRY X Y ;
  PIN VBIAS
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.44 13.44 2.4 ;
    END
  END VBIAS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 34.56 13.44 35.52 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.84 13.44 4.8 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.68 9.495 2.2 10.095 ;
        RECT 1.055 10.095 1.345 10.545 ;
        RECT 3.935 26.475 4.55 26.775 ;
        RECT 3.935 26.775 4.225 27.225 ;
        RECT 4.09 20.285 4.55 20.585 ;
        RECT 4.09 20.285 4.705 20.585 ;
        RECT 4.09 26.475 4.55 26.775 ;
        RECT 4.415 19.835 4.705 20.285 ;
        RECT 5.375 7.86 5.665 8.31 ;
        RECT 5.375 8.31 7.695 8.55 ;
        RECT 5.745 8.31 7.695 8.55 ;
        RECT 5.795 10.58 7.645 10.82 ;
        RECT 5.855 20.425 6.145 20.875 ;
        RECT 5.855 20.875 6.47 21.175 ;
        RECT 6.01 20.875 6.47 21.175 ;
        RECT 6.01 25.885 6.47 26.185 ;
        RECT 6.01 25.885 6.625 26.185 ;
        RECT 6.335 26.185 6.625 26.635 ;
        RECT 6.37 8.785 7.07 10.34 ;
        RECT 6.815 10.82 7.105 11.27 ;
        RECT 7.775 14.42 8.065 14.87 ;
        RECT 7.775 14.87 8.39 15.17 ;
        RECT 7.93 14.87 8.39 15.17 ;
        RECT 7.93 31.895 8.39 32.195 ;
        RECT 7.93 31.895 8.545 32.195 ;
        RECT 8.255 32.195 8.545 32.645 ;
        RECT 11.24 9.495 12.76 10.095 ;
        RECT 11.615 10.095 11.905 10.545 ;
      LAYER Metal2 ;
        RECT 1.1 9.845 1.3 10.565 ;
        RECT 3.98 2.9 4.18 5.74 ;
        RECT 3.98 26.525 4.18 27.245 ;
        RECT 4.46 19.815 4.66 20.535 ;
        RECT 5.375 13.82 8.065 14.02 ;
        RECT 5.42 7.84 5.62 8.56 ;
        RECT 5.795 8.785 7.645 10.34 ;
        RECT 5.9 2.9 6.1 5.74 ;
        RECT 5.9 20.405 6.1 21.125 ;
        RECT 5.975 8.785 7.585 10.34 ;
        RECT 6.38 25.935 6.58 26.655 ;
        RECT 6.86 2.9 7.06 5.74 ;
        RECT 6.86 10.57 7.06 11.29 ;
        RECT 7.82 14.4 8.02 15.12 ;
        RECT 8.3 31.945 8.5 32.665 ;
        RECT 11.66 9.845 11.86 10.565 ;
      LAYER Metal3 ;
        RECT 1.1 4.175 1.3 10.545 ;
        RECT 3.98 1.775 4.18 3.6 ;
        RECT 3.98 5.04 4.18 27.225 ;
        RECT 4.46 19.835 4.66 35.185 ;
        RECT 5.42 7.86 5.62 14.065 ;
        RECT 5.9 1.775 6.1 3.6 ;
        RECT 5.9 5.04 6.1 21.125 ;
        RECT 6.38 13.775 6.58 26.635 ;
        RECT 6.86 1.775 7.06 3.6 ;
        RECT 6.86 5.04 7.06 11.27 ;
        RECT 7.34 4.175 7.54 10.325 ;
        RECT 7.82 13.775 8.02 15.12 ;
        RECT 8.3 4.175 8.5 32.645 ;
        RECT 11.66 4.175 11.86 10.545 ;
  END
END irb_bias

END LIBRARY
