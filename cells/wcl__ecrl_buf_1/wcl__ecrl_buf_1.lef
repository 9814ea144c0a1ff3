VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wcl__ecrl_buf_1
  CLASS CORE ;
  FOREIGN wcl__ecrl_buf_1 ;
  ORIGIN 0.0 0.0 ;
  SIZE 3.36 BY 3.33 ;
  SYMMETRY X Y ;
  SITE wcl_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.0 -0.085 3.36 0.085 ;
        RECT 0.815 0.085 0.985 0.61 ;
        RECT 2.375 0.085 2.545 0.61 ;
      LAYER mcon ;
        RECT 0.155 -0.085 0.325 0.085 ;
        RECT 0.635 -0.085 0.805 0.085 ;
        RECT 1.115 -0.085 1.285 0.085 ;
        RECT 1.595 -0.085 1.765 0.085 ;
        RECT 2.075 -0.085 2.245 0.085 ;
        RECT 2.555 -0.085 2.725 0.085 ;
        RECT 3.035 -0.085 3.205 0.085 ;
      LAYER met1 ;
        RECT 0.0 -0.24 3.36 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.0 3.245 3.36 3.415 ;
      LAYER mcon ;
        RECT 0.155 3.245 0.325 3.415 ;
        RECT 0.635 3.245 0.805 3.415 ;
        RECT 1.115 3.245 1.285 3.415 ;
        RECT 1.595 3.245 1.765 3.415 ;
        RECT 2.075 3.245 2.245 3.415 ;
        RECT 2.555 3.245 2.725 3.415 ;
        RECT 3.035 3.245 3.205 3.415 ;
      LAYER met1 ;
        RECT 0.0 3.09 3.36 3.57 ;
    END
  END VPWR
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.555 0.84 2.725 0.845 ;
        RECT 2.555 0.845 2.885 1.015 ;
    END
  END A
  PIN A_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.475 1.865 0.805 2.035 ;
        RECT 0.635 2.035 0.805 2.12 ;
    END
  END A_B
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 0.28 0.465 0.64 ;
        RECT 1.255 2.33 1.585 2.5 ;
        RECT 1.335 1.185 2.365 1.355 ;
      LAYER mcon ;
        RECT 0.295 0.41 0.465 0.58 ;
        RECT 1.335 1.185 1.505 1.355 ;
        RECT 1.335 2.33 1.505 2.5 ;
      LAYER met1 ;
        RECT 0.235 0.38 1.565 0.61 ;
        RECT 1.305 0.61 1.535 2.56 ;
    END
  END OUT
  PIN OUT_B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.995 1.525 2.025 1.695 ;
        RECT 1.775 2.33 2.105 2.5 ;
        RECT 2.895 0.28 3.205 0.64 ;
      LAYER mcon ;
        RECT 1.855 1.525 2.025 1.695 ;
        RECT 1.855 2.33 2.025 2.5 ;
        RECT 2.895 0.41 3.065 0.58 ;
      LAYER met1 ;
        RECT 1.795 0.38 3.125 0.61 ;
        RECT 1.825 0.61 2.055 2.56 ;
    END
  END OUT_B
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.735 2.33 1.065 2.5 ;
        RECT 0.815 2.5 0.985 2.69 ;
        RECT 0.815 2.69 2.545 2.86 ;
        RECT 2.295 2.33 2.625 2.5 ;
        RECT 2.375 2.5 2.545 2.69 ;
    END
  END PC
END wcl__ecrl_buf_1

END LIBRARY
