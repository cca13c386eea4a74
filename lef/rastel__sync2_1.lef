VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO rastel__sync2_1
  CLASS CORE ;
  FOREIGN rastel__sync2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.340 BY 2.720 ;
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
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.740 0.085 1.070 0.530 ;
        RECT 1.855 0.085 2.185 0.530 ;
        RECT 4.125 0.085 4.455 0.530 ;
        RECT 6.395 0.085 6.725 0.530 ;
        RECT 8.665 0.085 8.995 0.530 ;
        RECT 10.935 0.085 11.265 0.530 ;
        RECT 12.075 0.085 12.405 0.530 ;
        RECT 0.000 -0.085 13.340 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 13.340 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 13.340 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 13.530 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 13.340 2.805 ;
        RECT 0.740 2.190 1.070 2.635 ;
        RECT 1.855 2.190 2.185 2.635 ;
        RECT 4.125 2.190 4.455 2.635 ;
        RECT 6.395 2.190 6.725 2.635 ;
        RECT 8.665 2.190 8.995 2.635 ;
        RECT 10.935 2.190 11.265 2.635 ;
        RECT 12.075 2.190 12.405 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 13.340 2.960 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.610900 ;
    PORT
      LAYER li1 ;
        RECT 12.735 1.955 12.905 2.440 ;
        RECT 12.565 1.785 12.905 1.955 ;
        RECT 12.735 0.280 12.905 1.785 ;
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
        RECT 3.990 1.790 4.160 1.870 ;
        RECT 4.760 1.790 4.930 2.440 ;
        RECT 3.990 1.620 4.930 1.790 ;
        RECT 3.990 1.540 4.160 1.620 ;
        RECT 3.510 0.765 3.680 1.095 ;
        RECT 4.420 1.070 4.590 1.400 ;
        RECT 4.760 0.280 4.930 1.620 ;
        RECT 5.100 1.580 5.270 2.060 ;
        RECT 5.100 0.765 5.270 1.095 ;
        RECT 5.440 0.280 5.610 2.440 ;
        RECT 5.780 1.520 5.950 1.910 ;
        RECT 6.260 1.830 6.430 1.910 ;
        RECT 7.030 1.830 7.200 2.440 ;
        RECT 6.260 1.660 7.200 1.830 ;
        RECT 6.260 1.580 6.430 1.660 ;
        RECT 5.780 0.410 5.950 1.095 ;
        RECT 6.690 1.070 6.860 1.400 ;
        RECT 7.030 0.280 7.200 1.660 ;
        RECT 7.370 1.520 7.540 1.910 ;
        RECT 7.370 0.410 7.540 1.095 ;
        RECT 7.710 0.280 7.880 2.440 ;
        RECT 8.050 1.580 8.220 2.060 ;
        RECT 8.530 1.790 8.700 1.870 ;
        RECT 9.300 1.790 9.470 2.440 ;
        RECT 8.530 1.620 9.470 1.790 ;
        RECT 8.530 1.540 8.700 1.620 ;
        RECT 8.050 0.765 8.220 1.095 ;
        RECT 8.960 1.070 9.130 1.400 ;
        RECT 9.300 0.280 9.470 1.620 ;
        RECT 9.640 1.580 9.810 2.060 ;
        RECT 9.640 0.765 9.810 1.095 ;
        RECT 9.980 0.280 10.150 2.440 ;
        RECT 10.320 1.520 10.490 1.910 ;
        RECT 10.800 1.320 10.970 1.400 ;
        RECT 11.575 1.320 11.745 2.440 ;
        RECT 10.800 1.150 11.745 1.320 ;
        RECT 10.320 0.410 10.490 1.095 ;
        RECT 10.800 1.070 10.970 1.150 ;
        RECT 11.575 0.870 11.745 1.150 ;
        RECT 11.915 1.070 12.085 1.400 ;
        RECT 12.395 0.870 12.565 1.400 ;
        RECT 11.575 0.700 12.565 0.870 ;
        RECT 11.575 0.280 11.745 0.700 ;
      LAYER met1 ;
        RECT 0.205 1.860 9.870 2.090 ;
        RECT 1.315 1.490 10.550 1.720 ;
        RECT 3.110 1.120 4.650 1.350 ;
        RECT 5.380 1.120 6.920 1.350 ;
        RECT 7.650 1.120 9.190 1.350 ;
        RECT 9.920 1.120 12.145 1.350 ;
        RECT 1.315 0.750 9.870 0.980 ;
        RECT 0.205 0.380 10.550 0.610 ;
  END
END rastel__sync2_1
END LIBRARY

