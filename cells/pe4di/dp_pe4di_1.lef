# Written by `python -m dense_pulse.lef` from the layout of dp_pe4di_1; do not edit.
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO dp_pe4di_1
  CLASS CORE ;
  FOREIGN dp_pe4di_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.880 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER li1 ;
        RECT 11.320 1.095 11.830 1.285 ;
    END
  END CLK
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.094500 ;
    PORT
      LAYER li1 ;
        RECT 12.020 1.095 12.530 1.285 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.094500 ;
    PORT
      LAYER li1 ;
        RECT 6.600 1.095 7.110 1.285 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.094500 ;
    PORT
      LAYER li1 ;
        RECT 5.570 1.095 6.080 1.285 ;
    END
  END D2
  PIN D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.094500 ;
    PORT
      LAYER li1 ;
        RECT 0.690 1.095 1.200 1.285 ;
    END
  END D3
  PIN EP0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.560 1.095 10.070 1.285 ;
    END
  END EP0
  PIN EP1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.360 1.095 8.870 1.285 ;
    END
  END EP1
  PIN EP2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.810 1.095 4.320 1.285 ;
    END
  END EP2
  PIN EP3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.450 1.095 2.960 1.285 ;
    END
  END EP3
  PIN N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.666000 ;
    PORT
      LAYER li1 ;
        RECT 3.130 1.095 3.640 1.285 ;
    END
  END N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 12.880 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 12.880 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 13.070 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 12.880 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 12.880 0.085 ;
        RECT 2.360 0.085 2.530 0.585 ;
        RECT 3.380 0.085 3.550 0.585 ;
        RECT 4.240 0.085 4.410 0.585 ;
        RECT 8.270 0.085 8.440 0.585 ;
        RECT 9.130 0.085 9.300 0.585 ;
        RECT 9.990 0.085 10.160 0.585 ;
        RECT 11.615 0.085 11.785 0.585 ;
        RECT 0.195 0.255 0.365 0.585 ;
        RECT 2.790 0.255 2.960 1.095 ;
        RECT 3.810 0.255 3.980 1.095 ;
        RECT 6.045 0.255 6.215 0.585 ;
        RECT 6.475 0.255 6.645 0.585 ;
        RECT 8.700 0.255 8.870 1.095 ;
        RECT 9.560 0.255 9.730 1.095 ;
        RECT 10.755 0.255 10.925 0.585 ;
        RECT 11.185 0.255 11.355 0.585 ;
        RECT 12.045 0.255 12.215 0.585 ;
        RECT 1.165 0.595 1.335 0.755 ;
        RECT 5.615 0.595 5.785 0.755 ;
        RECT 6.905 0.595 7.075 0.755 ;
        RECT 12.475 0.595 12.645 0.755 ;
        RECT 1.165 0.755 1.540 0.925 ;
        RECT 5.230 0.755 5.785 0.925 ;
        RECT 6.260 0.755 7.450 0.925 ;
        RECT 10.980 0.755 12.645 0.925 ;
        RECT 0.350 0.780 0.520 1.345 ;
        RECT 1.370 0.925 1.540 2.355 ;
        RECT 5.230 0.925 5.400 2.355 ;
        RECT 6.260 0.925 6.430 1.345 ;
        RECT 7.280 0.925 7.450 2.355 ;
        RECT 10.980 0.925 11.150 2.355 ;
        RECT 3.300 1.015 3.470 1.095 ;
        RECT 9.130 1.015 9.300 1.625 ;
        RECT 2.450 1.285 2.960 1.455 ;
        RECT 3.300 1.285 3.470 1.625 ;
        RECT 3.810 1.285 4.320 1.455 ;
        RECT 8.360 1.285 8.870 1.455 ;
        RECT 9.560 1.285 10.070 1.455 ;
        RECT 11.410 1.285 11.580 1.660 ;
        RECT 1.815 1.455 2.960 1.625 ;
        RECT 3.810 1.455 4.955 1.625 ;
        RECT 7.725 1.455 8.870 1.625 ;
        RECT 9.560 1.455 10.705 1.625 ;
        RECT 2.360 1.625 2.530 2.125 ;
        RECT 4.240 1.625 4.410 2.125 ;
        RECT 8.270 1.625 8.440 2.125 ;
        RECT 9.990 1.625 10.160 2.125 ;
        RECT 0.870 1.660 1.200 1.830 ;
        RECT 6.175 1.660 6.505 1.830 ;
        RECT 11.330 1.660 11.660 1.830 ;
        RECT 2.790 1.795 2.960 2.295 ;
        RECT 3.380 1.795 3.550 2.635 ;
        RECT 3.810 1.795 3.980 2.295 ;
        RECT 8.700 1.795 8.870 2.295 ;
        RECT 9.130 1.795 9.300 2.635 ;
        RECT 9.560 1.795 9.730 2.295 ;
        RECT 0.940 2.025 1.110 2.635 ;
        RECT 1.800 2.025 1.970 2.295 ;
        RECT 4.800 2.025 4.970 2.295 ;
        RECT 6.850 2.025 7.020 2.635 ;
        RECT 7.710 2.025 7.880 2.295 ;
        RECT 10.550 2.025 10.720 2.295 ;
        RECT 11.410 2.025 11.580 2.635 ;
        RECT 1.800 2.295 2.960 2.465 ;
        RECT 3.810 2.295 4.970 2.465 ;
        RECT 7.710 2.295 8.870 2.465 ;
        RECT 9.560 2.295 10.720 2.465 ;
        RECT 0.000 2.635 12.880 2.805 ;
      LAYER met1 ;
        RECT 0.135 0.380 6.275 0.610 ;
        RECT 6.415 0.380 10.985 0.610 ;
        RECT 11.125 0.380 12.275 0.610 ;
        RECT 0.290 0.750 5.460 0.980 ;
        RECT 3.300 1.350 9.300 1.425 ;
        RECT 3.240 1.425 9.360 1.490 ;
        RECT 3.240 1.490 3.530 1.655 ;
        RECT 9.070 1.490 9.360 1.655 ;
        RECT 0.890 1.630 1.180 1.795 ;
        RECT 6.195 1.630 6.485 1.795 ;
        RECT 11.350 1.630 11.640 1.795 ;
        RECT 0.890 1.795 11.640 1.860 ;
        RECT 0.950 1.860 11.580 1.935 ;
  END
END dp_pe4di_1
END LIBRARY
