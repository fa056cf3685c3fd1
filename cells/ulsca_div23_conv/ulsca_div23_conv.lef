VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ulsca_div23_conv
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ulsca_div23_conv 0 0 ;
  SIZE 12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 1.58 11.895 1.78 ;
      LAYER Via1 ;
        RECT 2.235 1.585 2.425 1.775 ;
        RECT 9.15 1.585 9.34 1.775 ;
    END
  END CLK
  PIN MC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 0.74 11.895 0.94 ;
      LAYER Via1 ;
        RECT 4.435 0.745 4.625 0.935 ;
    END
  END MC
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.22 2.375 11.43 2.665 ;
        RECT 11.245 1.01 11.405 2.375 ;
        RECT 11.245 2.665 11.405 3.03 ;
      LAYER Metal2 ;
        RECT 0.48 2.42 11.47 2.62 ;
      LAYER Via1 ;
        RECT 0.53 2.425 0.72 2.615 ;
        RECT 5.7 2.425 5.89 2.615 ;
        RECT 11.23 2.425 11.42 2.615 ;
    END
  END OUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 12 4 ;
        RECT 0.18 2.09 0.34 3.56 ;
        RECT 2.355 2.09 2.515 3.56 ;
        RECT 3.82 2.09 3.98 3.56 ;
        RECT 5.35 2.09 5.51 3.56 ;
        RECT 7.095 2.09 7.255 3.56 ;
        RECT 9.27 2.09 9.43 3.56 ;
        RECT 10.735 2.09 10.895 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12 0.22 ;
        RECT 0.375 0.22 0.535 1.27 ;
        RECT 2.355 0.22 2.515 1.27 ;
        RECT 3.685 0.22 3.845 1.27 ;
        RECT 4.86 0.22 5.02 1.27 ;
        RECT 6.565 0.22 6.725 1.27 ;
        RECT 9.27 0.22 9.43 1.27 ;
        RECT 10.6 0.22 10.76 1.27 ;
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
      RECT 2.865 1.01 3.025 1.67 ;
      RECT 2.865 1.67 4.15 1.83 ;
      RECT 3.065 1.83 3.225 3.03 ;
      RECT 3.38 3.2 3.64 3.36 ;
      RECT 3.405 2.795 3.615 3.2 ;
      RECT 3.99 1.62 4.15 1.67 ;
      RECT 3.99 1.83 4.15 1.88 ;
      RECT 4.33 1.14 4.49 1.67 ;
      RECT 4.33 1.67 5 1.83 ;
      RECT 4.385 0.735 4.675 0.945 ;
      RECT 4.42 0.4 4.68 0.56 ;
      RECT 4.42 0.56 4.675 0.735 ;
      RECT 4.815 2.795 5.025 3.085 ;
      RECT 4.84 1.83 5 2.795 ;
      RECT 5.69 2.375 5.9 2.665 ;
      RECT 5.715 1.62 5.875 2.375 ;
      RECT 6.055 1.01 6.215 1.67 ;
      RECT 6.055 1.67 7.62 1.83 ;
      RECT 6.145 3.2 6.405 3.36 ;
      RECT 6.17 2.795 6.38 3.2 ;
      RECT 6.585 1.83 6.745 3.03 ;
      RECT 7.46 1.62 7.62 1.67 ;
      RECT 7.46 1.83 7.62 1.88 ;
      RECT 7.8 0.44 8.83 0.56 ;
      RECT 7.8 0.56 8.7 0.6 ;
      RECT 7.8 0.6 7.96 1.67 ;
      RECT 7.8 1.67 8.27 1.83 ;
      RECT 8.11 1.83 8.27 3.03 ;
      RECT 8.45 1.01 8.61 1.67 ;
      RECT 8.45 1.67 8.92 1.83 ;
      RECT 8.57 0.4 8.83 0.44 ;
      RECT 8.735 2.795 8.945 3.085 ;
      RECT 8.76 1.83 8.92 2.795 ;
      RECT 9.1 1.575 9.39 1.89 ;
      RECT 9.78 1.01 9.94 1.67 ;
      RECT 9.78 1.67 11.065 1.83 ;
      RECT 9.98 1.83 10.14 3.03 ;
      RECT 10.295 3.2 10.555 3.36 ;
      RECT 10.32 2.795 10.53 3.2 ;
      RECT 10.905 1.62 11.065 1.67 ;
      RECT 10.905 1.83 11.065 1.88 ;
    LAYER Metal2 ;
      RECT 1.78 2.84 3.655 3.04 ;
      RECT 4.775 2.84 6.42 3.04 ;
      RECT 8.695 2.84 10.57 3.04 ;
    LAYER Via1 ;
      RECT 1.83 2.845 2.02 3.035 ;
      RECT 3.415 2.845 3.605 3.035 ;
      RECT 4.825 2.845 5.015 3.035 ;
      RECT 6.18 2.845 6.37 3.035 ;
      RECT 8.745 2.845 8.935 3.035 ;
      RECT 10.33 2.845 10.52 3.035 ;
  END
END ulsca_div23_conv

END LIBRARY
