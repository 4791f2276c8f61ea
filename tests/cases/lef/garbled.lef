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
                RECT 0.9 1.53 1.2 1.83 ;
        END
    END A
    PIN VBIAS
        DIRECTION INOUT ;
        US
    PIN A
        DIRECTION INPUT
