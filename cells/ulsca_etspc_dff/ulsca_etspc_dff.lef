VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ulsca_etspc_dff
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ulsca_etspc_dff 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.52 0.4 0.95 0.61 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 1.58 3.735 1.78 ;
      LAYER Via1 ;
        RECT 0.5 1.585 0.69 1.775 ;
        RECT 3.03 1.585 3.22 1.775 ;
    END
  END CLK
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.64 1.16 2.8 3.15 ;
    END
  END QN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.18 2.08 0.34 3.56 ;
        RECT 1.9 2.21 2.06 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.18 0.22 0.34 1.42 ;
        RECT 2.13 0.22 2.29 1.42 ;
        RECT 3.415 0.22 3.575 1.42 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.49 1.535 0.7 1.825 ;
      RECT 0.54 1.825 0.7 2.71 ;
      RECT 0.88 0.79 1.9 0.95 ;
      RECT 0.88 0.95 1.04 2.34 ;
      RECT 1.39 1.16 1.55 1.67 ;
      RECT 1.39 1.67 2.4 1.83 ;
      RECT 1.39 1.83 1.55 3.15 ;
      RECT 1.74 0.74 1.9 0.79 ;
      RECT 1.74 0.95 1.9 1 ;
      RECT 2.24 1.62 2.4 1.67 ;
      RECT 2.24 1.83 2.4 1.88 ;
      RECT 2.98 1.575 3.27 1.89 ;
  END
END ulsca_etspc_dff

END LIBRARY
