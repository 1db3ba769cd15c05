# LEF of llsc__nand2_1, written by views/lef.py from the cell's GDS
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO llsc__nand2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN llsc__nand2_1 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE llsc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.550 0.705 1.880 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.215 1.550 1.765 1.880 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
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
        RECT -0.190 1.580 2.110 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.920 3.570 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.380 1.210 1.045 1.380 ;
        RECT 0.875 1.380 1.045 3.060 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.920 0.085 ;
      RECT 0.000 3.245 1.920 3.415 ;
      RECT 0.345 2.050 0.515 3.245 ;
      RECT 0.380 0.320 0.550 1.210 ;
      RECT 1.370 0.085 1.540 0.650 ;
      RECT 1.405 2.050 1.575 3.245 ;
  END
END llsc__nand2_1

END LIBRARY
