VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wcl__tieh_1
  CLASS CORE TIEHIGH ;
  FOREIGN wcl__tieh_1 ;
  ORIGIN 0.0 0.0 ;
  SIZE 0.96 BY 3.33 ;
  SYMMETRY X Y ;
  SITE wcl_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.0 -0.085 0.96 0.085 ;
        RECT 0.175 0.085 0.345 1.03 ;
      LAYER mcon ;
        RECT 0.155 -0.085 0.325 0.085 ;
        RECT 0.635 -0.085 0.805 0.085 ;
      LAYER met1 ;
        RECT 0.0 -0.24 0.96 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.0 3.245 0.96 3.415 ;
        RECT 0.175 1.985 0.345 3.245 ;
      LAYER mcon ;
        RECT 0.155 3.245 0.325 3.415 ;
        RECT 0.635 3.245 0.805 3.415 ;
      LAYER met1 ;
        RECT 0.0 3.09 0.96 3.57 ;
    END
  END VPWR
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.615 1.58 0.805 3.015 ;
    END
  END HI
  OBS
    LAYER li1 ;
      RECT 0.095 1.21 0.785 1.38 ;
      RECT 0.615 0.36 0.785 1.21 ;
  END
END wcl__tieh_1

END LIBRARY
