VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO case_cell
    CLASS CORE ;
    FOREIGN case_cell 0 0 ;
    ORIGIN 0 0 ;
    SIZE 6.24 BY 7.56 ;
    SYMMETRY X ;
    SITE ipso_dbl ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.88 1.53 1.04 1.83 ;
                RECT 1.03 1.2 1.19 2.1 ;
        END
    END A
    PIN VBIAS
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal2 ;
                RECT 2.3 0 2.5 7.56 ;
        END
    END VBIAS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 6.24 4 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 6.24 0.22 ;
                RECT 0 7.34 6.24 7.78 ;
        END
    END VSS
END case_cell
END LIBRARY
