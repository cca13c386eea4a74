VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO rastel__dffr_1
  CLASS CORE ;
  FOREIGN rastel__dffr_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.040 BY 2.720 ;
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
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 4.350 1.070 4.520 1.400 ;
        RECT 8.295 0.845 8.625 1.015 ;
        RECT 8.375 0.595 8.545 0.845 ;
        RECT 8.375 0.425 9.055 0.595 ;
        RECT 8.375 0.410 8.545 0.425 ;
      LAYER met1 ;
        RECT 4.290 1.120 8.185 1.350 ;
        RECT 7.895 0.610 8.185 1.120 ;
        RECT 7.895 0.380 8.605 0.610 ;
    END
  END RESET_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.740 0.085 1.070 0.530 ;
        RECT 1.855 0.085 2.185 0.530 ;
        RECT 4.965 0.085 5.295 0.530 ;
        RECT 5.525 0.085 5.855 0.530 ;
        RECT 7.875 0.085 8.205 0.530 ;
        RECT 9.875 0.085 10.205 0.530 ;
        RECT 0.000 -0.085 11.040 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 11.040 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 11.040 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 11.230 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 11.040 2.805 ;
        RECT 0.740 2.190 1.070 2.635 ;
        RECT 1.855 2.190 2.185 2.635 ;
        RECT 4.510 2.190 4.840 2.635 ;
        RECT 5.525 2.190 5.855 2.635 ;
        RECT 7.875 2.190 8.205 2.635 ;
        RECT 9.315 2.190 9.645 2.635 ;
        RECT 9.875 2.190 10.205 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 11.040 2.960 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.610900 ;
    PORT
      LAYER li1 ;
        RECT 10.510 1.955 10.680 2.440 ;
        RECT 10.510 1.785 10.895 1.955 ;
        RECT 10.510 0.280 10.680 1.785 ;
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
        RECT 3.170 1.355 3.340 2.440 ;
        RECT 3.590 1.580 3.760 2.060 ;
        RECT 4.010 2.020 4.180 2.440 ;
        RECT 5.045 2.020 5.215 2.440 ;
        RECT 4.010 1.850 5.215 2.020 ;
        RECT 4.830 1.535 5.000 1.615 ;
        RECT 6.160 1.535 6.330 2.440 ;
        RECT 6.500 1.580 6.670 2.060 ;
        RECT 4.830 1.365 6.330 1.535 ;
        RECT 3.170 1.185 4.180 1.355 ;
        RECT 4.830 1.285 5.000 1.365 ;
        RECT 2.830 0.410 3.000 1.095 ;
        RECT 3.170 0.280 3.340 1.185 ;
        RECT 3.510 0.845 3.840 1.015 ;
        RECT 4.010 0.870 4.180 1.185 ;
        RECT 5.820 0.870 5.990 1.095 ;
        RECT 3.590 0.780 3.760 0.845 ;
        RECT 4.010 0.700 5.990 0.870 ;
        RECT 6.160 0.280 6.330 1.365 ;
        RECT 6.840 1.355 7.010 2.440 ;
        RECT 8.715 2.020 8.885 2.440 ;
        RECT 7.260 1.580 7.430 1.910 ;
        RECT 7.740 1.850 9.565 2.020 ;
        RECT 7.740 1.580 7.910 1.850 ;
        RECT 9.055 1.355 9.225 1.435 ;
        RECT 6.840 1.185 9.225 1.355 ;
        RECT 6.500 0.765 6.670 1.095 ;
        RECT 6.840 0.280 7.010 1.185 ;
        RECT 9.055 1.105 9.225 1.185 ;
        RECT 9.395 1.320 9.565 1.850 ;
        RECT 10.170 1.320 10.340 1.400 ;
        RECT 9.395 1.150 10.340 1.320 ;
        RECT 7.180 0.845 7.510 1.015 ;
        RECT 7.260 0.410 7.430 0.845 ;
        RECT 9.395 0.280 9.565 1.150 ;
        RECT 10.170 1.070 10.340 1.150 ;
      LAYER met1 ;
        RECT 0.205 1.860 6.730 2.090 ;
        RECT 7.200 1.720 7.490 1.860 ;
        RECT 1.315 1.490 7.490 1.720 ;
        RECT 1.315 0.750 6.730 0.980 ;
        RECT 0.205 0.380 7.490 0.610 ;
  END
END rastel__dffr_1
END LIBRARY

