# Written by `python -m dense_pulse.lef` from the layout of dp_msnand4_1; do not edit.
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO dp_msnand4_1
  CLASS CORE ;
  FOREIGN dp_msnand4_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.270000 ;
    PORT
      LAYER li1 ;
        RECT 1.175 1.095 1.685 1.285 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.270000 ;
    PORT
      LAYER li1 ;
        RECT 1.855 1.095 2.365 1.285 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.270000 ;
    PORT
      LAYER li1 ;
        RECT 2.535 1.095 3.045 1.285 ;
    END
  END C
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.085 1.095 0.595 1.285 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.270000 ;
    PORT
      LAYER li1 ;
        RECT 3.215 1.095 3.725 1.285 ;
    END
  END D
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.600 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 4.790 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 4.600 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.895 1.095 4.405 1.285 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 4.600 0.085 ;
        RECT 0.630 0.085 0.800 0.585 ;
        RECT 3.685 0.085 3.855 0.585 ;
        RECT 0.200 0.255 0.370 0.755 ;
        RECT 1.175 0.255 1.345 0.755 ;
        RECT 0.200 0.755 1.005 0.925 ;
        RECT 1.175 0.755 4.065 0.925 ;
        RECT 0.765 0.925 1.005 1.315 ;
        RECT 3.895 0.925 4.065 1.095 ;
        RECT 3.895 1.285 4.065 1.455 ;
        RECT 0.765 1.315 0.935 1.455 ;
        RECT 0.200 1.455 0.935 1.625 ;
        RECT 1.105 1.455 4.065 1.625 ;
        RECT 0.200 1.625 0.370 2.355 ;
        RECT 1.105 1.625 1.275 2.465 ;
        RECT 1.965 1.625 2.135 2.465 ;
        RECT 2.825 1.625 2.995 2.465 ;
        RECT 3.685 1.625 3.855 2.465 ;
        RECT 1.535 1.795 1.705 2.635 ;
        RECT 2.395 1.795 2.565 2.635 ;
        RECT 3.255 1.795 3.425 2.635 ;
        RECT 4.115 1.795 4.285 2.635 ;
        RECT 0.675 2.025 0.845 2.635 ;
        RECT 0.000 2.635 4.600 2.805 ;
  END
END dp_msnand4_1
END LIBRARY
