VERSION 5.8 ;
MACRO tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN tap_1 0 0 ;
  SIZE 2.88 BY 5.04 ;
  SYMMETRY X Y ;
  SITE flipcapture_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 2.88 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
    END
  END VSS
  PIN VREF
    DIRECTION INOUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 2.40 2.88 2.64 ;
    END
  END VREF
  OBS
    LAYER Metal1 ;
      RECT 1.36 0.13 1.52 4.82 ;
  END
END tap_1
END LIBRARY
