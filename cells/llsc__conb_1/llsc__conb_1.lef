# LEF of llsc__conb_1, written by views/lef.py from the cell's GDS
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO llsc__conb_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN llsc__conb_1 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE llsc_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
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
        RECT -0.190 1.580 1.150 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.960 3.570 ;
    END
  END VPWR
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.130 0.345 2.575 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.310 0.805 2.000 ;
    END
  END LO
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.960 0.085 ;
      RECT 0.000 3.245 0.960 3.415 ;
      RECT 0.175 0.085 0.345 0.640 ;
      RECT 0.345 1.130 0.435 1.460 ;
      RECT 0.515 1.670 0.605 2.000 ;
      RECT 0.605 2.245 0.775 3.245 ;
  END
END llsc__conb_1

END LIBRARY
