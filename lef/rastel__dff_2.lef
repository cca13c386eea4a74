VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO rastel__dff_2
  CLASS CORE ;
  FOREIGN rastel__dff_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.740 BY 2.720 ;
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
        RECT 7.425 0.085 7.755 0.530 ;
        RECT 0.000 -0.085 8.740 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 8.740 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.740 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 8.930 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 8.740 2.805 ;
        RECT 0.740 2.190 1.070 2.635 ;
        RECT 1.855 2.190 2.185 2.635 ;
        RECT 4.125 2.190 4.455 2.635 ;
        RECT 6.395 2.190 6.725 2.635 ;
        RECT 7.425 2.190 7.755 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 8.740 2.960 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.603450 ;
    PORT
      LAYER li1 ;
        RECT 6.950 1.955 7.120 2.440 ;
        RECT 6.950 1.785 7.215 1.955 ;
        RECT 6.950 0.280 7.120 1.785 ;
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
        RECT 5.780 0.410 5.950 1.095 ;
        RECT 6.260 0.780 6.430 1.325 ;
        RECT 7.290 0.780 7.460 1.325 ;
        RECT 7.770 1.070 7.940 1.400 ;
        RECT 8.110 0.280 8.280 2.440 ;
      LAYER met1 ;
        RECT 0.205 1.860 5.330 2.090 ;
        RECT 1.315 1.490 6.010 1.720 ;
        RECT 3.110 1.120 4.650 1.350 ;
        RECT 5.380 1.120 8.000 1.350 ;
        RECT 1.315 0.750 5.330 0.980 ;
        RECT 6.200 0.750 8.340 0.980 ;
        RECT 0.205 0.380 6.010 0.610 ;
  END
END rastel__dff_2
END LIBRARY

