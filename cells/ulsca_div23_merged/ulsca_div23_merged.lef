VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ulsca_div23_merged
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ulsca_div23_merged 0 0 ;
  SIZE 8.64 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 1.58 8.535 1.78 ;
      LAYER Via1 ;
        RECT 2.235 1.585 2.425 1.775 ;
    END
  END CLK
  PIN MC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 0.74 8.535 0.94 ;
      LAYER Via1 ;
        RECT 2.745 0.745 2.935 0.935 ;
    END
  END MC
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.245 2.375 8.455 2.665 ;
        RECT 8.27 1.01 8.43 2.375 ;
        RECT 8.27 2.665 8.43 3.03 ;
      LAYER Metal2 ;
        RECT 0.48 2.42 8.495 2.62 ;
      LAYER Via1 ;
        RECT 0.53 2.425 0.72 2.615 ;
        RECT 8.255 2.425 8.445 2.615 ;
    END
  END OUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.64 4 ;
        RECT 0.18 2.09 0.34 3.56 ;
        RECT 2.355 2.09 2.515 3.56 ;
        RECT 3.855 2.09 4.015 3.56 ;
        RECT 6.43 2.09 6.59 3.56 ;
        RECT 7.76 2.09 7.92 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.64 0.22 ;
        RECT 0.375 0.22 0.535 1.27 ;
        RECT 2.355 0.22 2.515 1.27 ;
        RECT 3.72 0.22 3.88 1.27 ;
        RECT 4.875 0.22 5.035 1.27 ;
        RECT 6.43 0.22 6.59 1.27 ;
        RECT 7.76 0.22 7.92 1.27 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.52 2.375 0.73 2.665 ;
      RECT 0.545 1.62 0.705 2.375 ;
      RECT 0.885 0.44 1.915 0.56 ;
      RECT 0.885 0.56 1.785 0.6 ;
      RECT 0.885 0.6 1.045 1.67 ;
      RECT 0.885 1.67 1.355 1.83 ;
      RECT 1.195 1.83 1.355 3.03 ;
      RECT 1.535 1.01 1.695 1.67 ;
      RECT 1.535 1.67 2.005 1.83 ;
      RECT 1.655 0.4 1.915 0.44 ;
      RECT 1.82 2.795 2.03 3.085 ;
      RECT 1.845 1.83 2.005 2.795 ;
      RECT 2.185 1.575 2.475 1.89 ;
      RECT 2.695 0.4 2.955 0.735 ;
      RECT 2.695 0.735 2.985 0.945 ;
      RECT 2.9 1.14 3.06 1.67 ;
      RECT 2.9 1.67 4.185 1.83 ;
      RECT 3.1 1.83 3.26 3.03 ;
      RECT 3.415 3.2 3.675 3.36 ;
      RECT 3.44 2.795 3.65 3.2 ;
      RECT 4.025 1.62 4.185 1.67 ;
      RECT 4.025 1.83 4.185 1.88 ;
      RECT 4.365 1.01 4.525 1.67 ;
      RECT 4.365 1.67 5.74 1.83 ;
      RECT 4.485 3.2 4.745 3.36 ;
      RECT 4.51 2.795 4.72 3.2 ;
      RECT 5.185 1.83 5.345 3.03 ;
      RECT 5.58 1.62 5.74 1.67 ;
      RECT 5.58 1.83 5.74 1.88 ;
      RECT 5.92 1.01 6.08 1.67 ;
      RECT 5.92 1.67 6.76 1.83 ;
      RECT 5.92 1.83 6.08 3.03 ;
      RECT 6.6 1.62 6.76 1.67 ;
      RECT 6.6 1.83 6.76 1.88 ;
      RECT 6.915 2.795 7.125 3.085 ;
      RECT 6.94 1.67 8.09 1.83 ;
      RECT 6.94 1.83 7.1 2.795 ;
      RECT 7.25 1.01 7.41 1.67 ;
      RECT 7.93 1.62 8.09 1.67 ;
      RECT 7.93 1.83 8.09 1.88 ;
    LAYER Metal2 ;
      RECT 1.78 2.84 3.69 3.04 ;
      RECT 4.47 2.84 7.165 3.04 ;
    LAYER Via1 ;
      RECT 1.83 2.845 2.02 3.035 ;
      RECT 3.45 2.845 3.64 3.035 ;
      RECT 4.52 2.845 4.71 3.035 ;
      RECT 6.925 2.845 7.115 3.035 ;
  END
END ulsca_div23_merged

END LIBRARY
