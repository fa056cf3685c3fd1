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
    END
  END CLK
  PIN MC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 0.74 11.895 0.94 ;
    END
  END MC
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.285 2.375 11.495 2.665 ;
        RECT 11.31 1.01 11.47 2.375 ;
        RECT 11.31 2.665 11.47 3.03 ;
      LAYER Metal2 ;
        RECT 0.48 2.42 11.535 2.62 ;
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
        RECT 7.16 2.09 7.32 3.56 ;
        RECT 9.335 2.09 9.495 3.56 ;
        RECT 10.8 2.09 10.96 3.56 ;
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
        RECT 4.925 0.22 5.085 1.27 ;
        RECT 6.565 0.22 6.725 1.27 ;
        RECT 9.335 0.22 9.495 1.27 ;
        RECT 10.665 0.22 10.825 1.27 ;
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
      RECT 4.45 0.735 4.74 0.945 ;
      RECT 4.485 0.4 4.745 0.56 ;
      RECT 4.485 0.56 4.74 0.735 ;
      RECT 4.815 2.795 5.025 3.085 ;
      RECT 4.84 1.83 5 2.795 ;
      RECT 5.69 2.375 5.9 2.665 ;
      RECT 5.715 1.62 5.875 2.375 ;
      RECT 6.055 1.01 6.215 1.67 ;
      RECT 6.055 1.67 7.685 1.83 ;
      RECT 6.21 3.2 6.47 3.36 ;
      RECT 6.235 2.795 6.445 3.2 ;
      RECT 6.65 1.83 6.81 3.03 ;
      RECT 7.525 1.62 7.685 1.67 ;
      RECT 7.525 1.83 7.685 1.88 ;
      RECT 7.865 0.44 8.895 0.56 ;
      RECT 7.865 0.56 8.765 0.6 ;
      RECT 7.865 0.6 8.025 1.67 ;
      RECT 7.865 1.67 8.335 1.83 ;
      RECT 8.175 1.83 8.335 3.03 ;
      RECT 8.515 1.01 8.675 1.67 ;
      RECT 8.515 1.67 8.985 1.83 ;
      RECT 8.635 0.4 8.895 0.44 ;
      RECT 8.8 2.795 9.01 3.085 ;
      RECT 8.825 1.83 8.985 2.795 ;
      RECT 9.165 1.575 9.455 1.89 ;
      RECT 9.845 1.01 10.005 1.67 ;
      RECT 9.845 1.67 11.13 1.83 ;
      RECT 10.045 1.83 10.205 3.03 ;
      RECT 10.36 3.2 10.62 3.36 ;
      RECT 10.385 2.795 10.595 3.2 ;
      RECT 10.97 1.62 11.13 1.67 ;
      RECT 10.97 1.83 11.13 1.88 ;
    LAYER Metal2 ;
      RECT 1.78 2.84 3.655 3.04 ;
      RECT 4.775 2.84 6.485 3.04 ;
      RECT 8.76 2.84 10.635 3.04 ;
  END
END ulsca_div23_conv

END LIBRARY
