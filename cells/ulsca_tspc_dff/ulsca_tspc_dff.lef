VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ulsca_tspc_dff
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ulsca_tspc_dff 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.545 1.62 0.705 2.665 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 1.58 4.215 1.78 ;
      LAYER Via1 ;
        RECT 2.235 1.585 2.425 1.775 ;
    END
  END CLK
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.865 0.77 3.025 1.67 ;
        RECT 2.865 1.67 3.225 1.83 ;
        RECT 3.065 1.83 3.225 3.09 ;
    END
  END QN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.18 2.15 0.34 3.56 ;
        RECT 2.355 2.15 2.515 3.56 ;
        RECT 3.795 2.15 3.955 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.375 0.22 0.535 1.37 ;
        RECT 2.355 0.22 2.515 1.37 ;
        RECT 3.685 0.22 3.845 1.37 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.885 0.44 1.915 0.56 ;
      RECT 0.885 0.56 1.785 0.6 ;
      RECT 0.885 0.6 1.045 1.67 ;
      RECT 0.885 1.67 1.355 1.83 ;
      RECT 1.195 1.83 1.355 3.09 ;
      RECT 1.535 0.8 1.695 1.67 ;
      RECT 1.535 1.67 2.005 1.83 ;
      RECT 1.655 0.4 1.915 0.44 ;
      RECT 1.82 2.795 2.03 3.085 ;
      RECT 1.845 1.83 2.005 2.795 ;
      RECT 1.845 3.085 2.005 3.09 ;
      RECT 2.185 1.575 2.475 1.89 ;
      RECT 3.405 2.795 3.615 3.085 ;
      RECT 3.43 1.62 3.675 1.88 ;
      RECT 3.43 1.88 3.59 2.795 ;
    LAYER Metal2 ;
      RECT 1.78 2.84 3.655 3.04 ;
    LAYER Via1 ;
      RECT 1.83 2.845 2.02 3.035 ;
      RECT 3.415 2.845 3.605 3.035 ;
  END
END ulsca_tspc_dff

END LIBRARY
