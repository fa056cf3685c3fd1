VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ulsca_etspc_dff
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ulsca_etspc_dff 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 1.575 2.545 1.9 ;
        RECT 2.295 1.115 2.505 1.575 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 1.58 5.655 1.78 ;
    END
  END CLK
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.215 1.135 4.425 3.15 ;
    END
  END QN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
        RECT 1.335 2.21 1.545 3.56 ;
        RECT 3.255 2.21 3.465 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 1.815 0.22 2.025 1.395 ;
        RECT 5.175 0.22 5.385 1.395 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.375 1.185 1.04 1.345 ;
      RECT 0.375 1.345 0.585 3.15 ;
      RECT 0.815 1.575 1.105 1.9 ;
      RECT 0.88 1.135 1.04 1.185 ;
      RECT 0.88 1.345 1.04 1.395 ;
      RECT 1.295 1.575 1.585 1.9 ;
      RECT 1.335 0.695 1.545 1.575 ;
      RECT 1.775 1.575 2.065 1.9 ;
      RECT 2.32 2.08 2.985 2.24 ;
      RECT 2.32 2.24 2.48 2.34 ;
      RECT 2.775 0.695 2.985 2.08 ;
      RECT 3.695 1.575 3.985 1.9 ;
      RECT 3.735 1.9 3.945 2.665 ;
      RECT 4.655 1.575 4.945 1.9 ;
    LAYER Metal2 ;
      RECT 0.335 2.42 3.985 2.62 ;
      RECT 1.295 0.74 3.025 0.94 ;
  END
END ulsca_etspc_dff

END LIBRARY
