# LEF of llsc__dlxz_4, written by views/lef.py from the cell's GDS
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO llsc__dlxz_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN llsc__dlxz_4 0.000 0.000 ;
  SIZE 10.080 BY 3.330 ;
  SYMMETRY X Y ;
  SITE llsc_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.520 1.180 2.230 1.410 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.560 0.780 1.140 1.180 ;
        RECT 0.560 1.180 1.350 1.410 ;
    END
  END GATE
  PIN TE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.755 1.180 9.465 1.410 ;
        RECT 8.885 0.780 9.465 1.180 ;
    END
  END TE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.080 0.240 ;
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
        RECT -0.190 1.580 10.270 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 10.080 3.570 ;
    END
  END VPWR
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.950 1.180 8.585 1.410 ;
    END
  END Z
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 10.080 0.085 ;
      RECT 0.000 3.245 10.080 3.415 ;
      RECT 0.220 0.640 0.390 1.875 ;
      RECT 0.220 1.875 2.110 2.045 ;
      RECT 0.220 2.045 0.390 2.690 ;
      RECT 1.310 0.085 1.480 0.970 ;
      RECT 1.310 2.360 1.480 3.245 ;
      RECT 2.110 1.795 2.280 2.125 ;
      RECT 2.400 0.640 2.570 1.410 ;
      RECT 2.400 1.410 2.620 1.625 ;
      RECT 2.400 2.360 2.620 2.690 ;
      RECT 2.450 1.625 2.620 2.360 ;
      RECT 2.620 1.875 4.030 2.045 ;
      RECT 3.120 1.180 4.580 1.410 ;
      RECT 3.490 0.085 3.660 0.970 ;
      RECT 3.490 2.360 3.660 3.245 ;
      RECT 4.580 0.640 4.750 2.690 ;
      RECT 5.100 0.085 5.270 0.970 ;
      RECT 5.100 2.360 5.270 3.245 ;
      RECT 5.950 0.640 6.120 1.180 ;
      RECT 5.950 1.410 6.120 2.690 ;
      RECT 6.800 0.085 6.970 0.970 ;
      RECT 6.800 2.360 6.970 3.245 ;
      RECT 7.540 1.410 7.820 1.625 ;
      RECT 7.540 1.625 7.710 2.360 ;
      RECT 7.540 2.360 7.820 2.690 ;
      RECT 7.650 0.640 7.820 1.180 ;
      RECT 7.880 1.795 8.050 1.875 ;
      RECT 7.880 1.875 9.635 2.045 ;
      RECT 7.880 2.045 8.050 2.125 ;
      RECT 8.545 0.085 8.715 0.970 ;
      RECT 8.545 2.360 8.715 3.245 ;
      RECT 9.635 0.640 9.805 2.690 ;
  END
END llsc__dlxz_4

END LIBRARY
