# LEF of llsc__inv_1, written by views/lef.py from the cell's GDS
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO llsc__inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN llsc__inv_1 0.000 0.000 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X Y ;
  SITE llsc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.550 0.540 1.880 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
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
        RECT -0.190 1.580 1.630 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.440 3.570 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.900 0.320 1.070 3.060 ;
        RECT 1.070 1.580 1.285 1.750 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.440 0.085 ;
      RECT 0.000 3.245 1.440 3.415 ;
      RECT 0.370 0.085 0.540 0.650 ;
      RECT 0.370 2.050 0.540 3.245 ;
  END
END llsc__inv_1

END LIBRARY
