VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wcl__eespfal_and2_1
  CLASS CORE ;
  FOREIGN wcl__eespfal_and2_1 ;
  ORIGIN 0.0 0.0 ;
  SIZE 4.8 BY 3.33 ;
  SYMMETRY X Y ;
  SITE wcl_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.0 -0.085 4.8 0.085 ;
        RECT 1.795 0.085 1.965 0.61 ;
        RECT 3.875 0.085 4.045 0.61 ;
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
        RECT 4.475 -0.085 4.645 0.085 ;
      LAYER met1 ;
        RECT 0.0 -0.24 4.8 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.0 3.245 4.8 3.415 ;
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
        RECT 4.475 3.245 4.645 3.415 ;
      LAYER met1 ;
        RECT 0.0 3.09 4.8 3.57 ;
    END
  END VPWR
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.575 2.32 0.905 2.49 ;
    END
  END A
  PIN A_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.175 2.69 4.165 2.86 ;
    END
  END A_B
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.84 0.805 0.845 ;
        RECT 0.635 0.845 1.265 1.015 ;
    END
  END B
  PIN B_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.015 2.21 3.685 2.38 ;
        RECT 3.515 2.38 3.685 2.49 ;
    END
  END B_B
  PIN DIS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.535 0.845 4.385 1.015 ;
        RECT 3.995 0.84 4.165 0.845 ;
    END
  END DIS
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.195 2.33 1.525 2.5 ;
        RECT 1.275 0.28 1.445 0.61 ;
        RECT 1.275 1.525 4.565 1.695 ;
        RECT 4.395 0.28 4.645 0.64 ;
      LAYER mcon ;
        RECT 1.275 0.41 1.445 0.58 ;
        RECT 1.275 1.525 1.445 1.695 ;
        RECT 1.275 2.33 1.445 2.5 ;
        RECT 4.395 0.41 4.565 0.58 ;
        RECT 4.395 1.525 4.565 1.695 ;
      LAYER met1 ;
        RECT 1.215 0.38 1.505 0.61 ;
        RECT 1.245 0.61 1.475 2.56 ;
        RECT 4.335 0.38 4.625 0.61 ;
        RECT 4.365 0.61 4.595 1.755 ;
    END
  END OUT
  PIN OUT_B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.455 1.865 3.525 2.035 ;
        RECT 2.235 2.33 2.565 2.5 ;
        RECT 2.315 0.28 2.485 0.61 ;
        RECT 3.355 0.28 3.685 0.64 ;
      LAYER mcon ;
        RECT 2.315 0.41 2.485 0.58 ;
        RECT 2.315 1.865 2.485 2.035 ;
        RECT 2.315 2.33 2.485 2.5 ;
        RECT 3.355 0.41 3.525 0.58 ;
        RECT 3.355 1.865 3.525 2.035 ;
      LAYER met1 ;
        RECT 2.255 0.38 2.545 0.61 ;
        RECT 2.285 0.61 2.515 2.56 ;
        RECT 3.295 0.38 3.585 0.61 ;
        RECT 3.325 0.61 3.555 2.095 ;
    END
  END OUT_B
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.235 0.28 0.405 2.69 ;
        RECT 0.235 2.69 3.005 2.86 ;
        RECT 1.715 2.33 2.045 2.5 ;
        RECT 1.795 2.5 1.965 2.69 ;
        RECT 2.835 0.28 3.005 0.61 ;
      LAYER mcon ;
        RECT 2.835 0.41 3.005 0.58 ;
        RECT 2.835 2.69 3.005 2.86 ;
      LAYER met1 ;
        RECT 2.775 0.38 3.065 0.61 ;
        RECT 2.805 0.61 3.035 2.92 ;
    END
  END PC
END wcl__eespfal_and2_1

END LIBRARY
