# Written by `python -m dense_pulse.lef` from the layout of dp_msnor4f_2; do not edit.
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO dp_msnor4f_2
  CLASS CORE ;
  FOREIGN dp_msnor4f_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.396000 ;
    PORT
      LAYER li1 ;
        RECT 5.120 1.095 5.630 1.285 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.396000 ;
    PORT
      LAYER li1 ;
        RECT 4.260 1.095 4.770 1.285 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.396000 ;
    PORT
      LAYER li1 ;
        RECT 3.495 1.095 4.005 1.285 ;
    END
  END C
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER li1 ;
        RECT 0.085 1.095 0.595 1.285 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.396000 ;
    PORT
      LAYER li1 ;
        RECT 2.815 1.095 3.325 1.285 ;
    END
  END D
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 6.440 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 6.630 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 6.440 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.765 1.095 2.645 1.285 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 6.440 0.085 ;
        RECT 0.625 0.085 0.795 0.545 ;
        RECT 1.485 0.085 1.655 0.545 ;
        RECT 1.835 0.255 5.735 0.425 ;
        RECT 1.915 0.425 2.085 0.755 ;
        RECT 2.905 0.425 3.075 0.545 ;
        RECT 3.765 0.425 3.935 0.545 ;
        RECT 4.625 0.425 4.795 0.545 ;
        RECT 5.485 0.425 5.655 0.545 ;
        RECT 0.195 0.595 0.365 0.755 ;
        RECT 1.055 0.595 1.225 0.755 ;
        RECT 2.475 0.595 2.645 0.755 ;
        RECT 3.335 0.595 3.505 0.755 ;
        RECT 4.195 0.595 4.365 0.755 ;
        RECT 5.055 0.595 5.225 0.755 ;
        RECT 5.915 0.595 6.085 0.755 ;
        RECT 0.195 0.755 2.085 0.925 ;
        RECT 2.475 0.755 6.085 0.925 ;
        RECT 2.475 0.925 2.645 1.095 ;
        RECT 0.845 1.285 1.015 2.295 ;
        RECT 1.275 1.455 2.865 1.625 ;
        RECT 3.685 1.455 5.575 1.625 ;
        RECT 1.275 1.625 1.445 2.125 ;
        RECT 2.695 1.625 2.865 2.125 ;
        RECT 3.685 1.625 3.855 2.125 ;
        RECT 4.545 1.625 4.715 2.125 ;
        RECT 5.405 1.625 5.575 2.125 ;
        RECT 0.195 1.795 0.365 2.635 ;
        RECT 1.705 1.795 1.875 2.295 ;
        RECT 2.265 1.795 2.435 2.295 ;
        RECT 3.125 1.795 3.295 2.295 ;
        RECT 4.115 1.795 4.285 2.295 ;
        RECT 4.975 1.795 5.145 2.635 ;
        RECT 0.845 2.295 1.875 2.465 ;
        RECT 2.265 2.295 4.285 2.465 ;
        RECT 0.000 2.635 6.440 2.805 ;
  END
END dp_msnor4f_2
END LIBRARY
