# overlay case: block drv 5 nm wider than 40 sites
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE scarpad_hv ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.75 0.625 2.84 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.75 1.105 2.84 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 2.4 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 2.4 0.24 ;
    END
  END VSS
END inv

MACRO buf
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 3.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE scarpad_hv ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.75 0.625 2.84 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.75 1.105 2.84 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 3.36 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 3.36 0.24 ;
    END
  END VSS
END buf

MACRO tie
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE scarpad_hv ;
  PIN HI
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.75 0.625 2.84 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.75 1.105 2.84 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 1.92 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 1.92 0.24 ;
    END
  END VSS
END tie

MACRO end
  CLASS ENDCAP PRE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE scarpad_hv ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 1.44 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 1.44 0.24 ;
    END
  END VSS
END end

MACRO tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE scarpad_hv ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 0.96 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 0.96 0.24 ;
    END
  END VSS
END tap

MACRO fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  SIZE 0.48 BY 5.04 ;
  SYMMETRY X Y ;
  SITE scarpad_hv ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 0.48 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 0.48 0.24 ;
    END
  END VSS
END fill_1

MACRO fill_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE scarpad_hv ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 1.92 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 1.92 0.24 ;
    END
  END VSS
END fill_4

MACRO fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE scarpad_hv ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 0.96 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 0.96 0.24 ;
    END
  END VSS
END fill_2

MACRO drv
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 19.205 BY 30.24 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 0 19.2 1.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 28.74 19.2 30.24 ;
    END
  END VSS
END drv

END LIBRARY
