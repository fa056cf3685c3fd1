VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ulsca_div23_conv
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ulsca_div23_conv 0 0 ;
  SIZE 18.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 1.58 18.135 1.78 ;
    END
  END CLK
  PIN MC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 2 18.135 2.2 ;
    END
  END MC
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.015 0.695 9.225 3.03 ;
    END
  END OUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 18.24 4 ;
        RECT 0.375 2.09 0.585 3.56 ;
        RECT 4.215 2.09 4.425 3.56 ;
        RECT 8.055 2.09 8.265 3.56 ;
        RECT 9.975 2.09 10.185 3.56 ;
        RECT 12.855 2.09 13.065 3.56 ;
        RECT 16.695 2.09 16.905 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 18.24 0.22 ;
        RECT 1.335 0.22 1.545 1.255 ;
        RECT 3.735 0.22 3.945 1.255 ;
        RECT 6.135 0.22 6.345 1.255 ;
        RECT 8.055 0.22 8.265 1.255 ;
        RECT 10.935 0.22 11.145 1.255 ;
        RECT 13.815 0.22 14.025 1.255 ;
        RECT 16.215 0.22 16.425 1.255 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.375 0.695 0.585 1.255 ;
      RECT 0.815 1.575 1.105 1.9 ;
      RECT 0.855 1.115 1.065 1.575 ;
      RECT 0.855 1.9 1.065 2.96 ;
      RECT 1.775 1.575 2.065 1.9 ;
      RECT 2.255 1.575 2.545 1.9 ;
      RECT 2.295 0.695 2.505 1.575 ;
      RECT 2.295 1.9 2.505 3.03 ;
      RECT 2.775 0.995 2.985 2.665 ;
      RECT 3.255 0.695 3.465 3.085 ;
      RECT 3.695 1.575 4.465 1.9 ;
      RECT 3.735 1.9 3.945 2.665 ;
      RECT 4.655 1.575 4.945 1.9 ;
      RECT 5.175 0.695 5.385 1.255 ;
      RECT 5.175 2.375 5.385 2.665 ;
      RECT 5.2 2.09 5.36 2.375 ;
      RECT 5.2 2.665 5.36 3.03 ;
      RECT 6.135 2.375 6.345 2.665 ;
      RECT 6.16 2.09 6.32 2.375 ;
      RECT 6.16 2.665 6.32 3.03 ;
      RECT 6.575 1.575 6.865 1.9 ;
      RECT 6.615 1.9 6.825 2.245 ;
      RECT 7.095 0.995 7.305 2.665 ;
      RECT 7.535 1.575 7.825 1.9 ;
      RECT 7.575 1.9 7.785 3.085 ;
      RECT 8.495 1.575 8.785 1.9 ;
      RECT 8.535 1.9 8.745 3.085 ;
      RECT 9.975 0.695 10.185 1.255 ;
      RECT 10.415 1.575 10.705 1.9 ;
      RECT 10.455 1.115 10.665 1.575 ;
      RECT 11.375 1.575 11.665 1.9 ;
      RECT 11.415 1.9 11.625 2.665 ;
      RECT 11.895 0.695 12.105 3.03 ;
      RECT 12.855 0.695 13.065 1.255 ;
      RECT 13.295 1.575 13.585 1.9 ;
      RECT 13.335 1.115 13.545 1.575 ;
      RECT 13.335 1.9 13.545 2.96 ;
      RECT 14.255 1.575 14.545 1.9 ;
      RECT 14.735 1.575 15.025 1.9 ;
      RECT 14.775 0.695 14.985 1.575 ;
      RECT 14.775 1.9 14.985 3.03 ;
      RECT 15.255 0.995 15.465 2.665 ;
      RECT 15.735 0.695 15.945 3.085 ;
      RECT 16.175 1.575 16.945 1.9 ;
      RECT 16.215 1.9 16.425 2.665 ;
      RECT 17.135 1.575 17.425 1.9 ;
      RECT 17.655 0.695 17.865 1.255 ;
      RECT 17.655 2.375 17.865 2.665 ;
      RECT 17.68 2.09 17.84 2.375 ;
      RECT 17.68 2.665 17.84 3.03 ;
    LAYER Metal2 ;
      RECT 0.335 0.74 2.545 0.94 ;
      RECT 0.815 1.16 10.705 1.36 ;
      RECT 2.735 2.42 5.425 2.62 ;
      RECT 3.215 0.74 5.425 0.94 ;
      RECT 3.215 2.84 7.825 3.04 ;
      RECT 6.095 2.42 11.665 2.62 ;
      RECT 8.495 2.84 15.985 3.04 ;
      RECT 9.935 0.74 12.145 0.94 ;
      RECT 11.855 1.16 13.585 1.36 ;
      RECT 12.815 0.74 15.025 0.94 ;
      RECT 15.215 2.42 17.905 2.62 ;
      RECT 15.695 0.74 17.905 0.94 ;
  END
END ulsca_div23_conv

END LIBRARY
