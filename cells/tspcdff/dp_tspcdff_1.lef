# Written by `python -m dense_pulse.lef` from the layout of dp_tspcdff_1; do not edit.
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO dp_tspcdff_1
  CLASS CORE ;
  FOREIGN dp_tspcdff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.418500 ;
    PORT
      LAYER li1 ;
        RECT 3.570 1.095 4.080 1.285 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.166500 ;
    PORT
      LAYER li1 ;
        RECT 0.150 1.095 0.660 1.285 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.315 1.095 5.825 1.285 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.980 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 6.170 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.980 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 5.980 0.085 ;
        RECT 0.695 0.085 0.865 0.585 ;
        RECT 2.800 0.085 2.970 0.585 ;
        RECT 4.680 0.085 4.850 0.585 ;
        RECT 0.195 0.255 0.365 0.755 ;
        RECT 1.330 0.255 1.500 0.585 ;
        RECT 1.760 0.255 1.930 0.755 ;
        RECT 2.320 0.255 2.490 0.585 ;
        RECT 3.230 0.255 3.400 0.585 ;
        RECT 3.660 0.255 3.830 0.755 ;
        RECT 4.250 0.255 4.420 0.585 ;
        RECT 5.110 0.255 5.280 0.755 ;
        RECT 0.195 0.755 1.500 0.925 ;
        RECT 1.760 0.755 3.400 0.925 ;
        RECT 3.660 0.755 4.850 0.925 ;
        RECT 5.110 0.755 5.710 0.925 ;
        RECT 1.330 0.925 1.500 1.095 ;
        RECT 3.015 0.925 3.400 1.345 ;
        RECT 4.250 0.925 4.420 2.135 ;
        RECT 4.680 0.925 4.850 1.095 ;
        RECT 5.540 0.925 5.710 1.095 ;
        RECT 1.330 1.095 2.010 1.265 ;
        RECT 2.455 1.095 2.785 1.265 ;
        RECT 4.680 1.095 5.145 1.265 ;
        RECT 1.330 1.265 1.500 2.465 ;
        RECT 3.660 1.285 3.830 1.965 ;
        RECT 5.540 1.285 5.710 1.795 ;
        RECT 3.230 1.345 3.400 1.795 ;
        RECT 0.830 1.390 1.160 1.560 ;
        RECT 1.680 1.605 2.010 1.795 ;
        RECT 1.680 1.795 3.400 1.965 ;
        RECT 5.110 1.795 5.710 1.965 ;
        RECT 2.320 1.965 2.490 2.465 ;
        RECT 5.110 1.965 5.280 2.465 ;
        RECT 0.195 2.135 0.365 2.635 ;
        RECT 0.695 2.135 0.890 2.465 ;
        RECT 1.760 2.135 1.930 2.465 ;
        RECT 2.800 2.135 2.970 2.635 ;
        RECT 3.230 2.135 4.420 2.465 ;
        RECT 4.680 2.135 4.850 2.635 ;
        RECT 5.540 2.135 5.710 2.635 ;
        RECT 0.000 2.635 5.980 2.805 ;
      LAYER met1 ;
        RECT 1.270 0.380 2.550 0.610 ;
        RECT 3.170 0.380 4.480 0.610 ;
        RECT 2.505 1.035 2.735 1.360 ;
        RECT 0.850 1.360 2.735 1.590 ;
        RECT 2.505 1.590 2.735 1.765 ;
        RECT 2.505 1.765 3.890 1.995 ;
        RECT 0.660 2.105 1.990 2.335 ;
  END
END dp_tspcdff_1
END LIBRARY
