# LEF of llsc__a22oi_1, written by views/lef.py from the cell's GDS
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO llsc__a22oi_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN llsc__a22oi_1 0.000 0.000 ;
  SIZE 2.880 BY 3.330 ;
  SYMMETRY X Y ;
  SITE llsc_site ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.095 1.550 1.305 1.780 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.550 0.825 1.780 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.575 1.550 1.785 1.780 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.295 1.550 2.745 1.780 ;
    END
  END B2
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.880 0.240 ;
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
        RECT -0.190 1.580 3.070 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 2.880 3.570 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.415 0.810 2.125 1.040 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.880 0.085 ;
      RECT 0.000 3.245 2.880 3.415 ;
      RECT 0.340 2.065 1.415 2.235 ;
      RECT 0.340 2.235 0.510 3.075 ;
      RECT 0.375 0.085 0.545 0.610 ;
      RECT 0.605 1.210 0.775 1.550 ;
      RECT 0.870 2.405 1.040 3.245 ;
      RECT 1.135 1.210 1.305 1.550 ;
      RECT 1.415 0.280 1.585 0.810 ;
      RECT 1.415 2.065 1.585 2.905 ;
      RECT 1.415 2.905 2.485 3.075 ;
      RECT 1.615 1.210 1.785 1.550 ;
      RECT 1.955 1.040 2.125 2.735 ;
      RECT 2.295 1.210 2.465 1.550 ;
      RECT 2.450 0.085 2.620 0.610 ;
      RECT 2.485 2.065 2.655 3.075 ;
  END
END llsc__a22oi_1

END LIBRARY
