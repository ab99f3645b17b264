VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO AOI22_X1
  CLASS CORE ;
  FOREIGN AOI22_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.330 ;
  SYMMETRY X Y ;
  SITE sutrack ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.147000 ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.630 0.805 2.120 ;
        RECT 0.635 1.300 1.035 1.630 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.147000 ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.090 0.325 2.120 ;
        RECT 0.155 0.760 0.575 1.090 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.147000 ;
    PORT
      LAYER li1 ;
        RECT 1.115 1.950 1.375 2.120 ;
        RECT 1.205 1.090 1.375 1.950 ;
        RECT 1.115 0.760 1.455 1.090 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.147000 ;
    PORT
      LAYER li1 ;
        RECT 1.595 1.630 1.765 2.120 ;
        RECT 1.595 1.300 1.895 1.630 ;
        RECT 1.595 1.210 1.765 1.300 ;
    END
  END B2
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.115 0.085 0.445 0.555 ;
        RECT 1.965 0.085 2.135 0.635 ;
        RECT 0.000 -0.085 2.400 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 2.400 3.415 ;
        RECT 0.555 2.765 0.885 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.090 2.400 3.570 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.274400 ;
    PORT
      LAYER li1 ;
        RECT 1.505 2.495 1.675 2.655 ;
        RECT 1.505 2.325 2.245 2.495 ;
        RECT 2.075 0.975 2.245 2.325 ;
        RECT 1.625 0.805 2.245 0.975 ;
        RECT 1.625 0.555 1.795 0.805 ;
        RECT 0.995 0.385 1.795 0.555 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 1.075 2.905 2.135 3.075 ;
        RECT 1.075 2.575 1.245 2.905 ;
        RECT 1.965 2.685 2.135 2.905 ;
        RECT 0.115 2.405 1.245 2.575 ;
        RECT 1.075 2.325 1.245 2.405 ;
  END
END AOI22_X1
END LIBRARY

