# LEF of llsc__buf_2, written by views/lef.py from the cell's GDS
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO llsc__buf_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN llsc__buf_2 0.000 0.000 ;
  SIZE 2.400 BY 3.330 ;
  SYMMETRY X Y ;
  SITE llsc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.130 0.435 1.460 ;
    END
  END A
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
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.595 1.025 1.765 2.305 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.400 0.085 ;
      RECT 0.000 3.245 2.400 3.415 ;
      RECT 0.175 0.085 0.345 0.640 ;
      RECT 0.175 2.405 0.345 3.245 ;
      RECT 0.605 0.310 0.775 1.395 ;
      RECT 0.605 1.395 1.215 1.565 ;
      RECT 0.605 1.565 0.775 3.075 ;
      RECT 1.165 0.085 1.335 0.925 ;
      RECT 1.165 2.065 1.335 3.245 ;
      RECT 1.215 1.315 1.385 1.645 ;
      RECT 1.595 0.255 1.765 1.025 ;
      RECT 1.595 2.305 1.765 3.075 ;
      RECT 2.025 0.085 2.195 0.925 ;
      RECT 2.025 2.065 2.195 3.245 ;
  END
END llsc__buf_2

END LIBRARY
