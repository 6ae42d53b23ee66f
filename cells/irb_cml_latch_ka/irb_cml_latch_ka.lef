VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irb_cml_latch_ka
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN irb_cml_latch_ka 0 0 ;
  SIZE 38.4 BY 56.7 ;
  SYMMETRY X Y ;
  PIN CLK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.935 4.7 38.4 4.9 ;
    END
  END CLK_N
  PIN CLK_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 4.7 10.465 4.9 ;
    END
  END CLK_P
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 31.775 21.8 38.4 22 ;
    END
  END D_N
  PIN D_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 21.8 6.625 22 ;
    END
  END D_P
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 29.87 23.905 30.07 ;
    END
  END Q_N
  PIN Q_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 14.495 30.35 38.4 30.55 ;
    END
  END Q_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.88 38.4 3.84 ;
    END
  END VBIAS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 52.875 38.4 53.835 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.96 38.4 1.92 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.92 25.635 2.44 26.235 ;
        RECT 1.64 8.535 3.16 9.135 ;
        RECT 2.4 40.445 3.36 40.745 ;
        RECT 2.4 42.105 3.36 42.405 ;
        RECT 2.84 16.605 4.36 17.205 ;
        RECT 6.335 24.45 8.415 24.69 ;
        RECT 6.465 24.45 8.415 24.69 ;
        RECT 6.515 26.72 8.365 26.96 ;
        RECT 7.09 24.925 7.79 26.48 ;
        RECT 7.775 51.145 8.63 51.445 ;
        RECT 8.17 31.4 8.63 31.7 ;
        RECT 8.17 51.145 8.63 51.445 ;
        RECT 8.625 7.35 10.575 7.59 ;
        RECT 8.675 9.62 10.525 9.86 ;
        RECT 9.25 7.825 9.95 9.38 ;
        RECT 11.615 15.42 14.175 15.66 ;
        RECT 12.225 15.42 14.175 15.66 ;
        RECT 12.275 17.69 14.125 17.93 ;
        RECT 12.85 15.895 13.55 17.45 ;
        RECT 13.055 34.835 13.67 35.135 ;
        RECT 13.21 34.835 13.67 35.135 ;
        RECT 13.21 47.72 13.67 48.02 ;
        RECT 13.21 47.72 13.825 48.02 ;
        RECT 14.385 24.45 16.335 24.69 ;
        RECT 14.435 26.72 16.285 26.96 ;
        RECT 15.01 24.925 15.71 26.48 ;
        RECT 17.855 7.35 20.175 7.59 ;
        RECT 17.98 40.22 19.94 40.52 ;
        RECT 17.98 42.33 19.94 42.63 ;
        RECT 18.225 7.35 20.175 7.59 ;
        RECT 18.275 9.62 20.125 9.86 ;
        RECT 18.85 7.825 19.55 9.38 ;
        RECT 22.065 24.45 24.015 24.69 ;
        RECT 22.115 26.72 23.965 26.96 ;
        RECT 22.69 24.925 23.39 26.48 ;
        RECT 24.095 47.72 24.71 48.02 ;
        RECT 24.225 15.42 26.175 15.66 ;
        RECT 24.225 15.42 26.785 15.66 ;
        RECT 24.25 34.835 24.71 35.135 ;
        RECT 24.25 34.835 24.865 35.135 ;
        RECT 24.25 47.72 24.71 48.02 ;
        RECT 24.275 17.69 26.125 17.93 ;
        RECT 24.85 15.895 25.55 17.45 ;
        RECT 27.825 7.35 29.775 7.59 ;
        RECT 27.875 9.62 29.725 9.86 ;
        RECT 28.45 7.825 29.15 9.38 ;
        RECT 29.29 31.4 29.75 31.7 ;
        RECT 29.29 51.145 29.75 51.445 ;
        RECT 29.29 51.145 30.145 51.445 ;
        RECT 29.985 24.45 31.935 24.69 ;
        RECT 29.985 24.45 32.065 24.69 ;
        RECT 30.035 26.72 31.885 26.96 ;
        RECT 30.61 24.925 31.31 26.48 ;
        RECT 34.04 16.605 35.56 17.205 ;
        RECT 34.56 40.445 35.52 40.745 ;
        RECT 34.56 42.105 35.52 42.405 ;
        RECT 35.24 8.535 36.76 9.135 ;
        RECT 35.96 25.635 37.48 26.235 ;
      LAYER Metal2 ;
        RECT 1.58 2.35 1.78 4.37 ;
        RECT 1.58 25.985 1.78 26.705 ;
        RECT 2.06 2.35 2.26 4.37 ;
        RECT 2.06 8.885 2.26 9.605 ;
        RECT 2.54 39.975 2.74 40.695 ;
        RECT 3.02 42.155 3.22 42.875 ;
        RECT 3.5 2.35 3.7 4.37 ;
        RECT 3.5 16.955 3.7 17.675 ;
        RECT 6.38 23.98 6.58 24.7 ;
        RECT 6.515 24.925 8.365 26.48 ;
        RECT 6.695 24.925 8.185 26.48 ;
        RECT 6.815 20.84 31.585 21.04 ;
        RECT 7.34 26.71 7.54 27.43 ;
        RECT 7.775 21.8 30.145 22 ;
        RECT 7.82 51.195 8.02 51.915 ;
        RECT 8.255 21.32 25.825 21.52 ;
        RECT 8.3 30.93 8.5 31.65 ;
        RECT 8.675 7.825 10.525 9.38 ;
        RECT 8.855 7.825 10.345 9.38 ;
        RECT 9.26 9.61 9.46 10.33 ;
        RECT 9.695 12.77 13.345 12.97 ;
        RECT 10.22 6.88 10.42 7.6 ;
        RECT 11.66 14.95 11.86 15.67 ;
        RECT 12.095 15.895 13.945 17.45 ;
        RECT 12.275 15.895 14.125 17.45 ;
        RECT 12.62 17.68 12.82 18.4 ;
        RECT 13.1 34.365 13.3 35.085 ;
        RECT 13.58 2.35 13.78 4.37 ;
        RECT 13.58 47.77 13.78 48.49 ;
        RECT 14.435 24.925 16.285 26.48 ;
        RECT 14.54 23.98 14.74 24.7 ;
        RECT 14.615 24.925 16.105 26.48 ;
        RECT 15.02 26.71 15.22 27.43 ;
        RECT 17.9 6.88 18.1 7.6 ;
        RECT 18.275 7.825 20.125 9.38 ;
        RECT 18.38 2.35 18.58 4.37 ;
        RECT 18.38 42.38 18.58 43.1 ;
        RECT 18.455 7.825 20.065 9.38 ;
        RECT 18.815 12.77 20.065 12.97 ;
        RECT 18.86 39.75 19.06 40.47 ;
        RECT 19.34 9.61 19.54 10.33 ;
        RECT 22.115 24.925 23.965 26.48 ;
        RECT 22.295 24.925 23.785 26.48 ;
        RECT 23.18 26.71 23.38 27.43 ;
        RECT 23.66 23.98 23.86 24.7 ;
        RECT 24.14 2.35 24.34 4.37 ;
        RECT 24.14 47.77 24.34 48.49 ;
        RECT 24.275 15.895 26.125 17.45 ;
        RECT 24.455 15.895 26.305 17.45 ;
        RECT 24.575 12.77 28.705 12.97 ;
        RECT 24.62 34.365 24.82 35.085 ;
        RECT 25.58 17.68 25.78 18.4 ;
        RECT 26.54 14.95 26.74 15.67 ;
        RECT 27.875 7.825 29.725 9.38 ;
        RECT 27.98 6.88 28.18 7.6 ;
        RECT 28.055 7.825 29.545 9.38 ;
        RECT 28.94 9.61 29.14 10.33 ;
        RECT 29.42 30.93 29.62 31.65 ;
        RECT 29.9 51.195 30.1 51.915 ;
        RECT 30.035 24.925 31.885 26.48 ;
        RECT 30.215 24.925 31.705 26.48 ;
        RECT 30.86 26.71 31.06 27.43 ;
        RECT 31.82 23.98 32.02 24.7 ;
        RECT 34.22 2.35 34.42 4.37 ;
        RECT 34.22 16.955 34.42 17.675 ;
        RECT 34.7 42.155 34.9 42.875 ;
        RECT 35.18 39.975 35.38 40.695 ;
        RECT 35.66 2.35 35.86 4.37 ;
        RECT 35.66 8.885 35.86 9.605 ;
        RECT 36.62 2.35 36.82 4.37 ;
        RECT 36.62 25.985 36.82 26.705 ;
      LAYER Metal3 ;
        RECT 1.58 1.295 1.78 2.64 ;
        RECT 1.58 4.08 1.78 26.705 ;
        RECT 2.06 1.295 2.26 2.64 ;
        RECT 2.06 4.08 2.26 9.605 ;
        RECT 2.54 39.975 2.74 53.5 ;
        RECT 3.02 29.825 3.22 42.875 ;
        RECT 3.5 1.295 3.7 2.64 ;
        RECT 3.5 4.08 3.7 17.675 ;
        RECT 6.38 21.755 6.58 24.27 ;
        RECT 6.86 20.795 7.06 25.85 ;
        RECT 7.34 27.14 7.54 30.115 ;
        RECT 7.82 21.755 8.02 51.915 ;
        RECT 8.3 21.275 8.5 31.22 ;
        RECT 9.26 10.04 9.46 53.5 ;
        RECT 9.74 8.46 9.94 13.015 ;
        RECT 10.22 4.655 10.42 7.17 ;
        RECT 11.66 12.725 11.86 15.24 ;
        RECT 12.14 16.53 12.34 22.045 ;
        RECT 12.62 18.11 12.82 21.085 ;
        RECT 13.1 12.725 13.3 34.655 ;
        RECT 13.58 1.295 13.78 2.64 ;
        RECT 13.58 4.08 13.78 48.49 ;
        RECT 14.54 23.98 14.74 30.595 ;
        RECT 15.02 27.14 15.22 30.115 ;
        RECT 15.5 21.275 15.7 25.85 ;
        RECT 17.9 3.215 18.1 7.17 ;
        RECT 18.38 1.295 18.58 2.64 ;
        RECT 18.38 4.08 18.58 43.1 ;
        RECT 18.86 12.725 19.06 40.04 ;
        RECT 19.34 10.04 19.54 22.045 ;
        RECT 19.82 8.46 20.02 13.015 ;
        RECT 22.7 21.275 22.9 25.85 ;
        RECT 23.18 27.14 23.38 30.595 ;
        RECT 23.66 23.98 23.86 30.115 ;
        RECT 24.14 1.295 24.34 2.64 ;
        RECT 24.14 4.08 24.34 48.49 ;
        RECT 24.62 12.725 24.82 34.655 ;
        RECT 25.58 18.11 25.78 21.565 ;
        RECT 26.06 16.53 26.26 22.045 ;
        RECT 26.54 12.725 26.74 15.24 ;
        RECT 27.98 4.655 28.18 7.17 ;
        RECT 28.46 8.46 28.66 13.015 ;
        RECT 28.94 10.04 29.14 53.5 ;
        RECT 29.42 20.795 29.62 31.22 ;
        RECT 29.9 21.755 30.1 51.915 ;
        RECT 30.86 27.14 31.06 30.595 ;
        RECT 31.34 20.795 31.54 25.85 ;
        RECT 31.82 21.755 32.02 24.27 ;
        RECT 34.22 1.295 34.42 2.64 ;
        RECT 34.22 4.08 34.42 17.675 ;
        RECT 34.7 30.305 34.9 42.875 ;
        RECT 35.18 39.975 35.38 53.5 ;
        RECT 35.66 1.295 35.86 2.64 ;
        RECT 35.66 4.08 35.86 9.605 ;
        RECT 36.62 1.295 36.82 2.64 ;
        RECT 36.62 4.08 36.82 26.705 ;
  END
END irb_cml_latch_ka

END LIBRARY
