VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wcl__tap_1
  CLASS CORE WELLTAP ;
  FOREIGN wcl__tap_1 ;
  ORIGIN 0.0 0.0 ;
  SIZE 0.48 BY 3.33 ;
  SYMMETRY X Y ;
  SITE wcl_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.0 -0.085 0.48 0.085 ;
        RECT 0.155 0.085 0.325 0.775 ;
      LAYER mcon ;
        RECT 0.155 -0.085 0.325 0.085 ;
      LAYER met1 ;
        RECT 0.0 -0.24 0.48 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.0 3.245 0.48 3.415 ;
        RECT 0.155 2.29 0.325 3.245 ;
      LAYER mcon ;
        RECT 0.155 3.245 0.325 3.415 ;
      LAYER met1 ;
        RECT 0.0 3.09 0.48 3.57 ;
    END
  END VPWR
END wcl__tap_1

END LIBRARY
