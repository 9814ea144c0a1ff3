VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wcl__wcs_buf_1
  CLASS CORE ;
  FOREIGN wcl__wcs_buf_1 ;
  ORIGIN 0.0 0.0 ;
  SIZE 4.32 BY 3.33 ;
  SYMMETRY X Y ;
  SITE wcl_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.0 -0.085 4.32 0.085 ;
        RECT 1.295 0.085 1.465 0.61 ;
        RECT 2.855 0.085 3.025 0.61 ;
      LAYER mcon ;
        RECT 0.155 -0.085 0.325 0.085 ;
        RECT 0.635 -0.085 0.805 0.085 ;
        RECT 1.115 -0.085 1.285 0.085 ;
        RECT 1.595 -0.085 1.765 0.085 ;
        RECT 2.075 -0.085 2.245 0.085 ;
        RECT 2.555 -0.085 2.725 0.085 ;
        RECT 3.035 -0.085 3.205 0.085 ;
        RECT 3.515 -0.085 3.685 0.085 ;
        RECT 3.995 -0.085 4.165 0.085 ;
      LAYER met1 ;
        RECT 0.0 -0.24 4.32 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.0 3.245 4.32 3.415 ;
      LAYER mcon ;
        RECT 0.155 3.245 0.325 3.415 ;
        RECT 0.635 3.245 0.805 3.415 ;
        RECT 1.115 3.245 1.285 3.415 ;
        RECT 1.595 3.245 1.765 3.415 ;
        RECT 2.075 3.245 2.245 3.415 ;
        RECT 2.555 3.245 2.725 3.415 ;
        RECT 3.035 3.245 3.205 3.415 ;
        RECT 3.515 3.245 3.685 3.415 ;
        RECT 3.995 3.245 4.165 3.415 ;
      LAYER met1 ;
        RECT 0.0 3.09 4.32 3.57 ;
    END
  END VPWR
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.435 0.845 2.245 1.015 ;
        RECT 0.635 0.84 0.805 0.845 ;
        RECT 2.075 1.015 2.245 1.185 ;
        RECT 2.075 1.185 3.885 1.355 ;
    END
  END A
  PIN A_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.435 1.185 1.905 1.355 ;
        RECT 2.415 0.845 3.885 1.015 ;
        RECT 3.515 0.84 3.685 0.845 ;
      LAYER mcon ;
        RECT 1.735 1.185 1.905 1.355 ;
        RECT 2.415 0.845 2.585 1.015 ;
      LAYER met1 ;
        RECT 1.675 0.815 2.645 1.045 ;
        RECT 1.705 0.785 1.935 0.815 ;
        RECT 1.705 1.045 1.935 1.415 ;
    END
  END A_B
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.28 0.945 0.64 ;
        RECT 0.695 2.33 1.025 2.5 ;
        RECT 0.775 1.525 2.245 1.695 ;
        RECT 1.815 0.28 1.985 0.61 ;
        RECT 2.075 1.695 2.245 1.865 ;
        RECT 2.075 1.865 3.545 2.035 ;
      LAYER mcon ;
        RECT 0.775 0.41 0.945 0.58 ;
        RECT 0.775 1.525 0.945 1.695 ;
        RECT 0.775 2.33 0.945 2.5 ;
        RECT 1.815 0.41 1.985 0.58 ;
      LAYER met1 ;
        RECT 0.715 0.38 2.045 0.61 ;
        RECT 0.745 0.61 0.975 2.56 ;
    END
  END OUT
  PIN OUT_B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.775 1.865 1.905 2.035 ;
        RECT 2.335 0.28 2.505 0.61 ;
        RECT 2.415 1.525 3.545 1.695 ;
        RECT 3.295 2.33 3.625 2.5 ;
        RECT 3.375 0.28 3.685 0.64 ;
      LAYER mcon ;
        RECT 1.735 1.865 1.905 2.035 ;
        RECT 2.335 0.41 2.505 0.58 ;
        RECT 2.415 1.525 2.585 1.695 ;
        RECT 3.375 0.41 3.545 0.58 ;
        RECT 3.375 1.525 3.545 1.695 ;
        RECT 3.375 2.33 3.545 2.5 ;
      LAYER met1 ;
        RECT 1.675 1.835 2.645 2.065 ;
        RECT 2.275 0.38 3.605 0.61 ;
        RECT 2.385 1.465 2.615 1.835 ;
        RECT 2.385 2.065 2.615 2.095 ;
        RECT 3.345 0.61 3.575 2.56 ;
    END
  END OUT_B
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.255 0.28 0.425 0.61 ;
        RECT 0.255 2.69 4.065 2.86 ;
        RECT 1.215 2.33 1.545 2.5 ;
        RECT 1.295 2.5 1.465 2.69 ;
        RECT 2.775 2.33 3.105 2.5 ;
        RECT 2.855 2.5 3.025 2.69 ;
        RECT 3.895 0.28 4.065 0.61 ;
      LAYER mcon ;
        RECT 0.255 0.41 0.425 0.58 ;
        RECT 0.255 2.69 0.425 2.86 ;
        RECT 3.895 0.41 4.065 0.58 ;
        RECT 3.895 2.69 4.065 2.86 ;
      LAYER met1 ;
        RECT 0.195 0.38 0.485 0.61 ;
        RECT 0.225 0.61 0.455 2.92 ;
        RECT 3.835 0.38 4.125 0.61 ;
        RECT 3.865 0.61 4.095 2.92 ;
    END
  END PC
END wcl__wcs_buf_1

END LIBRARY
