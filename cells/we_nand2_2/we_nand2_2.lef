VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO we_nand2_2
  CLASS CORE ;
  FOREIGN we_nand2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    ANTENNAGATEAREA 0.322500 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.025 0.775 1.355 ;
    END
  END A
  PIN B
    ANTENNAGATEAREA 0.322500 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.975 1.025 2.165 1.355 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.490 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  PIN Y
    ANTENNADIFFAREA 0.418600 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.020 1.695 1.360 ;
        RECT 1.495 0.390 1.665 0.720 ;
        RECT 0.635 2.090 0.805 2.420 ;
        RECT 1.495 2.090 1.665 2.420 ;
        RECT 1.495 0.390 1.665 2.420 ;
      LAYER met1 ;
        RECT 0.575 2.095 1.725 2.325 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.300 0.085 ;
      RECT 0.000 2.635 2.300 2.805 ;
      RECT 0.205 0.255 0.375 0.595 ;
      RECT 0.635 0.000 0.805 0.720 ;
      RECT 1.065 0.255 1.235 0.595 ;
      RECT 1.925 0.255 2.095 0.595 ;
      RECT 0.205 2.090 0.375 2.720 ;
      RECT 1.065 2.090 1.235 2.720 ;
      RECT 1.925 2.090 2.095 2.720 ;
    LAYER met1 ;
      RECT 0.145 0.395 2.155 0.625 ;
  END
END we_nand2_2
END LIBRARY
