VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO OAI21_X1
  CLASS CORE ;
  FOREIGN OAI21_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE sutrack ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.147000 ;
    PORT
      LAYER li1 ;
        RECT 0.935 1.145 1.285 2.155 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.147000 ;
    PORT
      LAYER li1 ;
        RECT 1.515 1.145 1.765 2.155 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.147000 ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.550 0.425 2.155 ;
    END
  END B1
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.155 0.085 1.325 0.635 ;
        RECT 0.000 -0.085 1.920 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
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
        RECT 0.000 3.245 1.920 3.415 ;
        RECT 0.155 2.505 0.345 3.245 ;
        RECT 1.575 2.505 1.745 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.090 1.920 3.570 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.347800 ;
    PORT
      LAYER li1 ;
        RECT 0.595 1.380 0.765 3.015 ;
        RECT 0.155 1.210 0.765 1.380 ;
        RECT 0.155 0.305 0.345 1.210 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.595 0.805 1.745 0.975 ;
        RECT 0.595 0.305 0.765 0.805 ;
        RECT 1.575 0.305 1.745 0.805 ;
  END
END OAI21_X1
END LIBRARY

