VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wcl__adcl_nand2_1
  CLASS CORE ;
  FOREIGN wcl__adcl_nand2_1 ;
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
        RECT 0.635 1.185 1.205 1.355 ;
        RECT 0.635 1.355 0.805 1.38 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.395 1.185 1.765 1.355 ;
        RECT 1.595 1.355 1.765 1.38 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.28 0.865 0.64 ;
        RECT 1.135 2.33 1.465 2.5 ;
      LAYER mcon ;
        RECT 0.695 0.41 0.865 0.58 ;
        RECT 1.215 2.33 1.385 2.5 ;
      LAYER met1 ;
        RECT 0.635 0.38 1.445 0.61 ;
        RECT 1.185 0.61 1.415 2.56 ;
    END
  END Y
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.095 2.33 0.425 2.5 ;
        RECT 0.175 2.5 0.345 2.69 ;
        RECT 0.175 2.69 3.465 2.86 ;
        RECT 2.175 2.33 2.505 2.5 ;
        RECT 2.255 0.28 2.425 0.61 ;
        RECT 2.255 2.5 2.425 2.69 ;
        RECT 3.295 0.28 3.465 0.61 ;
      LAYER mcon ;
        RECT 2.255 0.41 2.425 0.58 ;
        RECT 2.255 2.33 2.425 2.5 ;
        RECT 3.295 0.41 3.465 0.58 ;
        RECT 3.295 2.69 3.465 2.86 ;
      LAYER met1 ;
        RECT 2.195 0.38 2.485 0.61 ;
        RECT 2.225 0.61 2.455 2.56 ;
        RECT 3.235 0.38 3.525 0.61 ;
        RECT 3.265 0.61 3.495 2.92 ;
    END
  END PC
  OBS
    LAYER li1 ;
      RECT 0.355 1.865 2.245 2.035 ;
      RECT 0.615 2.33 0.945 2.5 ;
      RECT 0.695 2.035 0.865 2.33 ;
      RECT 1.655 2.33 1.985 2.5 ;
      RECT 1.735 0.28 1.905 0.845 ;
      RECT 1.735 0.845 3.985 1.015 ;
      RECT 1.735 2.035 1.905 2.33 ;
      RECT 2.775 0.28 2.945 0.845 ;
      RECT 3.815 0.28 3.985 0.845 ;
  END
END wcl__adcl_nand2_1

END LIBRARY
