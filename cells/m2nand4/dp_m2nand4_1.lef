# Written by `python -m dense_pulse.lef` from the layout of dp_m2nand4_1; do not edit.
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO dp_m2nand4_1
  CLASS CORE ;
  FOREIGN dp_m2nand4_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.660 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.085 1.095 0.595 1.285 ;
    END
  END CLK
  PIN L0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.954000 ;
    PORT
      LAYER li1 ;
        RECT 4.880 1.095 5.390 1.285 ;
    END
  END L0
  PIN L1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.747000 ;
    PORT
      LAYER li1 ;
        RECT 5.560 1.095 6.070 1.285 ;
    END
  END L1
  PIN L2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.540000 ;
    PORT
      LAYER li1 ;
        RECT 7.460 1.095 7.970 1.285 ;
    END
  END L2
  PIN L3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.333000 ;
    PORT
      LAYER li1 ;
        RECT 8.140 1.095 8.650 1.285 ;
    END
  END L3
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 9.660 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 9.660 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 9.850 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 9.660 2.960 ;
    END
  END VPWR
  PIN Y0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.340 1.095 3.850 1.285 ;
    END
  END Y0
  PIN Y1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.590 1.095 3.100 1.285 ;
    END
  END Y1
  PIN Y2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.910 1.095 2.420 1.285 ;
    END
  END Y2
  PIN Y3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.170 1.095 1.680 1.285 ;
    END
  END Y3
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 9.660 0.085 ;
        RECT 0.195 0.085 0.365 0.755 ;
        RECT 1.820 0.085 1.990 0.755 ;
        RECT 2.820 0.255 7.720 0.425 ;
        RECT 8.410 0.255 9.440 0.425 ;
        RECT 2.820 0.425 2.990 1.095 ;
        RECT 5.830 0.425 6.000 0.755 ;
        RECT 6.690 0.425 6.860 1.795 ;
        RECT 7.550 0.425 7.720 0.755 ;
        RECT 8.410 0.425 8.580 0.755 ;
        RECT 9.270 0.425 9.440 1.795 ;
        RECT 0.830 0.595 1.000 1.455 ;
        RECT 1.390 0.595 1.560 1.095 ;
        RECT 2.250 0.595 2.420 1.095 ;
        RECT 3.250 0.595 3.420 0.925 ;
        RECT 3.680 0.595 3.850 1.095 ;
        RECT 4.110 0.595 4.280 0.925 ;
        RECT 4.540 0.595 4.710 1.455 ;
        RECT 6.260 0.595 6.430 1.455 ;
        RECT 7.120 0.595 7.290 1.455 ;
        RECT 8.840 0.595 9.010 1.455 ;
        RECT 1.390 1.285 1.560 1.795 ;
        RECT 2.250 1.285 2.420 1.795 ;
        RECT 2.820 1.285 2.990 2.465 ;
        RECT 3.680 1.285 3.850 1.455 ;
        RECT 0.195 1.455 1.000 1.625 ;
        RECT 3.680 1.455 6.430 1.625 ;
        RECT 7.120 1.455 9.010 1.625 ;
        RECT 0.195 1.625 0.365 2.465 ;
        RECT 3.680 1.625 3.850 2.465 ;
        RECT 7.120 1.625 7.290 2.465 ;
        RECT 1.100 1.795 1.560 1.965 ;
        RECT 1.960 1.795 2.420 1.965 ;
        RECT 4.540 1.795 4.710 2.465 ;
        RECT 6.260 1.795 6.860 1.965 ;
        RECT 7.980 1.795 9.440 1.965 ;
        RECT 1.100 1.965 1.270 2.465 ;
        RECT 1.960 1.965 2.130 2.465 ;
        RECT 6.260 1.965 6.430 2.465 ;
        RECT 7.980 1.965 8.150 2.465 ;
        RECT 8.840 1.965 9.010 2.465 ;
        RECT 0.670 2.135 0.840 2.635 ;
        RECT 1.530 2.135 1.700 2.635 ;
        RECT 2.390 2.135 2.560 2.635 ;
        RECT 3.250 2.135 3.420 2.635 ;
        RECT 4.110 2.135 4.280 2.635 ;
        RECT 4.970 2.135 5.140 2.635 ;
        RECT 5.400 2.135 5.570 2.465 ;
        RECT 5.830 2.135 6.000 2.635 ;
        RECT 6.690 2.135 6.860 2.635 ;
        RECT 7.550 2.135 7.720 2.635 ;
        RECT 8.410 2.135 8.580 2.635 ;
        RECT 9.270 2.135 9.440 2.635 ;
        RECT 0.000 2.635 9.660 2.805 ;
      LAYER met1 ;
        RECT 3.220 0.240 3.450 0.825 ;
        RECT 4.080 0.240 4.310 0.825 ;
        RECT 1.900 1.765 2.190 1.810 ;
        RECT 4.480 1.765 4.770 1.810 ;
        RECT 7.060 1.765 7.350 1.810 ;
        RECT 1.900 1.810 7.350 1.950 ;
        RECT 1.900 1.950 2.190 1.995 ;
        RECT 4.480 1.950 4.770 1.995 ;
        RECT 7.060 1.950 7.350 1.995 ;
        RECT 1.040 2.105 1.330 2.150 ;
        RECT 5.340 2.105 5.630 2.150 ;
        RECT 7.920 2.105 8.210 2.150 ;
        RECT 1.040 2.150 8.210 2.290 ;
        RECT 1.040 2.290 1.330 2.335 ;
        RECT 5.340 2.290 5.630 2.335 ;
        RECT 7.920 2.290 8.210 2.335 ;
  END
END dp_m2nand4_1
END LIBRARY
