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
        RECT 1.085 1.550 1.305 1.780 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.505 1.550 0.825 1.780 ;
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
        RECT 1.375 0.810 2.125 1.040 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.880 0.085 ;
      RECT 0.000 3.245 2.880 3.415 ;
      RECT 0.215 2.000 1.375 2.170 ;
      RECT 0.215 2.170 0.385 3.010 ;
      RECT 0.275 0.085 0.445 0.925 ;
      RECT 0.505 1.210 0.675 1.550 ;
      RECT 0.795 2.340 0.965 3.245 ;
      RECT 1.085 1.210 1.255 1.550 ;
      RECT 1.375 0.255 1.545 0.810 ;
      RECT 1.375 2.000 1.545 2.905 ;
      RECT 1.375 2.905 2.535 3.075 ;
      RECT 1.615 1.210 1.785 1.550 ;
      RECT 1.955 1.040 2.125 2.670 ;
      RECT 2.295 1.210 2.465 1.550 ;
      RECT 2.475 0.085 2.645 0.925 ;
      RECT 2.535 2.340 2.705 3.075 ;
  END
END llsc__a22oi_1

END LIBRARY
