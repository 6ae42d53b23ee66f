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
        RECT 0 3.84 13.44 4.8 ;
    END
  END VBIAS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 34.015 13.44 34.975 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.44 13.44 2.4 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.68 9.495 2.2 10.095 ;
        RECT 1.055 10.095 1.345 10.545 ;
        RECT 3.935 26.385 4.55 26.685 ;
        RECT 3.935 26.685 4.225 27.135 ;
        RECT 4.09 20.195 4.55 20.495 ;
        RECT 4.09 20.195 4.705 20.495 ;
        RECT 4.09 26.385 4.55 26.685 ;
        RECT 4.415 19.745 4.705 20.195 ;
        RECT 5.375 7.86 5.665 8.31 ;
        RECT 5.375 8.31 7.695 8.55 ;
        RECT 5.745 8.31 7.695 8.55 ;
        RECT 5.795 10.58 7.645 10.82 ;
        RECT 5.855 20.335 6.145 20.785 ;
        RECT 5.855 20.785 6.47 21.085 ;
        RECT 6.01 20.785 6.47 21.085 ;
        RECT 6.01 25.795 6.47 26.095 ;
        RECT 6.01 25.795 6.625 26.095 ;
        RECT 6.335 26.095 6.625 26.545 ;
        RECT 6.37 8.785 7.07 10.34 ;
        RECT 6.815 10.82 7.105 11.27 ;
        RECT 7.775 14.33 8.065 14.78 ;
        RECT 7.775 14.78 8.39 15.08 ;
        RECT 7.93 14.78 8.39 15.08 ;
        RECT 7.93 31.805 8.39 32.105 ;
        RECT 7.93 31.805 8.545 32.105 ;
        RECT 8.255 32.105 8.545 32.555 ;
        RECT 11.24 9.495 12.76 10.095 ;
        RECT 11.615 10.095 11.905 10.545 ;
      LAYER Metal2 ;
        RECT 1.1 2.9 1.3 5.74 ;
        RECT 1.1 9.845 1.3 10.565 ;
        RECT 3.98 26.435 4.18 27.155 ;
        RECT 4.46 19.725 4.66 20.445 ;
        RECT 5.375 13.73 8.065 13.93 ;
        RECT 5.42 7.84 5.62 8.56 ;
        RECT 5.795 8.785 7.645 10.34 ;
        RECT 5.9 20.315 6.1 21.035 ;
        RECT 5.975 8.785 7.585 10.34 ;
        RECT 6.38 25.845 6.58 26.565 ;
        RECT 6.86 10.57 7.06 11.29 ;
        RECT 7.34 2.9 7.54 5.74 ;
        RECT 7.82 14.31 8.02 15.03 ;
        RECT 8.3 2.9 8.5 5.74 ;
        RECT 8.3 31.855 8.5 32.575 ;
        RECT 11.66 2.9 11.86 5.74 ;
        RECT 11.66 9.845 11.86 10.565 ;
      LAYER Metal3 ;
        RECT 1.1 1.775 1.3 3.6 ;
        RECT 1.1 5.04 1.3 10.545 ;
        RECT 3.98 4.175 4.18 27.135 ;
        RECT 4.46 19.745 4.66 34.64 ;
        RECT 5.42 7.86 5.62 13.975 ;
        RECT 5.9 4.175 6.1 21.035 ;
        RECT 6.38 13.685 6.58 26.545 ;
        RECT 6.86 4.175 7.06 11.27 ;
        RECT 7.34 1.775 7.54 3.6 ;
        RECT 7.34 5.04 7.54 10.325 ;
        RECT 7.82 13.685 8.02 15.03 ;
        RECT 8.3 1.775 8.5 3.6 ;
        RECT 8.3 5.04 8.5 32.555 ;
        RECT 11.66 1.775 11.86 3.6 ;
        RECT 11.66 5.04 11.86 10.545 ;
  END
END irb_bias

END LIBRARY
