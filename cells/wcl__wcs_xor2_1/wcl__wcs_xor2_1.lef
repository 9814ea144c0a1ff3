VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wcl__wcs_xor2_1
  CLASS CORE ;
  FOREIGN wcl__wcs_xor2_1 ;
  ORIGIN 0.0 0.0 ;
  SIZE 12.48 BY 3.33 ;
  SYMMETRY X Y ;
  SITE wcl_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.0 -0.085 12.48 0.085 ;
        RECT 0.175 0.085 0.345 0.61 ;
        RECT 9.015 0.085 9.185 0.61 ;
        RECT 12.135 0.085 12.305 0.61 ;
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
        RECT 4.955 -0.085 5.125 0.085 ;
        RECT 5.435 -0.085 5.605 0.085 ;
        RECT 5.915 -0.085 6.085 0.085 ;
        RECT 6.395 -0.085 6.565 0.085 ;
        RECT 6.875 -0.085 7.045 0.085 ;
        RECT 7.355 -0.085 7.525 0.085 ;
        RECT 7.835 -0.085 8.005 0.085 ;
        RECT 8.315 -0.085 8.485 0.085 ;
        RECT 8.795 -0.085 8.965 0.085 ;
        RECT 9.275 -0.085 9.445 0.085 ;
        RECT 9.755 -0.085 9.925 0.085 ;
        RECT 10.235 -0.085 10.405 0.085 ;
        RECT 10.715 -0.085 10.885 0.085 ;
        RECT 11.195 -0.085 11.365 0.085 ;
        RECT 11.675 -0.085 11.845 0.085 ;
        RECT 12.155 -0.085 12.325 0.085 ;
      LAYER met1 ;
        RECT 0.0 -0.24 12.48 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.0 3.245 12.48 3.415 ;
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
        RECT 4.955 3.245 5.125 3.415 ;
        RECT 5.435 3.245 5.605 3.415 ;
        RECT 5.915 3.245 6.085 3.415 ;
        RECT 6.395 3.245 6.565 3.415 ;
        RECT 6.875 3.245 7.045 3.415 ;
        RECT 7.355 3.245 7.525 3.415 ;
        RECT 7.835 3.245 8.005 3.415 ;
        RECT 8.315 3.245 8.485 3.415 ;
        RECT 8.795 3.245 8.965 3.415 ;
        RECT 9.275 3.245 9.445 3.415 ;
        RECT 9.755 3.245 9.925 3.415 ;
        RECT 10.235 3.245 10.405 3.415 ;
        RECT 10.715 3.245 10.885 3.415 ;
        RECT 11.195 3.245 11.365 3.415 ;
        RECT 11.675 3.245 11.845 3.415 ;
        RECT 12.155 3.245 12.325 3.415 ;
      LAYER met1 ;
        RECT 0.0 3.09 12.48 3.57 ;
    END
  END VPWR
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.085 0.845 6.325 1.015 ;
        RECT 0.615 2.33 0.945 2.5 ;
        RECT 0.635 0.28 0.865 0.64 ;
        RECT 2.255 0.28 2.425 0.61 ;
        RECT 4.335 0.28 4.505 0.61 ;
        RECT 6.155 1.015 6.325 1.185 ;
        RECT 6.155 1.185 12.125 1.355 ;
        RECT 6.935 0.28 7.105 0.61 ;
        RECT 11.095 0.28 11.265 0.61 ;
      LAYER mcon ;
        RECT 0.695 0.41 0.865 0.58 ;
        RECT 0.695 0.845 0.865 1.015 ;
        RECT 0.695 2.33 0.865 2.5 ;
        RECT 2.255 0.41 2.425 0.58 ;
        RECT 2.255 0.845 2.425 1.015 ;
        RECT 4.335 0.41 4.505 0.58 ;
        RECT 4.335 0.845 4.505 1.015 ;
        RECT 6.935 0.41 7.105 0.58 ;
        RECT 6.935 1.185 7.105 1.355 ;
        RECT 11.095 0.41 11.265 0.58 ;
        RECT 11.095 1.185 11.265 1.355 ;
      LAYER met1 ;
        RECT 0.635 0.38 0.925 0.61 ;
        RECT 0.665 0.61 0.895 2.56 ;
        RECT 2.195 0.38 2.485 0.61 ;
        RECT 2.225 0.61 2.455 1.075 ;
        RECT 4.275 0.38 4.565 0.61 ;
        RECT 4.305 0.61 4.535 1.075 ;
        RECT 6.875 0.38 7.165 0.61 ;
        RECT 6.905 0.61 7.135 1.415 ;
        RECT 11.035 0.38 11.325 0.61 ;
        RECT 11.065 0.61 11.295 1.415 ;
    END
  END OUT
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.095 2.33 0.425 2.5 ;
        RECT 0.155 2.69 0.805 2.86 ;
        RECT 0.175 2.5 0.345 2.69 ;
        RECT 0.635 2.86 0.805 2.92 ;
        RECT 3.295 0.28 3.465 0.61 ;
        RECT 11.675 2.69 12.325 2.86 ;
        RECT 11.675 2.86 11.845 2.92 ;
        RECT 12.055 2.33 12.385 2.5 ;
        RECT 12.135 2.5 12.305 2.69 ;
      LAYER mcon ;
        RECT 0.635 2.75 0.805 2.92 ;
        RECT 3.295 0.41 3.465 0.58 ;
        RECT 11.675 2.75 11.845 2.92 ;
      LAYER met1 ;
        RECT 0.575 2.72 11.905 2.95 ;
        RECT 3.235 0.38 3.525 0.61 ;
        RECT 3.265 0.61 3.495 2.72 ;
    END
  END PC
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.395 2.545 5.985 2.715 ;
        RECT 1.595 2.32 1.765 2.545 ;
    END
  END B
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.055 1.865 5.985 2.035 ;
        RECT 2.555 2.035 2.725 2.12 ;
    END
  END A
  PIN OUT_B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.355 1.185 5.985 1.355 ;
        RECT 1.215 0.28 1.385 0.61 ;
        RECT 5.375 0.28 5.545 0.61 ;
        RECT 6.495 0.845 11.785 1.015 ;
        RECT 7.975 0.28 8.145 0.61 ;
        RECT 10.055 0.28 10.225 0.61 ;
        RECT 11.535 2.33 11.865 2.5 ;
        RECT 11.615 0.28 11.845 0.64 ;
      LAYER mcon ;
        RECT 1.215 0.41 1.385 0.58 ;
        RECT 1.215 1.185 1.385 1.355 ;
        RECT 5.375 0.41 5.545 0.58 ;
        RECT 5.375 1.185 5.545 1.355 ;
        RECT 5.815 1.185 5.985 1.355 ;
        RECT 6.495 0.845 6.665 1.015 ;
        RECT 7.975 0.41 8.145 0.58 ;
        RECT 7.975 0.845 8.145 1.015 ;
        RECT 10.055 0.41 10.225 0.58 ;
        RECT 10.055 0.845 10.225 1.015 ;
        RECT 11.615 0.41 11.785 0.58 ;
        RECT 11.615 0.845 11.785 1.015 ;
        RECT 11.615 2.33 11.785 2.5 ;
      LAYER met1 ;
        RECT 1.155 0.38 1.445 0.61 ;
        RECT 1.185 0.61 1.415 1.415 ;
        RECT 5.315 0.38 5.605 0.61 ;
        RECT 5.345 0.61 5.575 1.415 ;
        RECT 5.755 0.815 6.725 1.045 ;
        RECT 5.785 0.785 6.015 0.815 ;
        RECT 5.785 1.045 6.015 1.415 ;
        RECT 7.915 0.38 8.205 0.61 ;
        RECT 7.945 0.61 8.175 1.075 ;
        RECT 9.995 0.38 10.285 0.61 ;
        RECT 10.025 0.61 10.255 1.075 ;
        RECT 11.555 0.38 11.845 0.61 ;
        RECT 11.585 0.61 11.815 2.56 ;
    END
  END OUT_B
  PIN B_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.095 2.885 6.325 3.055 ;
        RECT 6.155 2.545 11.085 2.715 ;
        RECT 6.155 2.715 6.325 2.885 ;
        RECT 10.715 2.32 10.885 2.545 ;
    END
  END B_B
  PIN A_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.955 2.205 6.325 2.375 ;
        RECT 6.155 1.865 10.725 2.035 ;
        RECT 6.155 2.035 6.325 2.205 ;
        RECT 9.755 2.035 9.925 2.12 ;
    END
  END A_B
  OBS
    LAYER li1 ;
      RECT 0.965 1.525 3.295 1.695 ;
      RECT 1.735 0.28 1.905 0.61 ;
      RECT 2.775 0.28 2.945 0.61 ;
      RECT 3.465 1.525 6.025 1.695 ;
      RECT 3.815 0.28 3.985 0.61 ;
      RECT 4.855 0.28 5.025 0.61 ;
      RECT 6.435 1.525 9.015 1.695 ;
      RECT 6.495 2.205 9.525 2.375 ;
      RECT 6.495 2.885 11.09 3.055 ;
      RECT 7.455 0.28 7.625 0.61 ;
      RECT 8.495 0.28 8.665 0.61 ;
      RECT 9.185 1.525 11.275 1.695 ;
      RECT 9.535 0.28 9.705 0.61 ;
      RECT 10.575 0.28 10.745 0.61 ;
    LAYER met1 ;
      RECT 1.675 0.38 1.965 0.61 ;
      RECT 1.705 0.61 1.935 1.755 ;
      RECT 2.715 0.38 3.005 0.61 ;
      RECT 2.745 0.61 2.975 1.755 ;
      RECT 3.755 0.38 4.045 0.61 ;
      RECT 3.785 0.61 4.015 1.755 ;
      RECT 4.795 0.38 5.085 0.61 ;
      RECT 4.825 0.61 5.055 1.755 ;
      RECT 7.395 0.38 7.685 0.61 ;
      RECT 7.425 0.61 7.655 1.755 ;
      RECT 8.435 0.38 8.725 0.61 ;
      RECT 8.465 0.61 8.695 1.755 ;
      RECT 9.475 0.38 9.765 0.61 ;
      RECT 9.505 0.61 9.735 1.755 ;
      RECT 10.515 0.38 10.805 0.61 ;
      RECT 10.545 0.61 10.775 1.755 ;
    LAYER mcon ;
      RECT 1.735 0.41 1.905 0.58 ;
      RECT 1.735 1.525 1.905 1.695 ;
      RECT 2.775 0.41 2.945 0.58 ;
      RECT 2.775 1.525 2.945 1.695 ;
      RECT 3.815 0.41 3.985 0.58 ;
      RECT 3.815 1.525 3.985 1.695 ;
      RECT 4.855 0.41 5.025 0.58 ;
      RECT 4.855 1.525 5.025 1.695 ;
      RECT 7.455 0.41 7.625 0.58 ;
      RECT 7.455 1.525 7.625 1.695 ;
      RECT 8.495 0.41 8.665 0.58 ;
      RECT 8.495 1.525 8.665 1.695 ;
      RECT 9.535 0.41 9.705 0.58 ;
      RECT 9.535 1.525 9.705 1.695 ;
      RECT 10.575 0.41 10.745 0.58 ;
      RECT 10.575 1.525 10.745 1.695 ;
  END
END wcl__wcs_xor2_1

END LIBRARY
