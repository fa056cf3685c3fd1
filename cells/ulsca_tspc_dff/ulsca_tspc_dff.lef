VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ulsca_tspc_dff
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ulsca_tspc_dff 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.575 1.105 1.9 ;
        RECT 0.855 1.9 1.065 2.96 ;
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
        RECT 3.255 0.695 3.465 3.09 ;
    END
  END QN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
        RECT 0.375 2.15 0.585 3.56 ;
        RECT 4.215 2.15 4.425 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 1.335 0.22 1.545 1.36 ;
        RECT 3.735 0.22 3.945 1.36 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.375 0.695 0.585 1.36 ;
      RECT 1.775 1.575 2.065 1.9 ;
      RECT 2.255 1.575 2.545 1.9 ;
      RECT 2.295 0.695 2.505 1.575 ;
      RECT 2.295 1.9 2.505 3.09 ;
      RECT 2.775 0.76 2.985 2.665 ;
      RECT 3.695 1.575 4.465 1.9 ;
      RECT 3.735 1.9 3.945 2.665 ;
      RECT 4.655 1.575 4.945 1.9 ;
      RECT 5.175 0.695 5.385 1.36 ;
      RECT 5.175 2.375 5.385 2.665 ;
      RECT 5.2 2.15 5.36 2.375 ;
      RECT 5.2 2.665 5.36 3.09 ;
    LAYER Metal2 ;
      RECT 0.335 0.74 2.545 0.94 ;
      RECT 2.735 2.42 5.425 2.62 ;
      RECT 3.215 0.74 5.425 0.94 ;
  END
END ulsca_tspc_dff

END LIBRARY
