VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wcl__wcs_buf_1
  CLASS CORE ;
  FOREIGN wcl__wcs_buf_1 ;
  ORIGIN 0.0 0.0 ;
  SIZE 3.84 BY 3.33 ;
  SYMMETRY X Y ;
  SITE wcl_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.0 -0.085 3.84 0.085 ;
        RECT 0.795 0.085 0.965 0.61 ;
        RECT 2.875 0.085 3.045 0.61 ;
      LAYER mcon ;
        RECT 0.155 -0.085 0.325 0.085 ;
        RECT 0.635 -0.085 0.805 0.085 ;
        RECT 1.115 -0.085 1.285 0.085 ;
        RECT 1.595 -0.085 1.765 0.085 ;
        RECT 2.075 -0.085 2.245 0.085 ;
        RECT 2.555 -0.085 2.725 0.085 ;
        RECT 3.035 -0.085 3.205 0.085 ;
        RECT 3.515 -0.085 3.685 0.085 ;
      LAYER met1 ;
        RECT 0.0 -0.24 3.84 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.0 3.245 3.84 3.415 ;
      LAYER mcon ;
        RECT 0.155 3.245 0.325 3.415 ;
        RECT 0.635 3.245 0.805 3.415 ;
        RECT 1.115 3.245 1.285 3.415 ;
        RECT 1.595 3.245 1.765 3.415 ;
        RECT 2.075 3.245 2.245 3.415 ;
        RECT 2.555 3.245 2.725 3.415 ;
        RECT 3.035 3.245 3.205 3.415 ;
        RECT 3.515 3.245 3.685 3.415 ;
      LAYER met1 ;
        RECT 0.0 3.09 3.84 3.57 ;
    END
  END VPWR
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.495 0.845 3.385 1.015 ;
        RECT 3.035 0.84 3.205 0.845 ;
    END
  END A
  PIN A_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.455 1.865 2.345 2.035 ;
        RECT 0.635 2.035 0.805 2.12 ;
    END
  END A_B
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 0.28 0.445 0.64 ;
        RECT 1.235 2.33 1.565 2.5 ;
        RECT 1.315 0.28 1.485 0.61 ;
        RECT 1.315 1.185 3.29 1.355 ;
      LAYER mcon ;
        RECT 0.275 0.41 0.445 0.58 ;
        RECT 1.315 0.41 1.485 0.58 ;
        RECT 1.315 1.185 1.485 1.355 ;
        RECT 1.315 2.33 1.485 2.5 ;
      LAYER met1 ;
        RECT 0.215 0.38 1.545 0.61 ;
        RECT 1.285 0.61 1.515 2.56 ;
    END
  END OUT
  PIN OUT_B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.975 1.525 2.525 1.695 ;
        RECT 2.275 2.33 2.605 2.5 ;
        RECT 2.355 0.28 2.525 0.61 ;
        RECT 3.395 0.28 3.685 0.64 ;
      LAYER mcon ;
        RECT 2.355 0.41 2.525 0.58 ;
        RECT 2.355 1.525 2.525 1.695 ;
        RECT 2.355 2.33 2.525 2.5 ;
        RECT 3.395 0.41 3.565 0.58 ;
      LAYER met1 ;
        RECT 2.295 0.38 3.625 0.61 ;
        RECT 2.325 0.61 2.555 2.56 ;
    END
  END OUT_B
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.715 2.33 1.045 2.5 ;
        RECT 0.795 2.5 0.965 2.69 ;
        RECT 0.795 2.69 3.045 2.86 ;
        RECT 1.835 0.28 2.005 0.61 ;
        RECT 2.795 2.33 3.125 2.5 ;
        RECT 2.875 2.5 3.045 2.69 ;
      LAYER mcon ;
        RECT 1.835 0.41 2.005 0.58 ;
        RECT 1.835 2.69 2.005 2.86 ;
      LAYER met1 ;
        RECT 1.775 0.38 2.065 0.61 ;
        RECT 1.805 0.61 2.035 2.92 ;
    END
  END PC
END wcl__wcs_buf_1

END LIBRARY
