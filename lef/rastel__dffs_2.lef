VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO rastel__dffs_2
  CLASS CORE ;
  FOREIGN rastel__dffs_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.500 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.780 0.775 1.275 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 2.150 1.615 2.320 1.910 ;
        RECT 1.985 1.445 2.320 1.615 ;
        RECT 2.150 1.150 2.320 1.445 ;
    END
  END D
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 5.460 1.070 5.630 1.400 ;
        RECT 7.885 0.845 8.215 1.015 ;
        RECT 7.965 0.410 8.135 0.845 ;
      LAYER met1 ;
        RECT 5.400 1.120 8.195 1.350 ;
        RECT 7.905 0.380 8.195 1.120 ;
    END
  END SET_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.740 0.085 1.070 0.530 ;
        RECT 1.855 0.085 2.185 0.530 ;
        RECT 4.125 0.085 4.455 0.530 ;
        RECT 4.685 0.085 5.015 0.530 ;
        RECT 8.600 0.085 8.930 0.530 ;
        RECT 9.740 0.085 10.070 0.530 ;
        RECT 10.875 0.085 11.205 0.530 ;
        RECT 0.000 -0.085 11.500 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 11.500 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 11.500 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 11.690 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 11.500 2.805 ;
        RECT 0.740 2.190 1.070 2.635 ;
        RECT 1.855 2.190 2.185 2.635 ;
        RECT 4.125 2.190 4.455 2.635 ;
        RECT 5.140 2.190 5.470 2.635 ;
        RECT 8.135 2.190 8.465 2.635 ;
        RECT 9.740 2.190 10.070 2.635 ;
        RECT 10.875 2.190 11.205 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 11.500 2.960 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.789700 ;
    PORT
      LAYER li1 ;
        RECT 10.400 1.955 10.570 2.440 ;
        RECT 10.265 1.785 10.570 1.955 ;
        RECT 10.400 0.280 10.570 1.785 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.265 1.830 0.435 2.440 ;
        RECT 1.035 1.830 1.205 1.910 ;
        RECT 0.265 1.660 1.205 1.830 ;
        RECT 0.265 0.280 0.435 1.660 ;
        RECT 1.035 1.580 1.205 1.660 ;
        RECT 1.375 0.280 1.545 2.440 ;
        RECT 2.490 0.280 2.660 2.440 ;
        RECT 2.830 1.520 3.000 1.910 ;
        RECT 2.830 0.410 3.000 1.095 ;
        RECT 3.170 0.280 3.340 2.440 ;
        RECT 3.510 1.580 3.680 2.060 ;
        RECT 4.765 2.020 4.935 2.440 ;
        RECT 5.800 2.020 5.970 2.440 ;
        RECT 3.990 1.850 5.970 2.020 ;
        RECT 3.990 1.580 4.160 1.850 ;
        RECT 3.510 0.765 3.680 1.095 ;
        RECT 4.980 1.070 5.150 1.400 ;
        RECT 5.800 0.280 5.970 1.850 ;
        RECT 6.140 1.580 6.310 2.060 ;
        RECT 6.480 1.355 6.650 2.440 ;
        RECT 7.320 2.020 7.490 2.440 ;
        RECT 8.680 2.020 8.850 2.440 ;
        RECT 6.900 1.580 7.070 1.910 ;
        RECT 7.320 1.850 8.850 2.020 ;
        RECT 8.900 1.355 9.070 1.555 ;
        RECT 6.480 1.185 9.070 1.355 ;
        RECT 6.140 0.765 6.310 1.095 ;
        RECT 6.480 0.280 6.650 1.185 ;
        RECT 6.820 0.845 7.150 1.015 ;
        RECT 8.385 0.870 8.715 1.015 ;
        RECT 9.240 0.870 9.410 2.440 ;
        RECT 10.060 0.870 10.230 1.400 ;
        RECT 8.385 0.845 10.230 0.870 ;
        RECT 6.900 0.410 7.070 0.845 ;
        RECT 8.465 0.785 10.230 0.845 ;
        RECT 8.550 0.700 10.230 0.785 ;
        RECT 9.240 0.280 9.410 0.700 ;
      LAYER met1 ;
        RECT 0.205 1.860 6.370 2.090 ;
        RECT 6.840 1.720 7.130 1.860 ;
        RECT 1.315 1.490 7.130 1.720 ;
        RECT 3.110 1.120 5.210 1.350 ;
        RECT 1.315 0.750 6.370 0.980 ;
        RECT 0.205 0.380 7.130 0.610 ;
  END
END rastel__dffs_2
END LIBRARY

