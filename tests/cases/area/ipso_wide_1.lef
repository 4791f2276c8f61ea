VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ipso_wide_1
    CLASS CORE ;
    FOREIGN ipso_wide_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 6.24 BY 7.56 ;
    SYMMETRY X ;
    SITE ipso_dbl ;
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
    END VDD
END ipso_wide_1
END LIBRARY
