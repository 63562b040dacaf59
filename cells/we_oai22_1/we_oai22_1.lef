VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO we_oai22_1
  CLASS CORE ;
  FOREIGN we_oai22_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A1
    ANTENNAGATEAREA 0.225000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.435 1.025 2.625 1.355 ;
    END
  END A1
  PIN A2
    ANTENNAGATEAREA 0.225000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.025 2.155 1.355 ;
        RECT 1.780 1.025 1.985 1.355 ;
    END
  END A2
  PIN B1
    ANTENNAGATEAREA 0.225000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.135 1.025 0.325 1.355 ;
    END
  END B1
  PIN B2
    ANTENNAGATEAREA 0.225000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.025 1.235 1.355 ;
    END
  END B2
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.950 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
    END
  END VPWR
  PIN Y
    ANTENNADIFFAREA 0.760600 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 2.040 1.695 2.380 ;
        RECT 0.865 0.390 1.035 0.720 ;
        RECT 0.725 2.125 1.725 2.295 ;
        RECT 1.555 1.705 1.725 2.375 ;
        RECT 0.725 0.390 0.895 2.295 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.760 0.085 ;
      RECT 0.000 2.635 2.760 2.805 ;
      RECT 0.175 0.255 0.345 0.595 ;
      RECT 1.555 0.255 1.725 0.595 ;
      RECT 1.985 0.000 2.155 0.720 ;
      RECT 2.415 0.255 2.585 0.595 ;
      RECT 0.175 1.705 0.345 2.720 ;
      RECT 2.415 1.705 2.585 2.720 ;
    LAYER met1 ;
      RECT 0.115 0.395 2.645 0.625 ;
  END
END we_oai22_1
END LIBRARY
