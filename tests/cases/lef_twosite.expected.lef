# Written by `python -m dense_pulse.lef` from the layout of dp_testinv_1; do not edit.
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO dp_testinv_1
  CLASS CORE ;
  FOREIGN dp_testinv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.213000 ;
    PORT
      LAYER li1 ;
        RECT 0.100 0.600 0.400 1.000 ;
        RECT 0.250 1.000 0.400 1.700 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 1.110 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.920 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.550 0.800 0.820 1.900 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 0.920 0.085 ;
        RECT 0.100 0.085 0.400 0.400 ;
        RECT 0.550 0.300 0.820 0.800 ;
        RECT 0.100 1.000 0.250 1.700 ;
        RECT 0.550 1.900 0.820 2.400 ;
        RECT 0.000 2.635 0.920 2.805 ;
      LAYER met1 ;
        RECT 0.300 1.200 0.600 1.500 ;
  END
END dp_testinv_1
END LIBRARY
