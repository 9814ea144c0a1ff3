VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wcl__buf_1
  CLASS CORE ;
  FOREIGN wcl__buf_1 ;
  ORIGIN 0.0 0.0 ;
  SIZE 1.92 BY 3.33 ;
  SYMMETRY X Y ;
  SITE wcl_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.0 -0.085 1.92 0.085 ;
        RECT 0.815 0.085 0.985 0.95 ;
      LAYER mcon ;
        RECT 0.155 -0.085 0.325 0.085 ;
        RECT 0.635 -0.085 0.805 0.085 ;
        RECT 1.115 -0.085 1.285 0.085 ;
        RECT 1.595 -0.085 1.765 0.085 ;
      LAYER met1 ;
        RECT 0.0 -0.24 1.92 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.0 3.245 1.92 3.415 ;
        RECT 0.815 1.985 0.985 3.245 ;
      LAYER mcon ;
        RECT 0.155 3.245 0.325 3.415 ;
        RECT 0.635 3.245 0.805 3.415 ;
        RECT 1.115 3.245 1.285 3.415 ;
        RECT 1.595 3.245 1.765 3.415 ;
      LAYER met1 ;
        RECT 0.0 3.09 1.92 3.57 ;
    END
  END VPWR
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.515 1.58 0.845 1.75 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.415 0.32 1.765 3.015 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.175 0.32 0.345 1.21 ;
      RECT 0.175 1.21 1.245 1.38 ;
      RECT 0.175 1.38 0.345 3.015 ;
      RECT 1.075 1.13 1.245 1.21 ;
      RECT 1.075 1.38 1.245 1.46 ;
  END
END wcl__buf_1

END LIBRARY
