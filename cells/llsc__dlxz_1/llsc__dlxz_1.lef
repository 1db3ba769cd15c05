# LEF of llsc__dlxz_1, written by views/lef.py from the cell's GDS
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO llsc__dlxz_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN llsc__dlxz_1 0.000 0.000 ;
  SIZE 7.680 BY 3.330 ;
  SYMMETRY X Y ;
  SITE llsc_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.475 1.180 2.185 1.410 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.515 0.780 1.095 1.180 ;
        RECT 0.515 1.180 1.305 1.410 ;
    END
  END GATE
  PIN TE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.355 1.180 7.065 1.410 ;
        RECT 6.485 0.780 7.065 1.180 ;
    END
  END TE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.680 0.240 ;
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
        RECT -0.190 1.580 7.870 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 7.680 3.570 ;
    END
  END VPWR
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.055 1.180 6.185 1.410 ;
    END
  END Z
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 7.680 0.085 ;
      RECT 0.000 3.245 7.680 3.415 ;
      RECT 0.175 0.640 0.345 1.875 ;
      RECT 0.175 1.875 2.065 2.045 ;
      RECT 0.175 2.045 0.345 2.690 ;
      RECT 1.265 0.085 1.435 0.970 ;
      RECT 1.265 2.360 1.435 3.245 ;
      RECT 2.065 1.795 2.235 2.125 ;
      RECT 2.355 0.640 2.525 1.410 ;
      RECT 2.355 1.410 2.575 1.625 ;
      RECT 2.355 2.360 2.575 2.690 ;
      RECT 2.405 1.625 2.575 2.360 ;
      RECT 2.575 1.875 3.985 2.045 ;
      RECT 3.075 1.180 4.535 1.410 ;
      RECT 3.445 0.085 3.615 0.970 ;
      RECT 3.445 2.360 3.615 3.245 ;
      RECT 4.535 0.640 4.705 2.690 ;
      RECT 5.005 1.410 5.225 1.625 ;
      RECT 5.005 1.625 5.175 2.360 ;
      RECT 5.005 2.360 5.225 2.690 ;
      RECT 5.055 0.640 5.225 1.180 ;
      RECT 5.345 1.795 5.515 1.875 ;
      RECT 5.345 1.875 7.235 2.045 ;
      RECT 5.345 2.045 5.515 2.125 ;
      RECT 6.145 0.085 6.315 0.970 ;
      RECT 6.145 2.360 6.315 3.245 ;
      RECT 7.235 0.640 7.405 2.690 ;
  END
END llsc__dlxz_1

END LIBRARY
