# LEF of llsc__o21ai_1, written by views/lef.py from the cell's GDS
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO llsc__o21ai_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN llsc__o21ai_1 0.000 0.000 ;
  SIZE 2.400 BY 3.330 ;
  SYMMETRY X Y ;
  SITE llsc_site ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.500 1.560 0.830 1.770 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.050 1.560 1.380 1.770 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.575 1.560 1.615 1.770 ;
        RECT 1.615 1.500 1.785 1.830 ;
    END
  END B1
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.170 -0.055 0.310 0.055 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.580 2.590 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 2.400 3.570 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.955 0.325 2.265 3.055 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.400 0.085 ;
      RECT 0.000 3.245 2.400 3.415 ;
      RECT 0.305 0.325 0.475 0.760 ;
      RECT 0.305 0.760 1.405 0.930 ;
      RECT 0.305 2.045 0.475 3.055 ;
      RECT 0.475 2.400 1.955 2.570 ;
      RECT 0.855 0.085 1.025 0.590 ;
      RECT 1.405 0.325 1.575 0.930 ;
      RECT 1.405 2.740 1.575 3.245 ;
  END
END llsc__o21ai_1

END LIBRARY
