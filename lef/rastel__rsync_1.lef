VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO rastel__rsync_1
  CLASS CORE ;
  FOREIGN rastel__rsync_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 17.940 BY 2.720 ;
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
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER li1 ;
        RECT 3.875 1.070 4.045 1.400 ;
        RECT 8.375 1.070 8.545 1.400 ;
        RECT 11.135 1.070 11.305 1.400 ;
        RECT 15.080 0.845 15.410 1.015 ;
        RECT 15.160 0.595 15.330 0.845 ;
        RECT 15.160 0.425 15.495 0.595 ;
        RECT 15.160 0.410 15.330 0.425 ;
      LAYER met1 ;
        RECT 3.815 1.120 14.970 1.350 ;
        RECT 14.680 0.610 14.970 1.120 ;
        RECT 14.680 0.380 15.390 0.610 ;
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
        RECT 4.490 0.085 4.820 0.530 ;
        RECT 5.050 0.085 5.380 0.530 ;
        RECT 7.400 0.085 7.730 0.530 ;
        RECT 11.750 0.085 12.080 0.530 ;
        RECT 12.310 0.085 12.640 0.530 ;
        RECT 14.660 0.085 14.990 0.530 ;
        RECT 16.660 0.085 16.990 0.530 ;
        RECT 0.000 -0.085 17.940 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 17.940 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 17.940 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 18.130 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 17.940 2.805 ;
        RECT 0.740 2.190 1.070 2.635 ;
        RECT 4.035 2.190 4.365 2.635 ;
        RECT 5.050 2.190 5.380 2.635 ;
        RECT 7.400 2.190 7.730 2.635 ;
        RECT 8.635 2.190 8.965 2.635 ;
        RECT 11.295 2.190 11.625 2.635 ;
        RECT 12.310 2.190 12.640 2.635 ;
        RECT 14.660 2.190 14.990 2.635 ;
        RECT 16.100 2.190 16.430 2.635 ;
        RECT 16.660 2.190 16.990 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 17.940 2.960 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.610900 ;
    PORT
      LAYER li1 ;
        RECT 17.295 1.955 17.465 2.440 ;
        RECT 17.165 1.785 17.465 1.955 ;
        RECT 17.295 0.280 17.465 1.785 ;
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
        RECT 2.695 1.355 2.865 2.440 ;
        RECT 3.115 1.580 3.285 2.060 ;
        RECT 3.535 2.020 3.705 2.440 ;
        RECT 4.570 2.020 4.740 2.440 ;
        RECT 3.535 1.850 4.740 2.020 ;
        RECT 4.355 1.535 4.525 1.615 ;
        RECT 5.685 1.535 5.855 2.440 ;
        RECT 6.025 1.580 6.195 2.060 ;
        RECT 4.355 1.365 5.855 1.535 ;
        RECT 2.695 1.185 3.705 1.355 ;
        RECT 4.355 1.285 4.525 1.365 ;
        RECT 2.355 0.410 2.525 1.095 ;
        RECT 2.695 0.280 2.865 1.185 ;
        RECT 3.035 0.845 3.365 1.015 ;
        RECT 3.535 0.870 3.705 1.185 ;
        RECT 5.345 0.870 5.515 1.095 ;
        RECT 3.115 0.780 3.285 0.845 ;
        RECT 3.535 0.700 5.515 0.870 ;
        RECT 5.685 0.280 5.855 1.365 ;
        RECT 6.365 1.355 6.535 2.440 ;
        RECT 8.035 2.020 8.205 2.440 ;
        RECT 9.275 2.020 9.445 2.440 ;
        RECT 6.785 1.580 6.955 1.910 ;
        RECT 7.265 1.850 9.445 2.020 ;
        RECT 7.265 1.580 7.435 1.850 ;
        RECT 7.695 1.355 7.865 1.435 ;
        RECT 6.365 1.185 7.865 1.355 ;
        RECT 6.025 0.765 6.195 1.095 ;
        RECT 6.365 0.280 6.535 1.185 ;
        RECT 7.695 1.105 7.865 1.185 ;
        RECT 6.705 0.845 7.035 1.015 ;
        RECT 6.785 0.410 6.955 0.845 ;
        RECT 8.715 0.280 8.885 1.850 ;
        RECT 9.275 0.280 9.445 1.850 ;
        RECT 9.615 1.520 9.785 1.910 ;
        RECT 9.955 1.355 10.125 2.440 ;
        RECT 10.375 1.580 10.545 2.060 ;
        RECT 10.795 2.020 10.965 2.440 ;
        RECT 11.830 2.020 12.000 2.440 ;
        RECT 10.795 1.850 12.000 2.020 ;
        RECT 11.615 1.535 11.785 1.615 ;
        RECT 12.945 1.535 13.115 2.440 ;
        RECT 13.285 1.580 13.455 2.060 ;
        RECT 11.615 1.365 13.115 1.535 ;
        RECT 9.955 1.185 10.965 1.355 ;
        RECT 11.615 1.285 11.785 1.365 ;
        RECT 9.615 0.410 9.785 1.095 ;
        RECT 9.955 0.280 10.125 1.185 ;
        RECT 10.295 0.845 10.625 1.015 ;
        RECT 10.795 0.870 10.965 1.185 ;
        RECT 12.605 0.870 12.775 1.095 ;
        RECT 10.375 0.780 10.545 0.845 ;
        RECT 10.795 0.700 12.775 0.870 ;
        RECT 12.945 0.280 13.115 1.365 ;
        RECT 13.625 1.355 13.795 2.440 ;
        RECT 15.500 2.020 15.670 2.440 ;
        RECT 14.045 1.580 14.215 1.910 ;
        RECT 14.525 1.850 16.350 2.020 ;
        RECT 14.525 1.580 14.695 1.850 ;
        RECT 15.840 1.355 16.010 1.435 ;
        RECT 13.625 1.185 16.010 1.355 ;
        RECT 13.285 0.765 13.455 1.095 ;
        RECT 13.625 0.280 13.795 1.185 ;
        RECT 15.840 1.105 16.010 1.185 ;
        RECT 16.180 1.320 16.350 1.850 ;
        RECT 16.955 1.320 17.125 1.400 ;
        RECT 16.180 1.150 17.125 1.320 ;
        RECT 13.965 0.845 14.295 1.015 ;
        RECT 14.045 0.410 14.215 0.845 ;
        RECT 16.180 0.280 16.350 1.150 ;
        RECT 16.955 1.070 17.125 1.150 ;
      LAYER met1 ;
        RECT 6.295 2.090 7.445 2.230 ;
        RECT 0.205 2.000 13.515 2.090 ;
        RECT 0.205 1.860 6.585 2.000 ;
        RECT 7.155 1.860 13.515 2.000 ;
        RECT 6.725 1.720 7.015 1.860 ;
        RECT 13.985 1.720 14.275 1.860 ;
        RECT 1.315 1.490 14.275 1.720 ;
        RECT 1.315 0.750 13.515 0.980 ;
        RECT 0.205 0.380 14.275 0.610 ;
  END
END rastel__rsync_1
END LIBRARY

