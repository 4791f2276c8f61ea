VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ipso_narrow_1
    CLASS CORE ;
    FOREIGN ipso_narrow_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 3.84 BY 7.56 ;
    SYMMETRY X ;
    SITE ipso_dbl ;
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
    END VDD
END ipso_narrow_1
END LIBRARY
