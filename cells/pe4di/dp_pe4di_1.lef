# Written by `python -m dense_pulse.lef` from the layout of dp_pe4di_1; do not edit.
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO dp_pe4di_1
  CLASS CORE ;
  FOREIGN dp_pe4di_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.340 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER li1 ;
        RECT 11.500 1.095 12.010 1.285 ;
    END
  END CLK
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.094500 ;
    PORT
      LAYER li1 ;
        RECT 12.230 1.095 12.740 1.285 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.094500 ;
    PORT
      LAYER li1 ;
        RECT 6.660 1.095 7.170 1.285 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.094500 ;
    PORT
      LAYER li1 ;
        RECT 5.600 1.095 6.110 1.285 ;
    END
  END D2
  PIN D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.094500 ;
    PORT
      LAYER li1 ;
        RECT 0.720 1.095 1.230 1.285 ;
    END
  END D3
  PIN EP0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.740 1.095 10.250 1.285 ;
    END
  END EP0
  PIN EP1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.540 1.095 9.050 1.285 ;
    END
  END EP1
  PIN EP2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.840 1.095 4.350 1.285 ;
    END
  END EP2
  PIN EP3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.480 1.095 2.990 1.285 ;
    END
  END EP3
  PIN N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.666000 ;
    PORT
      LAYER li1 ;
        RECT 3.160 1.095 3.670 1.285 ;
    END
  END N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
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
      LAYER met1 ;
        RECT 0.000 2.480 13.340 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 13.340 0.085 ;
        RECT 2.390 0.085 2.560 0.585 ;
        RECT 3.410 0.085 3.580 0.585 ;
        RECT 4.270 0.085 4.440 0.585 ;
        RECT 8.450 0.085 8.620 0.585 ;
        RECT 9.310 0.085 9.480 0.585 ;
        RECT 10.170 0.085 10.340 0.585 ;
        RECT 11.825 0.085 11.995 0.585 ;
        RECT 0.195 0.255 0.365 0.585 ;
        RECT 2.820 0.255 2.990 1.095 ;
        RECT 3.840 0.255 4.010 1.095 ;
        RECT 6.105 0.255 6.275 0.585 ;
        RECT 6.535 0.255 6.705 0.585 ;
        RECT 8.880 0.255 9.050 1.095 ;
        RECT 9.740 0.255 9.910 1.095 ;
        RECT 10.965 0.255 11.135 0.585 ;
        RECT 11.395 0.255 11.565 0.585 ;
        RECT 12.255 0.255 12.425 0.585 ;
        RECT 1.165 0.595 1.335 0.755 ;
        RECT 5.675 0.595 5.845 0.755 ;
        RECT 6.965 0.595 7.135 0.755 ;
        RECT 12.685 0.595 12.855 0.755 ;
        RECT 1.165 0.755 1.570 0.925 ;
        RECT 5.260 0.755 5.845 0.925 ;
        RECT 6.320 0.755 7.630 0.925 ;
        RECT 11.160 0.755 12.855 0.925 ;
        RECT 0.350 0.780 0.520 1.345 ;
        RECT 1.400 0.925 1.570 2.355 ;
        RECT 5.260 0.925 5.430 2.355 ;
        RECT 6.320 0.925 6.490 1.345 ;
        RECT 7.460 0.925 7.630 2.355 ;
        RECT 11.160 0.925 11.330 2.355 ;
        RECT 3.330 1.015 3.500 1.095 ;
        RECT 9.310 1.015 9.480 1.625 ;
        RECT 2.480 1.285 2.990 1.455 ;
        RECT 3.330 1.285 3.500 1.625 ;
        RECT 3.840 1.285 4.350 1.455 ;
        RECT 8.540 1.285 9.050 1.455 ;
        RECT 9.740 1.285 10.250 1.455 ;
        RECT 11.590 1.285 11.760 1.660 ;
        RECT 1.845 1.455 2.990 1.625 ;
        RECT 3.840 1.455 4.985 1.625 ;
        RECT 7.905 1.455 9.050 1.625 ;
        RECT 9.740 1.455 10.885 1.625 ;
        RECT 2.390 1.625 2.560 2.125 ;
        RECT 4.270 1.625 4.440 2.125 ;
        RECT 8.450 1.625 8.620 2.125 ;
        RECT 10.170 1.625 10.340 2.125 ;
        RECT 0.900 1.660 1.230 1.830 ;
        RECT 6.280 1.660 6.610 1.830 ;
        RECT 11.510 1.660 11.840 1.830 ;
        RECT 2.820 1.795 2.990 2.295 ;
        RECT 3.410 1.795 3.580 2.635 ;
        RECT 3.840 1.795 4.010 2.295 ;
        RECT 8.880 1.795 9.050 2.295 ;
        RECT 9.310 1.795 9.480 2.635 ;
        RECT 9.740 1.795 9.910 2.295 ;
        RECT 0.970 2.025 1.140 2.635 ;
        RECT 1.830 2.025 2.000 2.295 ;
        RECT 4.830 2.025 5.000 2.295 ;
        RECT 7.030 2.025 7.200 2.635 ;
        RECT 7.890 2.025 8.060 2.295 ;
        RECT 10.730 2.025 10.900 2.295 ;
        RECT 11.590 2.025 11.760 2.635 ;
        RECT 1.830 2.295 2.990 2.465 ;
        RECT 3.840 2.295 5.000 2.465 ;
        RECT 7.890 2.295 9.050 2.465 ;
        RECT 9.740 2.295 10.900 2.465 ;
        RECT 0.000 2.635 13.340 2.805 ;
      LAYER met1 ;
        RECT 0.135 0.380 6.335 0.610 ;
        RECT 6.475 0.380 11.195 0.610 ;
        RECT 11.335 0.380 12.485 0.610 ;
        RECT 0.290 0.750 5.490 0.980 ;
        RECT 3.330 1.350 9.480 1.425 ;
        RECT 3.270 1.425 9.540 1.490 ;
        RECT 3.270 1.490 3.560 1.655 ;
        RECT 9.250 1.490 9.540 1.655 ;
        RECT 0.920 1.630 1.210 1.795 ;
        RECT 6.300 1.630 6.590 1.795 ;
        RECT 11.530 1.630 11.820 1.795 ;
        RECT 0.920 1.795 11.820 1.860 ;
        RECT 0.980 1.860 11.760 1.935 ;
  END
END dp_pe4di_1
END LIBRARY
