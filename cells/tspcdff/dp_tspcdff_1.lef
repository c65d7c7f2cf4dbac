# Written by `python -m dense_pulse.lef` from the layout of dp_tspcdff_1; do not edit.
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO dp_tspcdff_1
  CLASS CORE ;
  FOREIGN dp_tspcdff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.418500 ;
    PORT
      LAYER li1 ;
        RECT 3.165 1.095 3.675 1.285 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.166500 ;
    PORT
      LAYER li1 ;
        RECT 0.375 1.095 0.885 1.285 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.910 1.095 5.420 1.285 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.520 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.520 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 5.710 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.520 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 5.520 0.085 ;
        RECT 0.625 0.085 0.795 0.585 ;
        RECT 2.395 0.085 2.565 0.585 ;
        RECT 4.275 0.085 4.445 0.585 ;
        RECT 0.195 0.255 0.365 0.755 ;
        RECT 1.055 0.255 1.225 0.585 ;
        RECT 1.485 0.255 1.655 0.755 ;
        RECT 1.915 0.255 2.085 0.585 ;
        RECT 2.825 0.255 2.995 0.585 ;
        RECT 3.255 0.255 3.425 0.755 ;
        RECT 3.845 0.255 4.015 0.585 ;
        RECT 4.705 0.255 4.875 0.755 ;
        RECT 0.195 0.755 1.225 0.925 ;
        RECT 1.485 0.755 2.995 0.925 ;
        RECT 3.255 0.755 4.445 0.925 ;
        RECT 4.705 0.755 5.305 0.925 ;
        RECT 1.055 0.925 1.225 1.095 ;
        RECT 2.610 0.925 2.995 1.345 ;
        RECT 3.845 0.925 4.015 2.135 ;
        RECT 4.275 0.925 4.445 1.095 ;
        RECT 5.135 0.925 5.305 1.095 ;
        RECT 0.330 1.095 0.375 1.265 ;
        RECT 1.055 1.095 1.735 1.265 ;
        RECT 2.050 1.095 2.380 1.265 ;
        RECT 4.275 1.095 4.740 1.265 ;
        RECT 1.055 1.265 1.225 2.465 ;
        RECT 3.255 1.285 3.425 1.965 ;
        RECT 5.135 1.285 5.305 1.795 ;
        RECT 2.825 1.345 2.995 1.795 ;
        RECT 1.915 1.795 2.995 1.965 ;
        RECT 4.705 1.795 5.305 1.965 ;
        RECT 1.915 1.965 2.085 2.465 ;
        RECT 4.705 1.965 4.875 2.465 ;
        RECT 0.195 2.135 0.365 2.635 ;
        RECT 2.395 2.135 2.565 2.635 ;
        RECT 2.825 2.135 4.015 2.465 ;
        RECT 4.275 2.135 4.445 2.635 ;
        RECT 5.135 2.135 5.305 2.635 ;
        RECT 0.000 2.635 5.520 2.805 ;
      LAYER met1 ;
        RECT 0.995 0.380 2.145 0.610 ;
        RECT 2.765 0.380 4.075 0.610 ;
        RECT 2.100 1.035 2.330 1.765 ;
        RECT 2.100 1.765 3.485 1.995 ;
  END
END dp_tspcdff_1
END LIBRARY
